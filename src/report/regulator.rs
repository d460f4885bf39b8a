use super::{DEVICE_HEADER, device_row, khz, margin_rows, mv, table};
use crate::size::compensation::LoopPoint;
use crate::size::{ESR_OHM, Sizing};
use std::fmt::Write;

pub fn buffer_section(t: &mut String, s: &Sizing) {
    let e = &s.ecm;
    let d = &e.devices;
    t.push_str("## Buffer and MN1's bias\n\n");
    t.push_str(
        "VCTRL drives MC. A PMOS mirror from VIN (MP3 to MP4) carries MC's current into the diode MN3, and MN4 repeats \
         it at MN3's density into the cascode MN1, whose drain is the pass gate. The mirror hangs from VIN so that MC's \
         current does not load VOUT, which with the OTA's gain would close a local positive loop around VOUT. MN1's gate \
         sits on one long NMOS diode (MB1) fed from VOUT through RB, drawn as a stack of segments no longer than the \
         kit's PCell draws. Its length sets the gate's level. It runs in strong inversion, somewhat above the \
         density where its VGS holds over temperature, so its gate rises slowly with temperature, as MN4's need \
         does, where two short diodes in weak inversion fell about 150 mV from -40 to 85 C.\n\n",
    );
    let rows = vec![
        device_row("MC", &d.mc),
        device_row("MP3", &d.mp3),
        device_row("MP4", &d.mp4),
        device_row("MN3", &d.mn3),
        device_row("MN4", &d.mn4),
        device_row("MN1", &d.mn1),
        device_row("MB1", &d.bias_diode),
    ];
    table(t, &DEVICE_HEADER, &rows);
    writeln!(
        t,
        "At the full load MN4 and MN1 carry {:.1} uA. MN4's need is greatest at ss, 85 C, where MN1's gate should sit at \
         MN1's VGS plus MN4's saturation voltage and twice the margin, {:.3} V from the tables; the second margin \
         stands for MN1's body effect, which the tables leave out. The loop's own operating points then showed how far \
         the gate sits from the middle of MN4's and MN1's margins, and the target was moved by {} mV to {:.3} V. Runs \
         of diodes from 1 to 200 um long at RB's current (`{}`, `{}` and `{}`) give the chosen length {:.3} V there, \
         {:.3} V at tt, 27 C and {:.3} V at ss, -40 C. RB is {} segments of {:.3} um ({:.2} Mohm at tt, 27 C).\n",
        e.full_load_a * 1e6,
        e.gate_target_v,
        mv(e.gate_shift_v),
        e.gate_target_v + e.gate_shift_v,
        e.runs[0],
        e.runs[1],
        e.runs[2],
        e.gate_hot_v,
        e.gate_v,
        e.gate_cold_v,
        d.bias_resistor.count,
        d.bias_resistor.length_um,
        e.bias_resistor_ohm * 1e-6
    )
    .unwrap();
    t.push_str(
        "The move of the target comes from the committed search, whose report gives the centring step by step. This \
         sizing did not centre the gate again.\n\n",
    );
}

pub fn pass_section(t: &mut String, s: &Sizing) {
    let p = &s.pass;
    t.push_str("## Pass device\n\n");
    writeln!(
        t,
        "MP1 and MP2 are built from one finger of {:.1} um by {:.2} um. The fingers are sized at ss, 85 C for {:.3} mA \
         (the full load and the greatest current that VOUT itself draws) with a drive margin of {}, with VIN at {:.3} V \
         (0.98 VOUT + {:.1} V, where the dropout row reads) and the gate at the hot floor. The gm/ID tables hold |VDS| \
         at 0.9 V, while MP2 sits at {:.1} V there, in triode, so one finger is simulated at that bias and the table's \
         figure is printed beside it. The floor is the pass gate of the whole regulator with VOUT held 2 % low, where the \
         loop drives VCTRL up, with the OTA mirrors {} um (PMOS) and {} um (NMOS) long. It depends on MP1, so the \
         fingers are found again until they repeat.\n",
        p.devices.finger.width_um,
        p.devices.finger.length_um,
        p.needed_a * 1e3,
        p.drive_margin,
        p.vin_v,
        p.dropout_v,
        p.dropout_v,
        p.mirror_lengths_um[0],
        p.mirror_lengths_um[1]
    )
    .unwrap();
    let rows: Vec<Vec<String>> = p
        .rounds
        .iter()
        .map(|r| {
            vec![
                r.mp1_fingers.to_string(),
                format!("{:.3}", r.hot_floor_v),
                format!("{:.1}", r.finger_a * 1e6),
                r.table_finger_a.map_or("outside the table".into(), |a| format!("{:.1}", a * 1e6)),
                r.fingers.to_string(),
                format!("`{}`", r.finger_run),
            ]
        })
        .collect();
    table(
        t,
        &["MP1 fingers", "Hot floor (V)", "One finger at 0.3 V (uA)", "Table at 0.9 V (uA)", "MP2 fingers", "Run"],
        &rows,
    );
    writeln!(t, "MP2 has {} fingers and MP1 {}.\n", p.devices.mp2_fingers, p.devices.mp1_fingers).unwrap();
    let rows: Vec<Vec<String>> = p
        .floors
        .iter()
        .map(|f| {
            vec![
                f.label(),
                format!("{:.3}", f.floor_v),
                format!("{:.3}", f.vctrl_v),
                format!("{:.3}", f.need_v),
                mv(f.margin_v),
                format!("`{}`", f.run),
            ]
        })
        .collect();
    table(t, &["Point", "Floor (V)", "VCTRL (V)", "Gate for the current (V)", "Margin (mV)", "Run"], &rows);
}

