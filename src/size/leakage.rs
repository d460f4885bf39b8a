use super::{Inputs, OtaCorner, Runner, check_label, ecm::EcmDesign, output_voltage::OutputVoltage, run_label};
use crate::ecm::{EcmDevices, bias_netlist};
use crate::error::{Error, Result};
use crate::pass::{PassDevices, dead_zone_netlist};
use crate::spec::Corner;
use crate::spice::{Run, figure, figures};
use serde::{Deserialize, Serialize};
use std::fmt::Write;
use std::path::Path;

pub const CORNER: (&str, i32) = ("ff_bcs", 85);
pub const DEAD_ZONE_DRAIN_DROP_V: f64 = 1.0; // MO2's drain under VIN in the deck

/// The no-load floor at ff_bcs, 85 C and the greatest VIN: what leaks into the pass gate from the buffer, each
/// device's current times the mirror gain that follows it, against the dead-zone current I_off.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct LeakageBudget {
    pub corner: String,
    pub run: String,
    pub vin_v: f64,
    pub vout_v: f64,      // MN4's drain and the top of RB in the deck
    pub vctrl_low_v: f64, // the NMOS mirror drain of the OTA plus its output cascode's VDsat
    pub mc_a: f64,        // gate at vctrl_low_v, drain at VIN
    pub mp4_a: f64,       // VSG = 0, drain at 0
    pub mn4_a: f64,       // VGS = 0, drain at vout_v
    pub mc_gain: f64,     // MP3:MP4 times MN3:MN4
    pub mp4_gain: f64,    // MN3:MN4
    pub leakage_a: f64,   // into the pass gate
    pub dead_zone_a: f64, // I_off through MO2, its drain 1 V under VIN
    pub margin: f64,      // I_off over the leakage
    pub needed_margin: f64,
    pub vout_domain_a: f64, // R1's branch and the OTA's supply at this corner, for comparison only
}

/// The currents one run of the leakage deck prints.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Leakages {
    pub mc_a: f64,
    pub mp4_a: f64,
    pub mn4_a: f64,
    pub dead_zone_a: f64,
}

impl Leakages {
    /// MC's current passes both ECM mirrors, MP4's the NMOS one, and MN4's goes straight to the pass gate.
    pub fn into_pass_gate(&self, pmos_ratio: f64, nmos_ratio: f64) -> f64 {
        self.mc_a * pmos_ratio * nmos_ratio + self.mp4_a * nmos_ratio + self.mn4_a
    }
}

/// Refuses a leakage budget whose dead-zone current is under `margin` times the leakage into the pass gate.
pub fn check_leakage(leakage_a: f64, i_off_a: f64, margin: f64) -> Result<()> {
    let currents = format!("I_off {:.4e} A against a leakage of {:.4e} A into the pass gate", i_off_a, leakage_a);
    if !(leakage_a.is_finite() && leakage_a >= 0.0) {
        return Err(Error::new(format!("leakage budget: {currents}: the leakage is no current")));
    }
    if !(i_off_a.is_finite() && i_off_a > 0.0) {
        return Err(Error::new(format!("leakage budget: {currents}: I_off is no positive current")));
    }
    if !(margin.is_finite() && margin > 0.0) {
        return Err(Error::new(format!("leakage budget: a margin of {margin} is not a positive number")));
    }
    if i_off_a < margin * leakage_a {
        return Err(Error::new(format!(
            "leakage budget: {currents} is a margin of {:.2}, under the {margin} needed",
            i_off_a / leakage_a
        )));
    }
    Ok(())
}

/// The lowest VCTRL that the OTA output reaches at one check while it still pulls as a mirror: where the NMOS
/// mirror's output device leaves saturation. Under it the output runs in triode and its pull falls away.
pub fn lowest_vctrl(ota_corners: &[OtaCorner], corner: &str, temperature_c: i32) -> Result<f64> {
    let found = ota_corners
        .iter()
        .find(|c| c.corner == corner && c.temperature_c == temperature_c)
        .ok_or_else(|| Error::new(format!("leakage budget: no OTA run at {corner}, {temperature_c} C")))?;
    let vctrl = found.nmos_mirror.vdsat_v;
    if !vctrl.is_finite() {
        return Err(Error::new(format!("leakage budget: the lowest VCTRL at {corner}, {temperature_c} C is {vctrl}")));
    }
    Ok(vctrl)
}

