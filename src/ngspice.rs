use std::collections::{BTreeMap, BTreeSet};
use std::fs::{self, File};
use std::io::{Read, Write};
use std::os::unix::process::ExitStatusExt;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;
use std::thread;

use anyhow::{anyhow, bail, Context, Result};

/// a run whose log passes this many lines is stopped and fails
pub const LOG_LINE_LIMIT: usize = 200_000;

/// the same in bytes, for output without line breaks
pub const LOG_BYTE_LIMIT: usize = 64 << 20;

pub const BEGIN: &str = "kitlock-begin";
pub const END: &str = "kitlock-end";

#[derive(Debug, Clone)]
pub struct Run {
    pub name: String,
    pub deck: String,
    pub outputs: Vec<String>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub columns: Vec<String>,
    pub rows: Vec<Vec<f64>>,
}

impl Table {
    pub fn column(&self, name: &str) -> Option<Vec<f64>> {
        let index = self.columns.iter().position(|column| column == name)?;
        Some(self.rows.iter().map(|row| row[index]).collect())
    }
}

#[derive(Debug, Clone)]
pub struct Outcome {
    pub name: String,
    pub values: BTreeMap<String, f64>,
    pub tables: BTreeMap<String, Table>,
    pub folder: PathBuf,
}

#[derive(Debug, Clone)]
pub struct Runner {
    folder: PathBuf,
    workers: usize,
    spiceinit: String,
    program: PathBuf,
}

impl Runner {
    pub fn new(folder: PathBuf, workers: usize, spiceinit: String) -> Result<Runner> {
        if workers == 0 {
            bail!("the ngspice runner needs at least one worker");
        }
        // ngspice runs inside the run folder, so every path it is given must be absolute
        let folder = std::path::absolute(&folder)
            .with_context(|| format!("cannot place the run folder {}", folder.display()))?;
        Ok(Runner {
            folder,
            workers,
            spiceinit,
            program: PathBuf::from("ngspice"),
        })
    }

    pub fn with_program(self, program: PathBuf) -> Runner {
        let program = if program.components().count() > 1 {
            std::path::absolute(&program).unwrap_or(program)
        } else {
            program
        };
        Runner { program, ..self }
    }

    pub fn folder(&self) -> &Path {
        &self.folder
    }

    /// at most `workers` runs at once, outcomes in the order given
    pub fn run_all(&self, runs: Vec<Run>) -> Result<Vec<Outcome>> {
        check_names(&runs)?;
        fs::create_dir_all(&self.folder)
            .with_context(|| format!("cannot create {}", self.folder.display()))?;

        let next = AtomicUsize::new(0);
        let results: Mutex<Vec<Option<Result<Outcome>>>> =
            Mutex::new((0..runs.len()).map(|_| None).collect());
        let workers = self.workers.min(runs.len());
        thread::scope(|scope| {
            for _ in 0..workers {
                scope.spawn(|| loop {
                    let index = next.fetch_add(1, Ordering::SeqCst);
                    let Some(run) = runs.get(index) else { break };
                    let result = self.run_one(run);
                    results.lock().unwrap_or_else(|err| err.into_inner())[index] = Some(result);
                });
            }
        });

        let mut outcomes = Vec::with_capacity(runs.len());
        let mut failures = Vec::new();
        let results = results.into_inner().unwrap_or_else(|err| err.into_inner());
        for (run, result) in runs.iter().zip(results) {
            match result {
                Some(Ok(outcome)) => outcomes.push(outcome),
                Some(Err(err)) => failures.push(format!("{err:#}")),
                None => failures.push(format!("run {}: never started", run.name)),
            }
        }
        match failures.len() {
            0 => Ok(outcomes),
            1 => Err(anyhow!(failures.remove(0))),
            count => Err(anyhow!(
                "{count} of {} ngspice runs failed:\n{}",
                runs.len(),
                failures.join("\n")
            )),
        }
    }