pub fn leakage_section(t: &mut String, s: &Sizing) {
    let l = &s.leakage;
    t.push_str("## No-load floor\n\n");
    writeln!(
        t,
        "At no load the dead-zone current I_off holds the pass gate up against the leakage of the buffer. At {}, VIN \
         {} V (run `{}`), MC with its gate at {:.3} V (the saturation voltage of the OTA's NMOS mirror output, under \
         which its pull falls away) leaks {:.3} nA, MP4 off leaks {:.3} nA and MN4 off {:.3} nA. With the mirror gains ({:.0} after MC, \
         {:.0} after MP4) that is {:.1} nA into the pass gate, against an I_off of {:.3} uA: a margin of {:.1}, where {} \
         is needed. VOUT itself draws {:.2} uA there.\n",
        l.corner,
        l.vin_v,
        l.run,
        l.vctrl_low_v,
        l.mc_a * 1e9,
        l.mp4_a * 1e9,
        l.mn4_a * 1e9,
        l.mc_gain,
        l.mp4_gain,
        l.leakage_a * 1e9,
        l.dead_zone_a * 1e6,
        l.margin,
        l.needed_margin,
        l.vout_domain_a * 1e6
    )
    .unwrap();
}

pub(crate) fn point_rows(points: &[LoopPoint], index: usize) -> Vec<Vec<String>> {
    points
        .iter()
        .map(|p| {
            let found = p.margins.get(index).copied().flatten();
            vec![
                format!("{}, {} C", p.corner, p.temperature_c),
                format!("{}", p.vin_v),
                format!("{:.4}", p.operating.vout_v),
                found.map_or("no crossing".into(), |m| format!("{:.1}", m.phase_margin_deg)),
                found.map_or("".into(), |m| khz(m.unity_gain_hz)),
                if p.seeded { "from its seed".into() } else { "plain".into() },
                format!("`{}`", p.run),
            ]
        })
        .collect()
}

pub(crate) const POINT_HEADER: [&str; 7] =
    ["Point", "VIN (V)", "VOUT (V)", "Phase margin (deg)", "UGF (kHz)", "Operating point", "Run"];

pub fn loop_section(t: &mut String, s: &Sizing) {
    let l = &s.looped;
    let r = &l.search;
    let o = &s.bias.devices;
    t.push_str("## Cc and the OTA mirrors\n\n");
    writeln!(
        t,
        "Cc, the step of the PMOS mirrors and the move of MN1's gate come from the committed search \
         (`spec/ldo_search.toml`, with its sweeps in `doc/search.md`), and none of the search's sweeps was run for this \
         sizing. The search took Cc = {:.2} pF and the PMOS mirrors at step {} ({:.2}/{:.2} um, the NMOS mirror \
         {:.2}/{:.2} um), and its worst margin at the full load and 10 mohm was {:.1} degrees at {}. Its record's \
         digest matches this sizing's spec, limits, tables, kit files, ngspice release and netlist. Eq. 10 puts the \
         zero of this Cc at {} kHz and the full form at {} kHz. The OTA mirrors' share of sigma(VOUT) is {} mV, and the \
         total is {} mV.\n",
        l.cc_farad * 1e12,
        r.pmos_mirror_step,
        o.pmos_mirror.width_um,
        o.pmos_mirror.length_um,
        o.nmos_mirror.width_um,
        o.nmos_mirror.length_um,
        r.worst.margin_deg,
        r.worst.label(),
        khz(l.zero.zero_eq10_hz),
        khz(l.zero.zero_full_hz),
        mv(s.mismatch.mirror_sigma_v),
        mv(s.mismatch.total_sigma_v)
    )
    .unwrap();
    writeln!(
        t,
        "The sizing runs the loop at that Cc only, at every point, at the full and the least load, each run with both \
         ESR values. The loop gain is read by Tian's double injection on the wire from the mirror's gate node to MP2's \
         gate, in the sizer's own AC deck of the whole regulator with the start-up's static hold in it and C_L of \
         2.2 uF. A first run at each point sweeps a source on VOUT and stops one 10 uV step under the VOUT at which \
         the source's current falls through zero; the loop's run starts Newton from that run's node voltages, and \
         counts only where Newton alone converges, to a VOUT within 100 uV of the first run's. A point where it does \
         not has no margin and is listed below as a miss. The search's worst point gives {:.2} degrees here, within \
         {} degree of the record. At the full load and 10 mohm:\n",
        l.rerun_deg,
        crate::size::search::RERUN_TOLERANCE_DEG
    )
    .unwrap();
    let full: Vec<LoopPoint> = l.at(true, ESR_OHM[0]).into_iter().cloned().collect();
    table(t, &POINT_HEADER, &point_rows(&full, 0));
    check_text(t, s);
    if !l.unsolved.is_empty() {
        t.push_str("Points without an operating point:\n\n");
        for at in &l.unsolved {
            writeln!(t, "- {at}").unwrap();
        }
        t.push('\n');
    }
}