// DECK

/// Where the leakage deck runs and what it holds.
pub struct LeakageDeck<'a> {
    pub process: &'a str,
    pub res: &'a str,
    pub temperature_c: i32,
    pub vin_v: f64,
    pub vctrl_v: f64,
    pub vout_v: f64,
    pub ecm: &'a EcmDevices,
    pub pass: &'a PassDevices,
    pub kind: &'a str,
}

/// Each leaking device on nodes of its own, each drain behind its own source, and the dead-zone chain as built.
pub fn leakage_deck(deck: &LeakageDeck) -> String {
    let (ecm, pass) = (deck.ecm, deck.pass);
    let mut text = format!(
        "Leakage into the pass gate and the dead-zone current, {} at {} C, VIN {} V\n\
         .lib cornerMOShv.lib mos_{}\n.lib cornerRES.lib res_{}\n.temp {}\n\n\
         * SUPPLIES\nVin vin 0 {}\nVctrl vctrl 0 {}\nVout vout 0 {}\n",
        deck.process,
        deck.temperature_c,
        deck.vin_v,
        deck.process,
        deck.res,
        deck.temperature_c,
        deck.vin_v,
        deck.vctrl_v,
        deck.vout_v
    );

    writeln!(text, "\n* LEAKING DEVICES\nVmc dmc 0 {}\nVmp4 dp4 0 0\nVmn4 dn4 0 {}", deck.vin_v, deck.vout_v).unwrap();
    for line in [
        ecm.mc.instance("mc", "dmc", "vctrl", "0", "0"),
        ecm.mp4.instance("mp4", "dp4", "vin", "vin", "vin"),
        ecm.mn4.instance("mn4", "dn4", "0", "0", "0"),
    ] {
        writeln!(text, "{line}").unwrap();
    }

    writeln!(text, "\n* DEAD ZONE\nVoff doff 0 {}", deck.vin_v - DEAD_ZONE_DRAIN_DROP_V).unwrap();
    bias_netlist(&mut text, ecm, deck.kind);
    dead_zone_netlist(&mut text, pass, "doff");

    text.push_str(
        "\n.control\nop\nlet mc_a = -i(Vmc)\nlet mp4_a = i(Vmp4)\nlet mn4_a = -i(Vmn4)\nlet dead_zone_a = i(Voff)\n\
         print mc_a mp4_a mn4_a dead_zone_a\n.endc\n.end\n",
    );
    text
}

/// The four currents, each a finite number. A leakage that flows the wrong way means a miswired deck.
pub fn read_leakage(log: &str, folder: &Path) -> Result<Leakages> {
    let found = figures(log, folder)?;
    let get = |name: &str| figure(&found, name, folder);
    let read =
        Leakages { mc_a: get("mc_a")?, mp4_a: get("mp4_a")?, mn4_a: get("mn4_a")?, dead_zone_a: get("dead_zone_a")? };
    for (name, value) in [("mc_a", read.mc_a), ("mp4_a", read.mp4_a), ("mn4_a", read.mn4_a)] {
        if value < 0.0 {
            return Err(Error::in_file(folder, format!("{name} is {value:e}, a current out of the pass gate")));
        }
    }
    Ok(read)
}

// STAGE

fn vout_domain_a(voltage: &OutputVoltage, ota_corners: &[OtaCorner], corner: &Corner) -> Result<f64> {
    let temperature = corner.temperature_c as i32;
    let point = voltage.point_at(&corner.name, temperature)?;
    let ota = ota_corners
        .iter()
        .find(|c| c.corner == corner.name && c.temperature_c == temperature)
        .ok_or_else(|| Error::new(format!("leakage budget: no OTA run at {}", check_label(corner))))?;
    Ok(point.r1_a + ota.op.supply_a)
}