    fn run_one(&self, run: &Run) -> Result<Outcome> {
        let folder = self.folder.join(&run.name);
        let log_path = folder.join("log.txt");
        let fail =
            |reason: String| anyhow!("run {}: {reason} (log {})", run.name, log_path.display());

        if folder.exists() {
            fs::remove_dir_all(&folder)
                .map_err(|err| fail(format!("cannot empty {}: {err}", folder.display())))?;
        }
        fs::create_dir_all(&folder)
            .map_err(|err| fail(format!("cannot create {}: {err}", folder.display())))?;
        fs::write(folder.join(".spiceinit"), &self.spiceinit)
            .map_err(|err| fail(format!("cannot write .spiceinit: {err}")))?;
        fs::write(folder.join("deck.sp"), &run.deck)
            .map_err(|err| fail(format!("cannot write deck.sp: {err}")))?;
        let mut log =
            File::create(&log_path).map_err(|err| fail(format!("cannot create the log: {err}")))?;

        // stdout and stderr share one pipe so the log keeps the order ngspice wrote in
        let (mut reader, writer) =
            std::io::pipe().map_err(|err| fail(format!("cannot make a pipe: {err}")))?;
        let error_writer = writer
            .try_clone()
            .map_err(|err| fail(format!("cannot make a pipe: {err}")))?;
        let mut child = Command::new(&self.program)
            .arg("-b")
            .arg("deck.sp")
            .current_dir(&folder)
            .env("SPICE_USERINIT_DIR", &folder)
            .stdin(Stdio::null())
            .stdout(writer)
            .stderr(error_writer)
            .spawn()
            .map_err(|err| fail(format!("cannot start {}: {err}", self.program.display())))?;

        let mut buffer = vec![0u8; 1 << 16];
        let mut lines = 0usize;
        let mut bytes = 0usize;
        let mut overflow = None;
        let mut read_error = None;
        loop {
            let count = match reader.read(&mut buffer) {
                Ok(0) => break,
                Ok(count) => count,
                Err(err) if err.kind() == std::io::ErrorKind::Interrupted => continue,
                Err(err) => {
                    read_error = Some(format!("cannot read the output of ngspice: {err}"));
                    break;
                }
            };
            let chunk = &buffer[..count];
            lines += chunk.iter().filter(|&&byte| byte == b'\n').count();
            bytes += count;
            if let Err(err) = log.write_all(chunk) {
                read_error = Some(format!("cannot write the log: {err}"));
                break;
            }
            if lines > LOG_LINE_LIMIT || bytes > LOG_BYTE_LIMIT {
                overflow = Some(format!(
                    "the log passed {LOG_LINE_LIMIT} lines or {LOG_BYTE_LIMIT} bytes, so ngspice was stopped"
                ));
                break;
            }
        }
        if overflow.is_some() || read_error.is_some() {
            // the process may still be writing; a kill of one that already ended is harmless
            let _ = child.kill();
        }
        drop(reader);
        let status = child
            .wait()
            .map_err(|err| fail(format!("cannot wait for ngspice: {err}")))?;
        log.flush()
            .map_err(|err| fail(format!("cannot write the log: {err}")))?;
        drop(log);
        if let Some(reason) = overflow.or(read_error) {
            return Err(fail(reason));
        }

        let raw = fs::read(&log_path).map_err(|err| fail(format!("cannot read the log: {err}")))?;
        let text = String::from_utf8_lossy(&raw);
        let first_error = text.lines().find(|line| is_failure(line));
        if !status.success() {
            let mut reason = match (status.code(), status.signal()) {
                (Some(code), _) => format!("ngspice exited with status {code}"),
                (None, Some(signal)) => format!("ngspice was killed by signal {signal}"),
                (None, None) => "ngspice ended without a status".to_string(),
            };
            if let Some(line) = first_error {
                reason.push_str(&format!(", after '{}'", line.trim()));
            }
            return Err(fail(reason));
        }

        let values = parse_figures(&text).map_err(&fail)?;
        let mut tables = BTreeMap::new();
        for output in &run.outputs {
            let table = read_table(&folder.join(output))
                .map_err(|reason| fail(format!("output {output}: {reason}")))?;
            tables.insert(output.clone(), table);
        }
        Ok(Outcome {
            name: run.name.clone(),
            values,
            tables,
            folder,
        })
    }
}

