use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::fs;
use std::path::Path;
use std::time::SystemTime;

use anyhow::{bail, Context, Result};

/// One ngspice run of a bench, timed by its files: sign-off writes run.sp before the
/// run starts and run.log until it ends, and every run has one thread.
#[derive(Debug, Clone, PartialEq)]
pub struct Run {
    pub bench: String,
    pub corner: String,
    pub sample: bool,
    pub start: SystemTime,
    pub end: SystemTime,
}

impl Run {
    pub fn seconds(&self) -> f64 {
        self.end
            .duration_since(self.start)
            .map_or(0.0, |elapsed| elapsed.as_secs_f64())
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Group {
    pub bench: String,
    pub corner: String,
    pub runs: usize,
    pub samples: bool,
    pub wall_s: f64,
    pub core_minutes: f64,
}

fn modified(path: &Path) -> Result<SystemTime> {
    fs::metadata(path)
        .and_then(|meta| meta.modified())
        .with_context(|| format!("{}: cannot read its time", path.display()))
}

fn names(folder: &Path) -> Result<Vec<String>> {
    let mut names = Vec::new();
    let entries =
        fs::read_dir(folder).with_context(|| format!("{}: cannot list", folder.display()))?;
    for entry in entries {
        let entry = entry.with_context(|| format!("{}: cannot list", folder.display()))?;
        if entry.file_type()?.is_dir() {
            let name = entry.file_name();
            let name = name
                .to_str()
                .with_context(|| format!("{}: a folder name is not UTF-8", folder.display()))?;
            names.push(name.to_string());
        }
    }
    names.sort();
    Ok(names)
}

/// tt_sample_12 is sample 12 at tt
fn split_sample(folder: &str) -> (String, bool) {
    if let Some((corner, index)) = folder.rsplit_once("_sample_") {
        if !corner.is_empty() && !index.is_empty() && index.bytes().all(|b| b.is_ascii_digit()) {
            return (corner.to_string(), true);
        }
    }
    (folder.to_string(), false)
}

/// Every run under RESULTS/spec/BENCH/RUN; a run that has no log, or a log older than
/// its deck, did not finish and is an error.
pub fn collect(results: &Path) -> Result<Vec<Run>> {
    let spec = results.join("spec");
    if !spec.is_dir() {
        bail!("{}: no bench results (no spec folder)", results.display());
    }
    let mut runs = Vec::new();
    for bench in names(&spec)? {
        let bench_dir = spec.join(&bench);
        let folders = names(&bench_dir)?;
        if folders.is_empty() {
            bail!("{}: the bench has no run folder", bench_dir.display());
        }
        for folder in folders {
            let run_dir = bench_dir.join(&folder);
            let deck = run_dir.join("run.sp");
            let log = run_dir.join("run.log");
            if !deck.is_file() {
                bail!("{}: no run.sp", run_dir.display());
            }
            if !log.is_file() {
                bail!("{}: no run.log, the run did not finish", run_dir.display());
            }
            let start = modified(&deck)?;
            let end = modified(&log)?;
            if end < start {
                bail!("{}: run.log is older than run.sp", run_dir.display());
            }
            let (corner, sample) = split_sample(&folder);
            runs.push(Run {
                bench: bench.clone(),
                corner,
                sample,
                start,
                end,
            });
        }
    }
    if runs.is_empty() {
        bail!("{}: no bench was run", spec.display());
    }
    Ok(runs)
}

/// Runs of one bench at one corner, samples apart from the corner run. Wall time spans
/// the first start to the last end, because samples run side by side.
pub fn groups(runs: &[Run]) -> Vec<Group> {
    let mut grouped: BTreeMap<(String, String, bool), Vec<&Run>> = BTreeMap::new();
    for run in runs {
        grouped
            .entry((run.bench.clone(), run.corner.clone(), run.sample))
            .or_default()
            .push(run);
    }
    grouped
        .into_iter()
        .map(|((bench, corner, samples), members)| {
            let first = members.iter().map(|run| run.start).min().unwrap();
            let last = members.iter().map(|run| run.end).max().unwrap();
            let wall_s = last
                .duration_since(first)
                .map_or(0.0, |elapsed| elapsed.as_secs_f64());
            let core_minutes = members.iter().map(|run| run.seconds()).sum::<f64>() / 60.0;
            Group {
                bench,
                corner,
                runs: members.len(),
                samples,
                wall_s,
                core_minutes,
            }
        })
        .collect()
}

pub fn table(groups: &[Group]) -> String {
    let mut text = String::new();
    writeln!(
        text,
        "{:<12} {:<22} {:>5} {:>9} {:>9}",
        "bench", "corner", "runs", "wall s", "core-min"
    )
    .unwrap();
    for group in groups {
        let corner = if group.samples {
            format!("{} samples", group.corner)
        } else {
            group.corner.clone()
        };
        writeln!(
            text,
            "{:<12} {:<22} {:>5} {:>9.1} {:>9.2}",
            group.bench, corner, group.runs, group.wall_s, group.core_minutes
        )
        .unwrap();
    }
    let mut benches: BTreeMap<&str, f64> = BTreeMap::new();
    for group in groups {
        *benches.entry(&group.bench).or_default() += group.core_minutes;
    }
    for (bench, minutes) in &benches {
        writeln!(
            text,
            "{:<12} {:<22} {:>5} {:>9} {:>9.2}",
            bench, "all", "", "", minutes
        )
        .unwrap();
    }
    let total: f64 = benches.values().sum();
    writeln!(
        text,
        "{:<12} {:<22} {:>5} {:>9} {:>9.2}",
        "total", "", "", "", total
    )
    .unwrap();
    text
}

pub fn report(results: &Path) -> Result<String> {
    let runs = collect(results)?;
    Ok(table(&groups(&runs)))
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::fs::File;
    use std::path::PathBuf;
    use std::time::Duration;

    struct Scratch(PathBuf);

    fn at(seconds: u64) -> SystemTime {
        SystemTime::UNIX_EPOCH + Duration::from_secs(2_000_000_000 + seconds)
    }

    impl Scratch {
        fn new(name: &str) -> Scratch {
            let folder = std::env::temp_dir()
                .join(format!("kitlock-runtimes-{name}-{}", std::process::id()));
            let _ = fs::remove_dir_all(&folder);
            fs::create_dir_all(folder.join("spec")).unwrap();
            Scratch(folder)
        }

        fn run(&self, bench: &str, folder: &str, start: u64, seconds: u64) {
            let dir = self.0.join("spec").join(bench).join(folder);
            fs::create_dir_all(&dir).unwrap();
            for (file, time) in [("run.sp", start), ("run.log", start + seconds)] {
                File::create(dir.join(file))
                    .unwrap()
                    .set_modified(at(time))
                    .unwrap();
            }
        }
    }

    impl Drop for Scratch {
        fn drop(&mut self) {
            let _ = fs::remove_dir_all(&self.0);
        }
    }

    fn find<'a>(groups: &'a [Group], bench: &str, corner: &str, samples: bool) -> &'a Group {
        groups
            .iter()
            .find(|group| {
                group.bench == bench && group.corner == corner && group.samples == samples
            })
            .unwrap()
    }

