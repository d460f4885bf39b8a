use crate::ota::Mos;
use std::fmt::Write;

/// MP1 (a diode from VIN on the pass gate) and MP2 from one unit finger, and the dead zone: MB3 repeats MB2 of the
/// buffer's bias and a PMOS mirror from VIN (MO1:MO2) pulls I_off into the pass gate.
#[derive(Debug, Clone, PartialEq, serde::Serialize, serde::Deserialize)]
pub struct PassDevices {
    pub finger: Mos,
    pub mp1_fingers: u32,
    pub mp2_fingers: u32,
    pub dead_zone_sink: Mos,   // MB3, at MB2's density
    pub dead_zone_mirror: Mos, // MO1 and MO2
}

impl PassDevices {
    pub fn mp1(&self) -> Mos {
        Mos::units(&self.finger, self.mp1_fingers)
    }

    pub fn mp2(&self) -> Mos {
        Mos::units(&self.finger, self.mp2_fingers)
    }
}

/// Ports: vin, vout, the mirror's gate node pg, MP2's own gate pg2 and the buffer's bias node vbc.
pub fn pass_netlist(deck: &mut String, pass: &PassDevices, mp2_gate: &str) {
    deck.push_str("\n* PASS\n");
    for line in [
        pass.mp1().instance("mp1", "pg", "pg", "vin", "vin"),
        pass.mp2().instance("mp2", "vout", mp2_gate, "vin", "vin"),
    ] {
        writeln!(deck, "{line}").unwrap();
    }
    dead_zone_netlist(deck, pass, "pg");
}

/// The dead-zone chain alone: MB3 on the buffer's bias node vbc, and MO1:MO2 from VIN, with MO2's drain on `drain`.
pub fn dead_zone_netlist(deck: &mut String, pass: &PassDevices, drain: &str) {
    for line in [
        pass.dead_zone_sink.instance("mb3", "od", "vbc", "0", "0"),
        pass.dead_zone_mirror.instance("mo1", "od", "od", "vin", "vin"),
        pass.dead_zone_mirror.instance("mo2", drain, "od", "vin", "vin"),
    ] {
        writeln!(deck, "{line}").unwrap();
    }
}