fn check_names(runs: &[Run]) -> Result<()> {
    let mut seen = BTreeSet::new();
    for run in runs {
        let name = &run.name;
        if name.is_empty()
            || !name
                .chars()
                .all(|c| c.is_ascii_alphanumeric() || c == '_' || c == '-')
        {
            bail!("run name '{name}' must be letters, digits, '_' or '-'");
        }
        if !seen.insert(name.as_str()) {
            bail!("run name {name} is used twice");
        }
        let mut files = BTreeSet::new();
        for output in &run.outputs {
            let plain = !output.is_empty()
                && !output.starts_with('.')
                && output
                    .chars()
                    .all(|c| c.is_ascii_alphanumeric() || matches!(c, '_' | '-' | '.'));
            if !plain || output == "deck.sp" || output == "log.txt" {
                bail!("run {name}: output '{output}' must be a plain file name of its own");
            }
            if !files.insert(output.as_str()) {
                bail!("run {name}: output {output} is named twice");
            }
        }
    }
    Ok(())
}

pub fn is_failure(line: &str) -> bool {
    let line = line.trim_start();
    const STARTS: [&str; 4] = ["Error", "ERROR", "Fatal", "error:"];
    const CONTAINS: [&str; 8] = [
        "Timestep too small",
        "simulation(s) aborted",
        "Unable to open",
        "no such command",
        "Undefined parameter",
        "Too few parameters",
        "Too many parameters",
        "could not find a valid modelname",
    ];
    if STARTS.iter().any(|start| line.starts_with(start))
        || CONTAINS.iter().any(|text| line.contains(text))
        || line.contains("= failed")
    {
        return true;
    }
    let lower = line.to_ascii_lowercase();
    lower
        .find("meas")
        .is_some_and(|at| lower[at..].contains("failed!"))
}

fn marker_lines(lines: &[&str], marker: &str) -> Result<usize, String> {
    let found: Vec<usize> = lines
        .iter()
        .enumerate()
        .filter(|(_, line)| line.trim() == marker)
        .map(|(index, _)| index)
        .collect();
    match found.as_slice() {
        [index] => Ok(*index),
        [] => Err(format!("no {marker} line")),
        _ => Err(format!("{marker} printed {} times", found.len())),
    }
}

/// figures printed between the markers as `name = number`
pub fn parse_figures(text: &str) -> Result<BTreeMap<String, f64>, String> {
    let lines: Vec<&str> = text.lines().collect();
    if let Some(line) = lines.iter().find(|line| is_failure(line)) {
        return Err(format!("ngspice reported '{}'", line.trim()));
    }
    let begin = marker_lines(&lines, BEGIN)?;
    let end = marker_lines(&lines, END)?;
    if end < begin {
        return Err(format!("{END} comes before {BEGIN}"));
    }

    let mut values = BTreeMap::new();
    for line in &lines[begin + 1..end] {
        let figure = line.trim();
        let parsed = figure.split_once(" = ").and_then(|(name, value)| {
            let name = name.trim();
            let value = parse_number(value.trim())?;
            (!name.is_empty() && !name.contains(char::is_whitespace)).then_some((name, value))
        });
        let Some((name, value)) = parsed else {
            return Err(format!("unparsed line between the markers: '{figure}'"));
        };
        if values.insert(name.to_string(), value).is_some() {
            return Err(format!("{name} printed twice"));
        }
    }
    Ok(values)
}

fn parse_number(text: &str) -> Option<f64> {
    let plain = text
        .chars()
        .all(|c| c.is_ascii_digit() || matches!(c, '.' | '-' | '+' | 'e' | 'E'));
    let value: f64 = text.parse().ok()?;
    (plain && value.is_finite()).then_some(value)
}

