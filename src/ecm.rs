use crate::core::{Segments, segment_chain};
use crate::error::Result;
use crate::ota::Mos;
use crate::spice::{figure, figures};
use std::fmt::Write;
use std::path::Path;

/// The enhanced current mirror buffer. VCTRL drives MC, whose current a PMOS mirror from VIN (MP3:MP4) turns into
/// the NMOS diode MN3, and MN4 repeats it at MN3's density into the cascode MN1, whose drain is the pass gate. MN1's
/// gate sits on one long NMOS diode (MB1) fed from VOUT through RB.
#[derive(Debug, Clone, PartialEq, serde::Serialize, serde::Deserialize)]
pub struct EcmDevices {
    pub mc: Mos,
    pub mp3: Mos,
    pub mp4: Mos,
    pub mn3: Mos,
    pub mn4: Mos,
    pub mn1: Mos,
    pub bias_diode: Mos, // MB1
    pub bias_resistor: Segments,
}

/// Ports: vin, vout, vctrl, the pass gate pg and ground. MN1's gate is vbc, which the dead-zone sink shares.
pub fn ecm_netlist(deck: &mut String, ecm: &EcmDevices, kind: &str) {
    deck.push_str("\n* ECM\n");
    for line in [
        ecm.mc.instance("mc", "ec", "vctrl", "0", "0"),
        ecm.mp3.instance("mp3", "ec", "ec", "vin", "vin"),
        ecm.mp4.instance("mp4", "e3", "ec", "vin", "vin"),
        ecm.mn3.instance("mn3", "e3", "e3", "0", "0"),
        ecm.mn4.instance("mn4", "d4", "e3", "0", "0"),
        ecm.mn1.instance("mn1", "pg", "vbc", "d4", "0"),
    ] {
        writeln!(deck, "{line}").unwrap();
    }
    bias_netlist(deck, ecm, kind);
}

/// MN1's gate bias alone: the diode on vbc and RB from VOUT.
pub fn bias_netlist(deck: &mut String, ecm: &EcmDevices, kind: &str) {
    writeln!(deck, "{}", ecm.bias_diode.instance("mb1", "vbc", "vbc", "0", "0")).unwrap();
    segment_chain(deck, "rb", "vout", "vbc", kind, &ecm.bias_resistor);
}

// BIAS DIODE

/// Candidate bias diodes, each fed its own current, at one corner: the gate voltage of each.
pub fn diode_deck(candidates: &[Mos], process: &str, temperature_c: i32, current_a: f64) -> String {
    let mut deck = format!(
        "Gate voltage of MN1's bias diode against its length, {process} at {temperature_c} C\n\
         .lib cornerMOShv.lib mos_{process}\n.temp {temperature_c}\n\n"
    );
    for (index, diode) in candidates.iter().enumerate() {
        writeln!(
            deck,
            "I{index} 0 g{index} {current_a:e}\n{}",
            diode.instance(&format!("mb{index}"), &format!("g{index}"), &format!("g{index}"), "0", "0")
        )
        .unwrap();
    }
    deck.push_str("\n.control\nop\n");
    for index in 0..candidates.len() {
        writeln!(deck, "let gate_{index} = v(g{index})\nprint gate_{index}").unwrap();
    }
    deck.push_str(".endc\n.end\n");
    deck
}

pub fn read_diode(log: &str, folder: &Path, count: usize) -> Result<Vec<f64>> {
    let found = figures(log, folder)?;
    (0..count).map(|index| figure(&found, &format!("gate_{index}"), folder)).collect()
}