fn check_text(t: &mut String, s: &Sizing) {
    let l = &s.looped;
    t.push_str("Each load and ESR of the pm row over every point at the chosen Cc:\n\n");
    let mut rows = Vec::new();
    for (full, esr) in [(true, ESR_OHM[0]), (true, ESR_OHM[1]), (false, ESR_OHM[0]), (false, ESR_OHM[1])] {
        let points = l.at(full, esr);
        let worst = points.iter().min_by(|a, b| a.margin_deg(0).total_cmp(&b.margin_deg(0)));
        let under = points.iter().filter(|p| !(p.margin_deg(0) >= l.floor_deg)).count();
        if let Some(w) = worst {
            rows.push(vec![
                load_text(w.load_a),
                format!("{esr} ohm"),
                format!("{:.1}", w.margin_deg(0)),
                w.label(),
                format!("{under} of {}", points.len()),
                format!("`{}`", w.run),
            ]);
        }
    }
    table(t, &["Load", "ESR", "Worst margin (deg)", "At", "Points under the floor", "Run"], &rows);
}

pub(crate) fn load_text(load_a: f64) -> String {
    if load_a >= 1e-3 { format!("{} mA", load_a * 1e3) } else { format!("{} uA", load_a * 1e6) }
}

pub fn budget_section(t: &mut String, s: &Sizing) {
    t.push_str("## Saturation over the loop's operating points\n\n");
    t.push_str(
        "Each device's |VDS| against its saturation voltage, 2/(gm/ID), from the operating points of the loop runs at \
         both loads, at the point where the margin is least.\n\n",
    );
    table(
        t,
        &["Device", "Point", "VDS magnitude (V)", "VDsat (V)", "Margin (mV)", "Needed (mV)"],
        &margin_rows(&s.buffer_saturation, true),
    );

    let r = &s.load_regulation;
    t.push_str("## Load regulation\n\n");
    writeln!(
        t,
        "VOUT's change from the least to the full load at the same point, with 10 mohm, from the operating points of \
         the loop runs at both loads: at worst {:.2} mV/mA at {}, against the `load_reg` row's {:.2} \
         mV/mA, over {} points ({} without a least-load partner). Two loads give only the ends of the row's sweep, so a \
         bump between them is left to the `load` bench.\n",
        r.worst_v_per_a,
        r.worst_at,
        r.limit_v_per_a,
        r.points.len(),
        r.unpaired
    )
    .unwrap();

    t.push_str("## Quiescent current\n\n");
    let mut rows = Vec::new();
    for q in &s.quiescent {
        let ua = |a: f64| format!("{:.2}", a * 1e6);
        rows.push(vec![
            format!("{}, {} V", q.at, q.vin_v),
            ua(q.r1_a),
            ua(q.ota_a),
            ua(q.mn1_bias_a),
            ua(q.detector_a),
            ua(q.mp1_a),
            ua(q.dead_zone_a),
            ua(q.buffer_a),
            ua(q.pull_up_a),
            ua(q.items_a()),
            ua(q.total_a),
            format!("{:.1}", q.limit_a * 1e6),
            format!("`{}`", q.run),
        ]);
    }
    table(
        t,
        &[
            "Point",
            "R1 (uA)",
            "OTA and its biases (uA)",
            "MN1 bias (uA)",
            "OVD2 chain (uA)",
            "MP1 (uA)",
            "I_off and its reference (uA)",
            "MP3 and MP4 (uA)",
            "OVD1 pull-up (uA)",
            "Sum of items (uA)",
            "From VIN (uA)",
            "iq row (uA)",
            "Run",
        ],
        &rows,
    );

    let a = &s.area;
    t.push_str("## Area estimate\n\n");
    let rows: Vec<Vec<String>> = a.items.iter().map(|(item, um2)| vec![item.clone(), format!("{um2:.0}")]).collect();
    table(t, &["Block", "Drawn area (um2)"], &rows);
    writeln!(
        t,
        "MOS devices are counted at {} times their gate area, resistors at their length times the unit width plus {} um, \
         and Cc at {} fF/um2. The blocks add up to {:.0} um2, and with a placement factor of {} the estimate is {:.0} um2 \
         against the area row's {:.0} um2.\n",
        crate::size::totals::MOS_AREA_FACTOR,
        crate::size::totals::RESISTOR_SPACING_UM,
        crate::size::totals::MIM_FARAD_PER_UM2 * 1e15,
        a.total_um2,
        crate::size::totals::PLACEMENT_FACTOR,
        a.placed_um2,
        a.limit_um2
    )
    .unwrap();
}

