use crate::error::{Error, Result};
use std::collections::BTreeMap;
use std::fs;
use std::os::unix::process::CommandExt;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::Mutex;
use std::sync::atomic::{AtomicUsize, Ordering};

pub const KIT: &str = "ihp-sg13g2";
pub const DECK: &str = "deck.sp";
pub const LOG: &str = "ngspice.log";
pub const ADDRESS_SPACE_BOUND: u64 = 4 * 1024 * 1024 * 1024; // bytes, RLIMIT_AS of every ngspice run

// KIT

/// The kit folder under PDK_ROOT, which must hold the ngspice models.
pub fn kit_root() -> Result<PathBuf> {
    let root = std::env::var_os("PDK_ROOT")
        .filter(|r| !r.is_empty())
        .ok_or_else(|| Error::option("PDK_ROOT", "not set; the kit is read from $PDK_ROOT/ihp-sg13g2"))?;
    let kit = PathBuf::from(root).join(KIT);
    let init = kit.join("libs.tech/ngspice/.spiceinit");
    if !init.is_file() {
        return Err(Error::option("PDK_ROOT", format!("{} is missing, so the kit is not there", init.display())));
    }
    Ok(kit)
}

pub fn model_folder(kit: &Path) -> PathBuf {
    kit.join("libs.tech/ngspice/models")
}

// ONE RUN

/// One ngspice run in a folder of its own, with the kit's `.spiceinit` beside the deck.
#[derive(Debug, Clone)]
pub struct Run {
    pub folder: PathBuf,
    pub deck: String,
}

/// Appended to the kit's init file of every run. ngspice built with OpenMP evaluates devices on `num_threads`
/// threads, 2 unless set, whatever OMP_NUM_THREADS says; two threads a run over-booked the cores in every parallel
/// step.
pub const ONE_THREAD: &str = "\n* one thread a run (added by grip-rail)\nset num_threads=1\n";

impl Run {
    pub fn new(folder: PathBuf, deck: String) -> Run {
        Run { folder, deck }
    }

    fn prepare(&self, kit: &Path) -> Result<()> {
        if self.folder.exists() {
            fs::remove_dir_all(&self.folder)
                .map_err(|e| Error::in_file(&self.folder, format!("cannot clear the run folder: {e}")))?;
        }
        fs::create_dir_all(&self.folder)
            .map_err(|e| Error::in_file(&self.folder, format!("cannot create the run folder: {e}")))?;
        let init = kit.join("libs.tech/ngspice/.spiceinit");
        let text = fs::read_to_string(&init)
            .map_err(|e| Error::in_file(&self.folder, format!("cannot read {}: {e}", init.display())))?;
        fs::write(self.folder.join(".spiceinit"), text + ONE_THREAD)
            .map_err(|e| Error::in_file(&self.folder, format!("cannot write .spiceinit: {e}")))?;
        fs::write(self.folder.join(DECK), &self.deck)
            .map_err(|e| Error::in_file(&self.folder, format!("cannot write {DECK}: {e}")))
    }

    /// Runs ngspice in batch mode and returns its log. A non-zero exit or an error line fails the run.
    pub fn execute(&self, kit: &Path) -> Result<String> {
        self.prepare(kit)?;
        let pdk_root = kit.parent().unwrap_or(Path::new("/"));
        let mut command = Command::new("ngspice");
        command
            .arg("-b")
            .arg(DECK)
            .current_dir(&self.folder)
            .env("PDK_ROOT", pdk_root)
            .env("PDK", KIT)
            .env("OMP_NUM_THREADS", "1");

        let bound = libc::rlimit {
            rlim_cur: ADDRESS_SPACE_BOUND as libc::rlim_t,
            rlim_max: ADDRESS_SPACE_BOUND as libc::rlim_t,
        };
        // SAFETY: the closure only calls setrlimit, which is async-signal-safe, between fork and exec.
        unsafe {
            command.pre_exec(move || {
                if libc::setrlimit(libc::RLIMIT_AS, &bound) == 0 {
                    Ok(())
                } else {
                    Err(std::io::Error::last_os_error())
                }
            });
        }

        let output =
            command.output().map_err(|e| Error::in_file(&self.folder, format!("cannot start ngspice: {e}")))?;
        let mut log = String::from_utf8_lossy(&output.stdout).to_string();
        log.push_str(&String::from_utf8_lossy(&output.stderr));
        fs::write(self.folder.join(LOG), &log)
            .map_err(|e| Error::in_file(&self.folder, format!("cannot write {LOG}: {e}")))?;

        if allocation_failed(&log) {
            return Err(Error::in_file(
                &self.folder,
                format!(
                    "the run passed the address-space bound of {ADDRESS_SPACE_BOUND} bytes and ngspice could not \
                     allocate memory (see {LOG})"
                ),
            ));
        }
        if !output.status.success() {
            return Err(Error::in_file(&self.folder, format!("ngspice exited with {} (see {LOG})", output.status)));
        }
        if let Some(line) = error_line(&log) {
            return Err(Error::in_file(&self.folder, format!("ngspice reported '{line}' (see {LOG})")));
        }
        Ok(log)
    }
}

