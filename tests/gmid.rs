use grip_rail::gmid::{CORNERS, POINTS, Table};
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

fn grip(folder: &Path, arguments: &[&str], pdk_root: Option<&Path>) -> Output {
    let mut command = Command::new(env!("CARGO_BIN_EXE_grip-rail"));
    command.current_dir(folder).args(arguments);
    match pdk_root {
        Some(root) => command.env("PDK_ROOT", root),
        None => command.env_remove("PDK_ROOT"),
    };
    command.output().unwrap()
}

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/gmid_read").join(name)
}

/// The kit under PDK_ROOT. A test that needs it fails when it is missing, never skips.
fn pdk_root() -> PathBuf {
    let root = PathBuf::from(std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into()));
    assert!(root.join("ihp-sg13g2/libs.tech/ngspice/.spiceinit").is_file(), "no kit under {}", root.display());
    root
}

fn csv_files(folder: &Path) -> Vec<String> {
    let mut names = Vec::new();
    let Ok(entries) = std::fs::read_dir(folder) else { return names };
    for entry in entries.flatten() {
        let path = entry.path();
        if path.is_dir() {
            names.extend(csv_files(&path));
        } else {
            names.push(path.file_name().unwrap().to_string_lossy().to_string());
        }
    }
    names
}

// TABLE READING

#[test]
fn clean_tables_are_read() {
    for name in ["clean.csv", "inside_bound.csv"] {
        let table = Table::read(&case(name)).unwrap_or_else(|e| panic!("{name}: {e}"));
        assert_eq!(table.device, "sg13_hv_nmos");
        assert_eq!(table.temperature_c, 27.0);
    }
}

#[test]
fn broken_tables_are_refused_with_the_place() {
    let cases = [
        ("past_bound.csv", "line 4: gm/ID 38.67"),
        ("past_bound_hot.csv", "above 1/VT = 32.4013"),
        ("garbled_row.csv", "line 5: gm_per_gds 'e0' is not a number"),
        ("missing_column.csv", "line 3: has no column gm_per_gds"),
        ("falling_current.csv", "line 5: ID/W does not rise"),
        ("no_command.csv", "line 1: does not name the command"),
        ("absent.csv", "cannot read"),
    ];
    for (name, says) in cases {
        let error = Table::read(&case(name)).err().unwrap_or_else(|| panic!("{name} was read")).to_string();
        assert!(error.contains(name) && error.contains(says), "{name}: {error}");
    }
}

// BAD INPUT TO THE COMMAND

#[test]
fn bad_options_stop_the_command_and_write_nothing() {
    let folder = tempfile::tempdir().unwrap();
    let root = pdk_root();
    let cases: [(&[&str], &str); 5] = [
        (&["--dev", "nokit_nmos", "--l", "1u"], "--dev: nokit_nmos"),
        (&["--dev", "sg13_hv_nmos", "--l", "0.4u"], "below the minimum length of sg13_hv_nmos"),
        (&["--dev", "sg13_hv_pmos", "--l", "1u,abc"], "'abc' is not a length"),
        (&["--dev", "sg13_hv_nmos", "--l", "0.453u"], "grid"),
        (&["--dev", "sg13_hv_nmos", "--l", "1u", "--jobs", "0"], "--jobs"),
    ];
    for (options, says) in cases {
        let mut arguments = vec!["gmid", "--out", "tables"];
        arguments.extend_from_slice(options);
        let output = grip(folder.path(), &arguments, Some(&root));
        let message = String::from_utf8_lossy(&output.stderr);
        assert!(!output.status.success(), "{options:?} was accepted");
        assert!(message.contains(says), "{options:?}: {message}");
        assert!(csv_files(&folder.path().join("tables")).is_empty(), "{options:?} left a table");
    }
}

#[test]
fn missing_pdk_root_stops_the_command() {
    let folder = tempfile::tempdir().unwrap();
    let output = grip(folder.path(), &["gmid", "--dev", "sg13_hv_nmos", "--l", "1u", "--out", "tables"], None);
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("PDK_ROOT"));
    assert!(csv_files(&folder.path().join("tables")).is_empty());

    let empty = tempfile::tempdir().unwrap();
    let output =
        grip(folder.path(), &["gmid", "--dev", "sg13_hv_nmos", "--l", "1u", "--out", "tables"], Some(empty.path()));
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("PDK_ROOT"));
}

/// A copy of the kit's ngspice folder whose corner library has lost its ss section, so the ss runs fail
/// while the other corners succeed.
fn kit_without_ss(root: &Path) -> tempfile::TempDir {
    let copy = tempfile::tempdir().unwrap();
    let real = root.join("ihp-sg13g2/libs.tech/ngspice");
    let fake = copy.path().join("ihp-sg13g2/libs.tech/ngspice");
    std::fs::create_dir_all(fake.join("models")).unwrap();
    std::fs::copy(real.join(".spiceinit"), fake.join(".spiceinit")).unwrap();
    std::os::unix::fs::symlink(real.join("osdi"), fake.join("osdi")).unwrap();
    for entry in std::fs::read_dir(real.join("models")).unwrap().flatten() {
        let name = entry.file_name();
        if name != "cornerMOShv.lib" {
            std::os::unix::fs::symlink(entry.path(), fake.join("models").join(&name)).unwrap();
        }
    }
    let corners = std::fs::read_to_string(real.join("models/cornerMOShv.lib")).unwrap();
    let broken = corners.replace(".LIB mos_ss\n", ".LIB mos_gone\n");
    assert_ne!(broken, corners, "the kit's corner library no longer has a mos_ss section");
    std::fs::write(fake.join("models/cornerMOShv.lib"), broken).unwrap();
    copy
}

