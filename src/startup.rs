use crate::core::{Segments, segment_chain};
use crate::ota::Mos;
use std::fmt::Write;

/// OVD2, from VOUT: a PMOS diode, a resistor and an NMOS diode in series, whose NMOS is mirrored onto the hold node.
/// OVD1, from VIN: a weak PMOS pull-up on the hold node, whose gate is grounded, and an NMOS sink with a source
/// resistor on the pass gate, driven by the hold node. Below the release level the chain carries too little to pull
/// the hold node down, so the sink holds the pass gate low.
#[derive(Debug, Clone, PartialEq, serde::Serialize)]
pub struct StartupDevices {
    pub detector_pmos: Mos,
    pub detector_nmos: Mos,
    pub detector_resistor: Segments,
    pub hold_mirror: Mos,
    pub pull_up: Mos,
    pub sink: Mos,
    pub sink_resistor: Segments,
}

/// Ports: vin, vout and the pass gate pg. The sink's drain current passes an ammeter, Vsink.
pub fn startup_netlist(deck: &mut String, startup: &StartupDevices, kind: &str) {
    deck.push_str("\n* START-UP\n");
    for line in [
        startup.detector_pmos.instance("msd1", "sd1", "sd1", "vout", "vout"),
        startup.detector_nmos.instance("msd2", "sd2", "sd2", "0", "0"),
        startup.hold_mirror.instance("msm", "hold", "sd2", "0", "0"),
        startup.pull_up.instance("mpu", "hold", "0", "vin", "vin"),
        "Vsink pg sk 0".to_string(),
        startup.sink.instance("msk", "sk", "hold", "ssk", "0"),
    ] {
        writeln!(deck, "{line}").unwrap();
    }
    segment_chain(deck, "rsd", "sd1", "sd2", kind, &startup.detector_resistor);
    segment_chain(deck, "rsk", "ssk", "0", kind, &startup.sink_resistor);
}