    #[test]
    fn corners_and_samples_are_timed_apart() {
        let scratch = Scratch::new("groups");
        scratch.run("dcell", "tt", 0, 120);
        scratch.run("dcell", "ss_cold", 0, 180);
        scratch.run("shifter", "tt", 10, 30);
        scratch.run("shifter", "tt_sample_1", 40, 6);
        scratch.run("shifter", "tt_sample_2", 42, 12);
        let groups = groups(&collect(&scratch.0).unwrap());
        assert_eq!(groups.len(), 4);
        assert_eq!(find(&groups, "dcell", "tt", false).core_minutes, 2.0);
        assert_eq!(find(&groups, "dcell", "ss_cold", false).wall_s, 180.0);
        let samples = find(&groups, "shifter", "tt", true);
        assert_eq!(samples.runs, 2);
        assert_eq!(samples.wall_s, 14.0);
        assert!((samples.core_minutes - 18.0 / 60.0).abs() < 1e-12);
        assert_eq!(find(&groups, "shifter", "tt", false).runs, 1);
    }

    #[test]
    fn wall_time_spans_first_start_to_last_end_in_either_order() {
        for order in [
            [("tt_sample_1", 0, 50), ("tt_sample_2", 20, 10)],
            [("tt_sample_1", 20, 10), ("tt_sample_2", 0, 50)],
        ] {
            let scratch = Scratch::new("order");
            for (folder, start, seconds) in order {
                scratch.run("sampler", folder, start, seconds);
            }
            let groups = groups(&collect(&scratch.0).unwrap());
            assert_eq!(groups[0].wall_s, 50.0);
            assert_eq!(groups[0].core_minutes, 1.0);
        }
    }