/// a wrdata file, written with wr_singlescale and wr_vecnames
pub fn read_table(path: &Path) -> Result<Table, String> {
    let text =
        fs::read_to_string(path).map_err(|err| format!("cannot read {}: {err}", path.display()))?;
    parse_table(&text)
}

pub fn parse_table(text: &str) -> Result<Table, String> {
    let mut lines = text.lines().enumerate();
    let columns: Vec<String> = match lines.next() {
        Some((_, header)) if !header.trim().is_empty() => {
            header.split_whitespace().map(str::to_string).collect()
        }
        _ => return Err("no header line".to_string()),
    };
    if columns.iter().any(|name| parse_number(name).is_some()) {
        return Err("the first line is numbers, not column names".to_string());
    }

    let mut rows = Vec::new();
    let mut ended = false;
    for (index, line) in lines {
        if line.trim().is_empty() {
            ended = true;
            continue;
        }
        let number = index + 1;
        if ended {
            return Err(format!("line {number} follows an empty line"));
        }
        let row: Vec<f64> = line
            .split_whitespace()
            .map(|field| {
                parse_number(field)
                    .ok_or_else(|| format!("line {number}: '{field}' is not a number"))
            })
            .collect::<Result<_, String>>()?;
        if row.len() != columns.len() {
            return Err(format!(
                "line {number} has {} numbers for {} columns",
                row.len(),
                columns.len()
            ));
        }
        rows.push(row);
    }
    if rows.is_empty() {
        return Err("the table has no rows".to_string());
    }
    Ok(Table { columns, rows })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn figures_between_markers() {
        let text = "Circuit: * divider\nNote: chatter\nkitlock-begin\nv(out) = 7.500000e-01\ni(v1) = -2.50000e-04\nx = 1e-20\nkitlock-end\ndone\n";
        let values = parse_figures(text).unwrap();
        assert_eq!(values.len(), 3);
        assert_eq!(values["v(out)"], 0.75);
        assert_eq!(values["i(v1)"], -2.5e-4);
        assert_eq!(values["x"], 1e-20);
    }

    #[test]
    fn empty_block_is_no_figure() {
        assert!(parse_figures("kitlock-begin\nkitlock-end\n")
            .unwrap()
            .is_empty());
    }

    #[test]
    fn figure_block_refusals() {
        let cases = [
            ("kitlock-begin\nx = 1\n", "no kitlock-end line"),
            ("x = 1\nkitlock-end\n", "no kitlock-begin line"),
            ("kitlock-end\nkitlock-begin\n", "comes before"),
            (
                "kitlock-begin\nkitlock-begin\nkitlock-end\n",
                "printed 2 times",
            ),
            (
                "kitlock-begin\nx = 1\nx = 2\nkitlock-end\n",
                "x printed twice",
            ),
            ("kitlock-begin\nx = nan\nkitlock-end\n", "unparsed line"),
            ("kitlock-begin\nx = inf\nkitlock-end\n", "unparsed line"),
            (
                "kitlock-begin\nx = 1.0e-3 V\nkitlock-end\n",
                "unparsed line",
            ),
            ("kitlock-begin\nx = \nkitlock-end\n", "unparsed line"),
            ("kitlock-begin\n = 1\nkitlock-end\n", "unparsed line"),
            ("kitlock-begin\n\nkitlock-end\n", "unparsed line"),
            (
                "kitlock-begin\nIndex   v(out)\nkitlock-end\n",
                "unparsed line",
            ),
            (
                "kitlock-begin\nError: no such vector y\nkitlock-end\n",
                "ngspice reported",
            ),
            (
                "Timestep too small\nkitlock-begin\nkitlock-end\n",
                "ngspice reported",
            ),
            (
                "Error: unknown subckt\nkitlock-begin\nkitlock-end\n",
                "ngspice reported",
            ),
        ];
        for (text, reason) in cases {
            let err = parse_figures(text).unwrap_err();
            assert!(err.contains(reason), "{text:?}: {err}");
        }
    }

    #[test]
    fn failure_lines() {
        for line in [
            "Error: measure  foo  find(AT) : out of interval",
            "  ERROR: bad node",
            "Fatal error in model",
            "error: osdi library not found",
            "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
            "run simulation(s) aborted",
            "Unable to open file x.lib",
            "foo: no such command available in ngspice",
            "Undefined parameter [vdd]",
            "Too few parameters for subcircuit type \"dcell\" (instance: x1)",
            "Too many parameters for subcircuit type \"dcell\" (instance: x1)",
            "Error on line 3: could not find a valid modelname",
            " meas dc foo find v(out) at=5 failed!",
            "MEASURE tdelay failed!",
            "tdelay = failed",
        ] {
            assert!(is_failure(line), "{line}");
        }
        for line in [
            "Note: No compatibility mode selected!",
            "Warning: singular matrix",
            "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
            "failed! once, before any measure",
            "v(out) = 7.5e-01",
        ] {
            assert!(!is_failure(line), "{line}");
        }
    }

    #[test]
    fn wrdata_table() {
        let text = " v-sweep         v(out)          i(v1)          \n 0.00000000e+00  0.00000000e+00  0.00000000e+00 \n 5.00000000e-01  3.75000000e-01 -1.25000000e-04 \n\n";
        let table = parse_table(text).unwrap();
        assert_eq!(table.columns, vec!["v-sweep", "v(out)", "i(v1)"]);
        assert_eq!(table.rows.len(), 2);
        assert_eq!(table.rows[1], vec![0.5, 0.375, -1.25e-4]);
        assert_eq!(table.column("v(out)").unwrap(), vec![0.0, 0.375]);
        assert!(table.column("v(in)").is_none());
    }

    #[test]
    fn table_refusals() {
        let cases = [
            ("", "no header line"),
            ("\n1 2\n", "no header line"),
            ("time v(a)\n", "no rows"),
            ("time v(a)\n1 2\n3\n", "line 3 has 1 numbers for 2 columns"),
            ("time v(a)\n1 2\n3 4 5\n", "line 3 has 3 numbers"),
            ("time v(a)\n1 x\n", "'x' is not a number"),
            ("time v(a)\n1 nan\n", "'nan' is not a number"),
            ("time v(a)\n1 2\n\n3 4\n", "follows an empty line"),
            ("1 2\n3 4\n", "numbers, not column names"),
        ];
        for (text, reason) in cases {
            let err = parse_table(text).unwrap_err();
            assert!(err.contains(reason), "{text:?}: {err}");
        }
    }

    #[test]
    fn run_names_are_checked() {
        let run = |name: &str, outputs: &[&str]| Run {
            name: name.to_string(),
            deck: String::new(),
            outputs: outputs.iter().map(|output| output.to_string()).collect(),
        };
        assert!(check_names(&[run("a_1-B", &["tran.txt"])]).is_ok());
        for runs in [
            vec![run("", &[])],
            vec![run("a b", &[])],
            vec![run("a/b", &[])],
            vec![run("a.b", &[])],
            vec![run("a", &[]), run("a", &[])],
            vec![run("a", &["../x.txt"])],
            vec![run("a", &[".spiceinit"])],
            vec![run("a", &["log.txt"])],
            vec![run("a", &["x.txt", "x.txt"])],
        ] {
            assert!(
                check_names(&runs).is_err(),
                "{:?}",
                runs.iter().map(|run| &run.name).collect::<Vec<_>>()
            );
        }
    }

    #[test]
    fn zero_workers_refused() {
        assert!(Runner::new(PathBuf::from("build/x"), 0, String::new()).is_err());
        assert!(Runner::new(PathBuf::from("build/x"), 1, String::new()).is_ok());
    }
}