pub fn startup_section(t: &mut String, s: &Sizing) {
    let u = &s.startup;
    t.push_str("## Start-up\n\n");
    writeln!(
        t,
        "OVD2 is a long NMOS ({:.1} um by {:.1} um) with its gate on VOUT, as MC's gate is when the loop runs out of \
         drive, loaded from VOUT by {:.1} Mohm of rppd, and an inverter from VOUT on its drain. The inverter closes a \
         switch that pulls OVD1's hold node down against {:.1} Mohm from VIN, once the NMOS pulls its drain about one \
         PMOS VSG under VOUT. Nothing in that threshold follows VIN. The hold node drives OVD1's sink on the pass gate, \
         whose source resistor ({:.1} kohm) sets the inrush: with the hold node at VIN, MP2 carries about the mirror \
         ratio times the sink current, so the resistor is sized for {:.1} mA into MP2 at the greatest VIN. Below its \
         release level the hold carries the full load by itself, so the regulator has no low DC state. The sweeps \
         run with the OTA mirrors {} um (PMOS) and {} um (NMOS) long.\n",
        u.devices.detector_nmos.width_um,
        u.devices.detector_nmos.length_um,
        u.detector_resistor_ohm * 1e-6,
        pull_up_ohm(s) * 1e-6,
        u.sink_resistor_ohm * 1e-3,
        u.inrush_limit_a * 1e3,
        u.mirror_lengths_um[0],
        u.mirror_lengths_um[1]
    )
    .unwrap();
    writeln!(
        t,
        "Each corner's VOUT is held by a source and swept from 0 V to the band's top. Without the start-up, the loop's \
         full-load level is the least VOUT from which the loop pushes the full {:.0} mA all the way up to the band. With \
         it, the release level is where the sink falls under {:.0} uA, the current with which the hold alone no longer \
         carries the full load. The release must lie {} mV above the full-load level and {} mV under the band's bottom \
         ({} V).\n",
        u.full_load_a * 1e3,
        u.release_threshold_a * 1e6,
        mv(u.release_margin_v),
        mv(u.release_margin_v),
        u.band_bottom_v
    )
    .unwrap();
    let rows: Vec<Vec<String>> = u
        .corners
        .iter()
        .map(|c| {
            vec![
                c.corner.clone(),
                format!("{}", c.vin_v),
                c.full_load_level_v.map_or("never".into(), |v| format!("{v:.3}")),
                if c.release_v.is_finite() { format!("{:.3}", c.release_v) } else { "never".into() },
                format!("{:.2} at {:.2} V", c.least_held_a * 1e3, c.least_held_at_v),
                format!("{:.3}", c.sink_in_band_a * 1e9),
                format!("{:.1}", c.inrush_a * 1e3),
                c.runs.iter().map(|r| format!("`{r}`")).collect::<Vec<_>>().join(", "),
            ]
        })
        .collect();
    table(
        t,
        &[
            "Point",
            "VIN (V)",
            "Loop's full-load level (V)",
            "Release (V)",
            "Least pushed under the band (mA)",
            "Sink in the band (nA)",
            "Pushed at 0 V (mA)",
            "Runs",
        ],
        &rows,
    );
}

fn pull_up_ohm(s: &Sizing) -> f64 {
    let r = &s.startup.devices.pull_up_resistor;
    s.voltage.fit.ohm(r)
}

pub fn misses_section(t: &mut String, s: &Sizing) {
    t.push_str("## Budgets that the design misses\n\n");
    if s.misses.is_empty() {
        t.push_str("Every budget of the whole regulator is met.\n");
        return;
    }
    t.push_str(
        "The sizer finishes and prints these misses rather than refusing, so that the rest of the sizing stays \
         visible. Each one stays in `signoff/pending` until the design meets it.\n\n",
    );
    for miss in &s.misses {
        writeln!(t, "- {miss}").unwrap();
    }
    t.push('\n');
}