/// ngspice exits 0 after many errors (an unknown parameter, a missing vector), so the log is read too.
pub fn error_line(log: &str) -> Option<&str> {
    log.lines().map(str::trim).find(|line| {
        let lower = line.to_ascii_lowercase();
        lower.starts_with("error")
            || lower.contains("fatal")
            || lower.starts_with("warning from checkvalid")
            || lower.contains("not available or has zero length")
            || lower.contains("could not find")
            || lower.contains("no such")
    })
}

/// ngspice prints `Error: malloc: can't allocate N bytes.` (or the same for realloc) and exits 1 when an
/// allocation is refused.
pub fn allocation_failed(log: &str) -> bool {
    log.lines().any(|line| line.contains("alloc: can't allocate"))
}

// MANY RUNS

/// Runs every job on up to `jobs` threads, one ngspice process each, and keeps the results in job order.
pub fn execute_all<T, F>(runs: &[Run], jobs: usize, kit: &Path, finish: F) -> Vec<Result<T>>
where
    T: Send,
    F: Fn(&Run, String) -> Result<T> + Sync,
{
    let next = AtomicUsize::new(0);
    let results: Mutex<Vec<Option<Result<T>>>> = Mutex::new((0..runs.len()).map(|_| None).collect());
    std::thread::scope(|scope| {
        for _ in 0..jobs.max(1).min(runs.len().max(1)) {
            scope.spawn(|| {
                loop {
                    let index = next.fetch_add(1, Ordering::SeqCst);
                    let Some(run) = runs.get(index) else { break };
                    let result = run.execute(kit).and_then(|log| finish(run, log));
                    results.lock().unwrap()[index] = Some(result);
                }
            });
        }
    });
    results
        .into_inner()
        .unwrap()
        .into_iter()
        .zip(runs)
        .map(|(result, run)| result.unwrap_or_else(|| Err(Error::in_file(&run.folder, "the run was never started"))))
        .collect()
}

pub fn default_jobs() -> usize {
    std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1)
}

// PRINTED FIGURES

/// Rows of whitespace-separated numbers, as `wrdata` writes them, with the file's line number of each (`first` for
/// the first line of `text`). Blank lines are skipped and a word that is not a number fails.
pub fn number_rows(text: &str, first: usize, path: &Path) -> Result<Vec<(usize, Vec<f64>)>> {
    let mut rows = Vec::new();
    for (index, line) in text.lines().enumerate() {
        if line.trim().is_empty() {
            continue;
        }
        let values: Vec<f64> =
            line.split_whitespace().map(str::parse).collect::<std::result::Result<_, _>>().map_err(|_| {
                Error::in_file(path, format!("line {} does not parse: '{}'", index + first, line.trim()))
            })?;
        rows.push((index + first, values));
    }
    Ok(rows)
}

/// Lines of the form `name = value`, as `print` writes them. A name printed twice is refused.
pub fn figures(log: &str, folder: &Path) -> Result<BTreeMap<String, f64>> {
    let mut found = BTreeMap::new();
    for line in log.lines() {
        let Some((name, value)) = line.split_once(" = ") else { continue };
        let name = name.trim();
        if name.is_empty() || name.contains(' ') {
            continue;
        }
        let value: f64 = value
            .trim()
            .parse()
            .map_err(|_| Error::in_file(folder, format!("figure {name} has no number: '{}'", value.trim())))?;
        if found.insert(name.to_string(), value).is_some() {
            return Err(Error::in_file(folder, format!("figure {name} was printed twice")));
        }
    }
    Ok(found)
}

pub fn figure(figures: &BTreeMap<String, f64>, name: &str, folder: &Path) -> Result<f64> {
    let value = *figures.get(name).ok_or_else(|| Error::in_file(folder, format!("ngspice printed no {name}")))?;
    if !value.is_finite() {
        return Err(Error::in_file(folder, format!("{name} is {value}")));
    }
    Ok(value)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn error_lines_fail_a_run_that_exited_zero() {
        let log = "Circuit: probe\nError: no such parameter cggol.\nNo. of Data Rows : 1\n";
        assert_eq!(error_line(log), Some("Error: no such parameter cggol."));
        assert_eq!(error_line("Circuit: probe\nNote: No compatibility mode selected!\n"), None);
    }

    #[test]
    fn allocation_failures_are_told_from_other_errors() {
        let log = "Error: malloc: can't allocate 5600000000 bytes.\n    Not enough memory or heap corruption\n";
        assert!(allocation_failed(log));
        assert!(allocation_failed("Error: realloc: can't allocate 16777216 bytes.\n"));
        assert!(!allocation_failed("Circuit: probe\nError: no such parameter cggol.\n"));
        assert!(!allocation_failed("Error: malloc: can"));
        assert!(!allocation_failed(""));
    }

    #[test]
    fn figures_are_read_once_each() {
        let folder = Path::new("run");
        let read = figures("Doing analysis\nid = 1.5e-04\ngm = 2e-3\n", folder).unwrap();
        assert_eq!(read["id"], 1.5e-4);
        assert_eq!(read["gm"], 2e-3);
        assert!(figures("id = 1\nid = 2\n", folder).is_err());
        assert!(figures("id = abc\n", folder).is_err());
        assert!(figure(&read, "cgg", folder).is_err());
    }
}