#[test]
fn one_failed_run_leaves_no_table_at_all() {
    let folder = tempfile::tempdir().unwrap();
    let kit = kit_without_ss(&pdk_root());
    let output =
        grip(folder.path(), &["gmid", "--dev", "sg13_hv_nmos", "--l", "1u", "--out", "tables"], Some(kit.path()));
    let message = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "{message}");
    assert!(message.contains("3 of 11 runs failed"), "{message}");
    assert!(message.contains("build/runs/gmid/sg13_hv_nmos/l1u_ss_m40"), "{message}");
    assert!(csv_files(&folder.path().join("tables")).is_empty(), "tables were written");
    assert!(folder.path().join("build/runs/gmid/sg13_hv_nmos/l1u_tt_27/sweep.txt").is_file(), "tt did not run");
}

// THE KIT'S OWN TABLES

#[test]
fn one_length_gives_a_table_a_corner_that_reads_back() {
    let folder = tempfile::tempdir().unwrap();
    let root = pdk_root();
    for device in ["sg13_hv_nmos", "sg13_hv_pmos"] {
        let output = grip(folder.path(), &["gmid", "--dev", device, "--l", "2u", "--out", "tables"], Some(&root));
        assert!(output.status.success(), "{device}: {}", String::from_utf8_lossy(&output.stderr));
        for corner in &CORNERS {
            let path = folder.path().join(format!("tables/{device}/l2u_{}.csv", corner.label()));
            let table = Table::read(&path).unwrap();
            assert_eq!(table.rows.len(), POINTS);
            assert_eq!(table.command, format!("grip-rail gmid --dev {device} --l 2u"));
            assert_eq!(table.temperature_c, f64::from(corner.temperature_c));
        }
    }
    let cold = Table::read(&folder.path().join("tables/sg13_hv_nmos/l2u_ss_m40.csv")).unwrap();
    let hot = Table::read(&folder.path().join("tables/sg13_hv_nmos/l2u_ss_85.csv")).unwrap();
    let fast = Table::read(&folder.path().join("tables/sg13_hv_nmos/l2u_ff_85.csv")).unwrap();
    let at = |table: &Table, vgs_v: f64| table.row_at(vgs_v).unwrap().id_per_w_a_per_m;
    assert!(at(&fast, 1.2) > at(&hot, 1.2), "ff carries no more current than ss at 85 C");
    assert!(at(&hot, 0.3) > 100.0 * at(&cold, 0.3), "the subthreshold current does not rise with temperature");
}

fn copy_tables(to: &Path) {
    let from = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/gmid");
    for device in ["sg13_hv_nmos", "sg13_hv_pmos"] {
        std::fs::create_dir_all(to.join(device)).unwrap();
        for entry in std::fs::read_dir(from.join(device)).unwrap().flatten() {
            std::fs::copy(entry.path(), to.join(device).join(entry.file_name())).unwrap();
        }
    }
}

#[test]
fn check_gmid_passes_the_committed_tables_and_fails_a_doubled_ft() {
    let folder = tempfile::tempdir().unwrap();
    let root = pdk_root();
    copy_tables(&folder.path().join("tables"));
    let clean = grip(folder.path(), &["check", "gmid", "tables"], Some(&root));
    let printed = String::from_utf8_lossy(&clean.stdout);
    assert!(clean.status.success(), "{printed}{}", String::from_utf8_lossy(&clean.stderr));
    // Two devices at five lengths and eleven corners, and three figures of each device's second opinion
    assert_eq!(printed.matches("PASS ").count(), 2 * 5 * 11 + 6, "{printed}");

    let path = folder.path().join("tables/sg13_hv_pmos/l0p45u_tt_27.csv");
    let text = std::fs::read_to_string(&path).unwrap();
    let row = text.lines().find(|line| line.starts_with("0.90,")).unwrap();
    let mut fields: Vec<String> = row.split(',').map(str::to_string).collect();
    fields[4] = format!("{:.5e}", 2.0 * fields[4].parse::<f64>().unwrap());
    std::fs::write(&path, text.replace(row, &fields.join(","))).unwrap();
    let doubled = grip(folder.path(), &["check", "gmid", "tables"], Some(&root));
    let printed = String::from_utf8_lossy(&doubled.stdout);
    assert!(!doubled.status.success(), "{printed}");
    assert!(printed.contains("FAIL sg13_hv_pmos/l0p45u_tt_27.csv ft"), "{printed}");
    assert!(printed.contains("PASS sg13_hv_pmos/l0p45u_tt_27.csv id"), "{printed}");
}

#[test]
fn check_gmid_fails_without_tables() {
    let folder = tempfile::tempdir().unwrap();
    let output = grip(folder.path(), &["check", "gmid", "absent"], Some(&pdk_root()));
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("holds no table folder"));
}