/// MC with its gate at the lowest VCTRL, MP4 and MN4 off, and I_off from the dead-zone chain, all at ff_bcs, 85 C
/// with VIN at its greatest and VOUT at the target. Refused under the leakage margin.
pub fn no_load_floor(
    inputs: &Inputs,
    voltage: &OutputVoltage,
    ota_corners: &[OtaCorner],
    ecm: &EcmDesign,
    pass: &PassDevices,
    runner: &Runner,
) -> Result<LeakageBudget> {
    let corner = inputs.check(CORNER.0, CORNER.1)?;
    let vin = inputs.limits.vdd_range_v()?.1;
    let vout = inputs.spec.output.target_vout_v;
    let vctrl_low = lowest_vctrl(ota_corners, CORNER.0, CORNER.1)?;
    let deck = leakage_deck(&LeakageDeck {
        process: &corner.process,
        res: &corner.res,
        temperature_c: CORNER.1,
        vin_v: vin,
        vctrl_v: vctrl_low,
        vout_v: vout,
        ecm: &ecm.devices,
        pass,
        kind: &inputs.spec.resistor.kind,
    });
    let run = Run::new(runner.folder(&format!("leakage_{}", run_label(corner))), deck);
    let read = runner.all(std::slice::from_ref(&run), |run, log| read_leakage(&log, &run.folder))?;
    let leakages = read[0];

    let spec = &inputs.spec.ecm;
    let (pmos_ratio, nmos_ratio) = (f64::from(spec.pmos_ratio), f64::from(spec.nmos_ratio));
    let leakage = leakages.into_pass_gate(pmos_ratio, nmos_ratio);
    check_leakage(leakage, leakages.dead_zone_a, spec.leakage_margin)?;

    Ok(LeakageBudget {
        corner: check_label(corner),
        run: runner.name(&run.folder),
        vin_v: vin,
        vout_v: vout,
        vctrl_low_v: vctrl_low,
        mc_a: leakages.mc_a,
        mp4_a: leakages.mp4_a,
        mn4_a: leakages.mn4_a,
        mc_gain: pmos_ratio * nmos_ratio,
        mp4_gain: nmos_ratio,
        leakage_a: leakage,
        dead_zone_a: leakages.dead_zone_a,
        margin: leakages.dead_zone_a / leakage,
        needed_margin: spec.leakage_margin,
        vout_domain_a: vout_domain_a(voltage, ota_corners, corner)?,
    })
}

#[cfg(test)]
mod tests {
    use super::super::{BiasModel, Request, array, bias, ecm, mismatch, ota, output_voltage};
    use super::*;
    use crate::ota::Mos;
    use crate::spice;
    use std::path::PathBuf;

    /// The stages up to the ECM, then this one with the pass device and dead zone of the first scratch design.
    /// It takes several minutes, so it runs only on request; its figures seed the second opinion in
    /// tests/leakage.rs.
    #[test]
    #[ignore = "runs the sizer's stages up to the ECM, several minutes"]
    fn budget_from_the_sized_stages() {
        let request = Request::committed(Path::new(""), PathBuf::from("target/leakage_study"), "leakage study");
        let kit = spice::kit_root().unwrap();
        let inputs = Inputs::read(&request, &kit).unwrap();
        let runner = Runner { request: &request, kit: &kit };

        let array = array::size_array(&inputs).unwrap();
        let voltage = output_voltage::solve(&inputs, &array, &runner).unwrap();
        let core_mismatch = mismatch::core_shares(&inputs, &array, &voltage).unwrap();
        let mc = ota::mc_gates(&inputs, &runner).unwrap();
        let model = BiasModel::new(&inputs, &voltage, &mc).unwrap();
        let mirrors = ota::mirrors(&inputs, &core_mismatch, &model).unwrap();
        let lead = ota::first_lead(&inputs, &array, &voltage).unwrap();
        let bias = bias::design(&inputs, &model, &mirrors, &lead, &runner).unwrap();
        let ota_corners = ota::corners(&inputs, &array, &voltage, &model, &bias, &lead, &runner).unwrap();
        let ecm = ecm::size_ecm(&inputs, &voltage, &runner, 0.0).unwrap();

        let pass = PassDevices {
            finger: Mos::new("sg13_hv_pmos", 10.0, 0.45),
            mp1_fingers: 2,
            mp2_fingers: 40,
            dead_zone_sink: Mos::units(&ecm.devices.bias_diode, 2),
            dead_zone_mirror: Mos::new("sg13_hv_pmos", 4.0, 4.0),
        };
        println!("{:#?}", ecm.devices);
        let budget = no_load_floor(&inputs, &voltage, &ota_corners, &ecm, &pass, &runner);
        match &budget {
            Ok(budget) => println!("{budget:#?}"),
            Err(error) => println!("{error}"),
        }
        budget.unwrap();
    }
}
