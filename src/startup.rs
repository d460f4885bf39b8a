use crate::core::{Segments, segment_chain};
use crate::ota::Mos;
use std::fmt::Write;

/// OVD2, from VOUT: a resistor and a long NMOS diode in series, whose NMOS is mirrored onto the hold node. OVD1, from
/// VIN: a resistor pulling the hold node up, and an NMOS sink with a source resistor on the pass gate, driven by the
/// hold node. Below the release level the chain carries too little to pull the hold node down, so the sink holds the
/// pass gate low. The long diode flips in strong inversion, where its VGS rises with temperature as MC's full-load
/// gate does, so the release follows the loop's own need.
#[derive(Debug, Clone, PartialEq, serde::Serialize)]
pub struct StartupDevices {
    pub detector_nmos: Mos,
    pub detector_resistor: Segments,
    pub hold_mirror: Mos,
    pub pull_up_resistor: Segments,
    pub sink: Mos,
    pub sink_resistor: Segments,
}

/// Ports: vin, vout and the pass gate pg. The sink's drain current passes an ammeter, Vsink, and the pull-up's Vpull.
pub fn startup_netlist(deck: &mut String, startup: &StartupDevices, kind: &str) {
    deck.push_str("\n* START-UP\n");
    for line in [
        startup.detector_nmos.instance("msd2", "sd2", "sd2", "0", "0"),
        startup.hold_mirror.instance("msm", "hold", "sd2", "0", "0"),
        "Vpull vin pu 0".to_string(),
        "Vsink pg sk 0".to_string(),
        startup.sink.instance("msk", "sk", "hold", "ssk", "0"),
    ] {
        writeln!(deck, "{line}").unwrap();
    }
    segment_chain(deck, "rsd", "vout", "sd2", kind, &startup.detector_resistor);
    segment_chain(deck, "rpu", "pu", "hold", kind, &startup.pull_up_resistor);
    segment_chain(deck, "rsk", "ssk", "0", kind, &startup.sink_resistor);
}