    #[test]
    fn table_sums_benches_and_total() {
        let scratch = Scratch::new("table");
        scratch.run("dcell", "tt", 0, 90);
        scratch.run("dcell", "ff_hot", 0, 30);
        scratch.run("sampler", "tt", 0, 60);
        let text = report(&scratch.0).unwrap();
        let line = |start: &str| {
            text.lines()
                .find(|line| line.starts_with(start))
                .unwrap()
                .split_whitespace()
                .last()
                .unwrap()
                .to_string()
        };
        assert!(text.lines().any(|line| line.starts_with("dcell")
            && line.contains(" all ")
            && line.ends_with("2.00")));
        assert_eq!(line("total"), "3.00");
    }

    #[test]
    fn sample_folder_names() {
        assert_eq!(split_sample("tt_sample_40"), ("tt".into(), true));
        assert_eq!(split_sample("ss_cold"), ("ss_cold".into(), false));
        assert_eq!(split_sample("tt_sample_"), ("tt_sample_".into(), false));
        assert_eq!(split_sample("tt_sample_x1"), ("tt_sample_x1".into(), false));
    }

    #[test]
    fn unfinished_run_fails() {
        let scratch = Scratch::new("unfinished");
        scratch.run("dcell", "tt", 0, 10);
        fs::remove_file(scratch.0.join("spec/dcell/tt/run.log")).unwrap();
        let err = collect(&scratch.0).unwrap_err().to_string();
        assert!(err.contains("no run.log"), "{err}");
    }

    #[test]
    fn log_older_than_deck_fails() {
        let scratch = Scratch::new("older");
        scratch.run("dcell", "tt", 0, 10);
        File::options()
            .write(true)
            .open(scratch.0.join("spec/dcell/tt/run.sp"))
            .unwrap()
            .set_modified(at(20))
            .unwrap();
        assert!(collect(&scratch.0)
            .unwrap_err()
            .to_string()
            .contains("older"));
    }

    #[test]
    fn missing_results_fail() {
        let scratch = Scratch::new("missing");
        assert!(collect(&scratch.0)
            .unwrap_err()
            .to_string()
            .contains("no bench was run"));
        assert!(collect(&scratch.0.join("nothing")).is_err());
        fs::create_dir_all(scratch.0.join("spec/dcell")).unwrap();
        assert!(collect(&scratch.0)
            .unwrap_err()
            .to_string()
            .contains("no run folder"));
    }

    #[test]
    fn run_without_deck_fails() {
        let scratch = Scratch::new("nodeck");
        scratch.run("dcell", "tt", 0, 10);
        fs::remove_file(scratch.0.join("spec/dcell/tt/run.sp")).unwrap();
        assert!(collect(&scratch.0)
            .unwrap_err()
            .to_string()
            .contains("no run.sp"));
    }
}
