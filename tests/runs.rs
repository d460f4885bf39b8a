use grip_rail::spice::{ADDRESS_SPACE_BOUND, Run, kit_root};
use std::path::PathBuf;

// ngspice -b exits 1 on a deck without elements, so each deck holds a divider and runs op.
fn deck(title: &str, vector: &str) -> String {
    format!("{title}\nV1 in 0 1\nR1 in 0 1k\n.control\nop\nlet big = {vector}\nprint length(big)\n.endc\n.end\n")
}

/// The kit under PDK_ROOT. A test that needs it fails when it is missing, never skips.
fn kit() -> PathBuf {
    kit_root().unwrap_or_else(|e| panic!("no kit: {e}"))
}

// ADDRESS-SPACE BOUND

#[test]
fn a_run_past_the_bound_fails_with_its_folder_named() {
    let root = tempfile::tempdir().unwrap();
    let folder = root.path().join("past_bound");

    // Doubles of eight bytes, a quarter past the bound
    let length = ADDRESS_SPACE_BOUND / 8 + ADDRESS_SPACE_BOUND / 32;
    assert!(length * 8 >= ADDRESS_SPACE_BOUND + ADDRESS_SPACE_BOUND / 4);

    let error = Run::new(folder.clone(), deck("vector past the bound", &format!("vector({length})")))
        .execute(&kit())
        .unwrap_err();
    let message = error.to_string();
    assert!(message.contains(&folder.display().to_string()), "{message}");
    assert!(message.contains(&format!("address-space bound of {ADDRESS_SPACE_BOUND} bytes")), "{message}");
}

#[test]
fn a_run_under_the_bound_succeeds() {
    let root = tempfile::tempdir().unwrap();
    let log = Run::new(root.path().join("small"), deck("small vector", "vector(1000)")).execute(&kit()).unwrap();
    assert!(log.contains("length(big) = 1.000000e+03"), "{log}");
}

#[test]
fn a_garbled_deck_fails_without_the_bound() {
    let root = tempfile::tempdir().unwrap();
    let folder = root.path().join("garbled");
    let error = Run::new(folder.clone(), deck("garbled vector", "vector(")).execute(&kit()).unwrap_err();
    let message = error.to_string();
    assert!(message.contains(&folder.display().to_string()), "{message}");
    assert!(!message.contains("address-space bound"), "{message}");
}

// ONE THREAD A RUN

#[test]
fn a_run_reads_one_thread_from_its_init_file() {
    let root = tempfile::tempdir().unwrap();
    let folder = root.path().join("threads");
    let log = Run::new(
        folder.clone(),
        deck("threads", "vector(10)").replace("print length(big)", "print length(big)\necho threads=$num_threads"),
    )
    .execute(&kit())
    .unwrap();
    assert!(log.contains("threads=1"), "{log}");
    let init = std::fs::read_to_string(folder.join(".spiceinit")).unwrap();
    assert!(init.contains("osdi"), "the kit's own lines must stay: {init}");
}
