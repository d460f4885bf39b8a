use crate::core::{Segments, segment_chain};
use crate::ota::Mos;
use std::fmt::Write;

/// OVD2, from VOUT: a long NMOS whose gate is VOUT, as MC's gate is when the loop runs out of drive, loaded by a
/// poly resistor, and an inverter. OVD1, from VIN: a resistor pulling the hold node up, a switch that the inverter
/// closes to pull it down, and an NMOS sink with a source resistor on the pass gate, driven by the hold node. The
/// release is where the detector's current drops about one PMOS VSG across its resistor.
#[derive(Debug, Clone, PartialEq, serde::Serialize, serde::Deserialize)]
pub struct StartupDevices {
    pub detector_nmos: Mos,
    pub detector_resistor: Segments,
    pub detector_resistor_kind: String,
    pub inverter_pmos: Mos,
    pub inverter_nmos: Mos,
    pub hold_switch: Mos,
    pub pull_up_resistor: Segments,
    pub sink: Mos,
    pub sink_resistor: Segments,
}

/// Ports: vin, vout and the pass gate pg. The sink's drain current passes an ammeter, Vsink, and the pull-up's Vpull.
pub fn startup_netlist(deck: &mut String, startup: &StartupDevices, kind: &str) {
    deck.push_str("\n* START-UP\n");
    for line in [
        startup.detector_nmos.instance("msd", "sdet", "vout", "0", "0"),
        startup.inverter_pmos.instance("msip", "sinv", "sdet", "vout", "vout"),
        startup.inverter_nmos.instance("msin", "sinv", "sdet", "0", "0"),
        startup.hold_switch.instance("msh", "hold", "sinv", "0", "0"),
        "Vpull vin pu 0".to_string(),
        "Vsink pg sk 0".to_string(),
        startup.sink.instance("msk", "sk", "hold", "ssk", "0"),
    ] {
        writeln!(deck, "{line}").unwrap();
    }
    segment_chain(deck, "rsd", "vout", "sdet", &startup.detector_resistor_kind, &startup.detector_resistor);
    segment_chain(deck, "rpu", "pu", "hold", kind, &startup.pull_up_resistor);
    segment_chain(deck, "rsk", "ssk", "0", kind, &startup.sink_resistor);
}
