use crate::core::{Segments, segment_chain};
use crate::ota::Mos;
use std::fmt::Write;

/// The enhanced current mirror buffer. VCTRL drives MC, whose current a PMOS mirror from VIN (MP3:MP4) turns into
/// the NMOS diode MN3, and MN4 repeats it at MN3's density into the cascode MN1, whose drain is the pass gate. MN1's
/// gate sits on two equal NMOS diodes (MB1 on MB2) fed from VOUT through RB.
#[derive(Debug, Clone, PartialEq, serde::Serialize, serde::Deserialize)]
pub struct EcmDevices {
    pub mc: Mos,
    pub mp3: Mos,
    pub mp4: Mos,
    pub mn3: Mos,
    pub mn4: Mos,
    pub mn1: Mos,
    pub bias_diode: Mos, // MB1 and MB2
    pub bias_resistor: Segments,
}

/// Ports: vin, vout, vctrl, the pass gate pg and ground. MN1's gate is vbc and MB2's gate bm, which the dead-zone
/// sink shares.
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

/// MN1's gate bias alone: the two diodes on vbc and bm, and RB from VOUT.
pub fn bias_netlist(deck: &mut String, ecm: &EcmDevices, kind: &str) {
    for line in
        [ecm.bias_diode.instance("mb1", "vbc", "vbc", "bm", "0"), ecm.bias_diode.instance("mb2", "bm", "bm", "0", "0")]
    {
        writeln!(deck, "{line}").unwrap();
    }
    segment_chain(deck, "rb", "vout", "vbc", kind, &ecm.bias_resistor);
}
