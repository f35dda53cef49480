use std::fs;
use std::os::unix::fs::PermissionsExt;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};
use std::sync::OnceLock;

use kitlock::kit::{Kit, Passives, Process, Role};
use kitlock::ngspice::{Run, Runner};

fn project() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn scratch(name: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(name);
    if folder.exists() {
        fs::remove_dir_all(&folder).unwrap();
    }
    fs::create_dir_all(&folder).unwrap();
    folder
}

/// A scratch copy of the kit files and specifications.
fn project_copy(name: &str) -> PathBuf {
    let folder = scratch(name);
    for sub in ["kits", "specs"] {
        fs::create_dir_all(folder.join(sub)).unwrap();
        for entry in fs::read_dir(project().join(sub)).unwrap() {
            let path = entry.unwrap().path();
            fs::copy(&path, folder.join(sub).join(path.file_name().unwrap())).unwrap();
        }
    }
    folder
}

fn kitlock(folder: &Path, args: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_kitlock"))
        .args(args)
        .current_dir(folder)
        .output()
        .unwrap()
}

fn stderr(output: &Output) -> String {
    String::from_utf8_lossy(&output.stderr).into_owned()
}

fn stdout(output: &Output) -> String {
    String::from_utf8_lossy(&output.stdout).into_owned()
}

fn require_pdk_root() {
    assert!(
        std::env::var_os("PDK_ROOT").is_some_and(|root| !root.is_empty()),
        "PDK_ROOT must point at the process kits for this test"
    );
}

/// Files in a folder tree, relative to it.
fn files_under(folder: &Path) -> Vec<PathBuf> {
    let mut found = Vec::new();
    let mut pending = vec![folder.to_path_buf()];
    while let Some(current) = pending.pop() {
        for entry in fs::read_dir(&current).unwrap() {
            let path = entry.unwrap().path();
            if path.is_dir() {
                pending.push(path);
            } else {
                found.push(path.strip_prefix(folder).unwrap().to_path_buf());
            }
        }
    }
    found.sort();
    found
}

#[test]
fn nokit_is_refused_and_nothing_written() {
    require_pdk_root();
    let folder = project_copy("nokit");
    let before = files_under(&folder);
    let output = kitlock(
        &folder,
        &[
            "size",
            "--kit",
            "nokit",
            "--spec",
            "specs/tof64.toml",
            "--out",
            "out",
        ],
    );
    assert_eq!(output.status.code(), Some(1));
    assert_eq!(
        stderr(&output),
        "kitlock: kit nokit is not on this machine; kits here: ihp-sg13g2, sky130A\n"
    );
    assert!(!folder.join("out").exists());
    assert_eq!(files_under(&folder), before);

    let output = kitlock(
        &folder,
        &["size", "--kit", "nokit", "--spec", "specs/tof64.toml"],
    );
    assert_eq!(output.status.code(), Some(1));
    assert!(!folder.join("build").exists());
}

#[test]
fn missing_pdk_root_is_refused() {
    let folder = project_copy("no_pdk_root");
    let output = Command::new(env!("CARGO_BIN_EXE_kitlock"))
        .args(["size", "--kit", "sky130A", "--spec", "specs/tof64.toml"])
        .current_dir(&folder)
        .env_remove("PDK_ROOT")
        .output()
        .unwrap();
    assert_eq!(output.status.code(), Some(1));
    assert!(
        stderr(&output).starts_with("kitlock: PDK_ROOT is not set"),
        "{}",
        stderr(&output)
    );
    assert!(!folder.join("build").exists());
}

#[test]
fn garbled_spec_is_refused() {
    require_pdk_root();
    let folder = project_copy("garbled_spec");
    fs::copy(
        project().join("tests/cases/spec/garbled.toml"),
        folder.join("specs/garbled.toml"),
    )
    .unwrap();
    let before = files_under(&folder);
    let output = kitlock(
        &folder,
        &[
            "size",
            "--kit",
            "sky130A",
            "--spec",
            "specs/garbled.toml",
            "--out",
            "out",
        ],
    );
    assert_eq!(output.status.code(), Some(1));
    let message = stderr(&output);
    assert!(
        message.starts_with("kitlock: specs/garbled.toml: not a TOML file: "),
        "{message}"
    );
    assert!(message.contains("(line 3, column "), "{message}");
    assert_eq!(files_under(&folder), before);
}

#[test]
fn spec_with_missing_key_is_refused() {
    require_pdk_root();
    let folder = project_copy("missing_stages");
    fs::copy(
        project().join("tests/cases/spec/missing_stages.toml"),
        folder.join("specs/missing_stages.toml"),
    )
    .unwrap();
    let before = files_under(&folder);
    let output = kitlock(
        &folder,
        &[
            "size",
            "--kit",
            "ihp-sg13g2",
            "--spec",
            "specs/missing_stages.toml",
        ],
    );
    assert_eq!(output.status.code(), Some(1));
    assert_eq!(
        stderr(&output),
        "kitlock: specs/missing_stages.toml: missing key line.stages\n"
    );
    assert_eq!(files_under(&folder), before);
}

#[test]
fn spec_values_past_their_limits_are_refused() {
    require_pdk_root();
    let folder = project_copy("spec_values");
    let base = fs::read_to_string(project().join("tests/cases/spec/good.toml")).unwrap();
    let before = files_under(&folder);
    for (from, to, text) in [
        (
            "stages = 32",
            "stages = 1",
            "line.stages must be at least 2",
        ),
        (
            "interpolation = 2",
            "interpolation = 3",
            "line.interpolation must be 1 or 2",
        ),
        (
            "tau_min_ns = 30.0",
            "tau_min_ns = 80.0",
            "loop.tau_min_ns (80) must be below",
        ),
        (
            "samples = 40",
            "samples = 1",
            "mismatch.samples must be at least 2",
        ),
    ] {
        let case = folder.join("specs/case.toml");
        fs::write(&case, base.replacen(from, to, 1)).unwrap();
        let output = kitlock(
            &folder,
            &["size", "--kit", "sky130A", "--spec", "specs/case.toml"],
        );
        fs::remove_file(&case).unwrap();
        assert_eq!(output.status.code(), Some(1), "{to}");
        let message = stderr(&output);
        assert!(
            message.starts_with(&format!("kitlock: specs/case.toml: {text}")),
            "{to}: {message}"
        );
        assert_eq!(files_under(&folder), before, "{to}");
    }
}

#[test]
fn usage_errors_exit_two() {
    let folder = scratch("usage");
    for args in [
        vec!["size", "--spec", "specs/tof64.toml"],
        vec![
            "size",
            "--kit",
            "sky130A",
            "--spec",
            "specs/tof64.toml",
            "--jobs",
            "0",
        ],
        vec!["time", "--count", "3"],
        vec![
            "time",
            "--count",
            "3",
            "--lsb-ps",
            "62.5",
            "--period-ns",
            "4",
            "--stages",
            "32",
        ],
        vec!["time", "--count", "3", "--period-ns", "4"],
        vec!["time", "--count", "x", "--lsb-ps", "62.5"],
        vec!["nosuchcommand"],
    ] {
        let output = kitlock(&folder, &args);
        assert_eq!(output.status.code(), Some(2), "{args:?}");
    }
}

#[test]
fn time_reproduces_both_theses() {
    let folder = scratch("time");
    let output = kitlock(&folder, &["time", "--count", "257", "--lsb-ps", "97.03"]);
    assert!(output.status.success(), "{}", stderr(&output));
    assert_eq!(stdout(&output), "24936.710 ps (24.936710 ns)\n");

    let output = kitlock(
        &folder,
        &[
            "time",
            "--count",
            "1",
            "--period-ns",
            "25",
            "--stages",
            "650",
        ],
    );
    assert!(output.status.success(), "{}", stderr(&output));
    assert_eq!(stdout(&output), "38.462 ps (0.038462 ns)\n");

    let output = kitlock(
        &folder,
        &[
            "time",
            "--count",
            "64",
            "--period-ns",
            "4",
            "--stages",
            "32",
            "--interpolation",
            "2",
        ],
    );
    assert_eq!(stdout(&output), "4000.000 ps (4.000000 ns)\n");
}

#[test]
fn time_refusals() {
    let folder = scratch("time_refusals");
    for (args, text) in [
        (
            vec![
                "time",
                "--count",
                "65",
                "--period-ns",
                "4",
                "--stages",
                "32",
                "--interpolation",
                "2",
            ],
            "more than the 64",
        ),
        (
            vec![
                "time",
                "--count",
                "33",
                "--period-ns",
                "4",
                "--stages",
                "32",
            ],
            "more than the 32",
        ),
        (
            vec!["time", "--count", "1", "--period-ns", "4", "--stages", "0"],
            "at least one element",
        ),
        (
            vec!["time", "--count", "1", "--lsb-ps=-62.5"],
            "finite time",
        ),
        (
            vec!["time", "--count", "1", "--lsb-ps", "inf"],
            "finite time",
        ),
        (
            vec!["time", "--count", "1", "--period-ns=-4", "--stages", "32"],
            "finite time",
        ),
    ] {
        let output = kitlock(&folder, &args);
        assert_eq!(output.status.code(), Some(1), "{args:?}");
        assert!(stderr(&output).starts_with("kitlock: "), "{args:?}");
        assert!(
            stderr(&output).contains(text),
            "{args:?}: {}",
            stderr(&output)
        );
    }
}

// runner with fake ngspice scripts

/// Every fake program, copied once: a script written while another test thread forks can't be
/// started until that fork execs ("Text file busy"), so no test writes one of its own.
fn fakes() -> &'static Path {
    static FOLDER: OnceLock<PathBuf> = OnceLock::new();
    FOLDER.get_or_init(|| {
        let folder = scratch("fake_programs");
        for entry in fs::read_dir(project().join("tests/cases/ngspice")).unwrap() {
            let source = entry.unwrap().path();
            let path = folder.join(source.file_name().unwrap());
            fs::copy(&source, &path).unwrap();
            fs::set_permissions(&path, fs::Permissions::from_mode(0o755)).unwrap();
        }
        // a failing ngspice under its own name, for a whole size run
        let failing = folder.join("failing");
        fs::create_dir_all(&failing).unwrap();
        fs::copy(folder.join("exit_one.sh"), failing.join("ngspice")).unwrap();
        fs::set_permissions(failing.join("ngspice"), fs::Permissions::from_mode(0o755)).unwrap();
        folder
    })
}

fn fake(_folder: &Path, script: &str) -> PathBuf {
    fakes().join(script)
}

fn runner(folder: &Path, workers: usize, script: &str) -> Runner {
    Runner::new(
        folder.join("runs"),
        workers,
        "set num_threads=1\n".to_string(),
    )
    .unwrap()
    .with_program(fake(folder, script))
}

fn run(name: &str, deck: &str, outputs: &[&str]) -> Run {
    Run {
        name: name.to_string(),
        deck: deck.to_string(),
        outputs: outputs.iter().map(|output| output.to_string()).collect(),
    }
}

fn failure(folder: &Path, script: &str, outputs: &[&str]) -> String {
    let runs = vec![run("bench_1", "* deck\n", outputs)];
    let err = runner(folder, 1, script).run_all(runs).unwrap_err();
    let message = format!("{err:#}");
    assert!(message.starts_with("run bench_1: "), "{message}");
    let log = folder.join("runs/bench_1/log.txt");
    assert!(
        message.contains(&format!("(log {})", log.display())),
        "{message}"
    );
    message
}

#[test]
fn fake_ngspice_good_output() {
    let folder = scratch("fake_good");
    let deck = "* divider\n* figure v(out) = 7.500000e-01\n* figure i(v1) = -2.50000e-04\n* table tran.txt\n";
    let outcomes = runner(&folder, 1, "good.sh")
        .run_all(vec![run("divider", deck, &["tran.txt"])])
        .unwrap();
    assert_eq!(outcomes.len(), 1);
    let outcome = &outcomes[0];
    assert_eq!(outcome.name, "divider");
    assert_eq!(outcome.values.len(), 2);
    assert_eq!(outcome.values["v(out)"], 0.75);
    assert_eq!(outcome.values["i(v1)"], -2.5e-4);
    let table = &outcome.tables["tran.txt"];
    assert_eq!(table.columns, vec!["time", "v(out)"]);
    assert_eq!(table.rows, vec![vec![0.0, 0.0], vec![1e-9, 0.9]]);
    assert_eq!(outcome.folder, folder.join("runs/divider"));
    assert_eq!(
        fs::read_to_string(outcome.folder.join("deck.sp")).unwrap(),
        deck
    );
    assert_eq!(
        fs::read_to_string(outcome.folder.join(".spiceinit")).unwrap(),
        "set num_threads=1\n"
    );
    assert!(fs::read_to_string(outcome.folder.join("log.txt"))
        .unwrap()
        .contains("kitlock-end"));
}

#[test]
fn run_folder_is_emptied_first() {
    let folder = scratch("fake_emptied");
    let stale = folder.join("runs/bench_1/stale.txt");
    fs::create_dir_all(stale.parent().unwrap()).unwrap();
    fs::write(&stale, "old").unwrap();
    runner(&folder, 1, "good.sh")
        .run_all(vec![run("bench_1", "* deck\n", &[])])
        .unwrap();
    assert!(!stale.exists());
}

#[test]
fn fake_ngspice_exit_one_fails() {
    let folder = scratch("fake_exit");
    let message = failure(&folder, "exit_one.sh", &[]);
    assert!(
        message.contains("ngspice exited with status 1"),
        "{message}"
    );
}

#[test]
fn fake_ngspice_killed_fails() {
    let folder = scratch("fake_killed");
    let message = failure(&folder, "killed.sh", &[]);
    assert!(message.contains("killed by signal 9"), "{message}");
}

#[test]
fn fake_ngspice_unparsed_line_fails() {
    let folder = scratch("fake_unparsed");
    let message = failure(&folder, "unparsed.sh", &[]);
    assert!(
        message.contains("unparsed line between the markers: 'Index   v(out)'"),
        "{message}"
    );
}

#[test]
fn fake_ngspice_missing_marker_fails() {
    let folder = scratch("fake_no_end");
    let message = failure(&folder, "no_end.sh", &[]);
    assert!(message.contains("no kitlock-end line"), "{message}");
}

#[test]
fn fake_ngspice_error_line_fails() {
    let folder = scratch("fake_error");
    let message = failure(&folder, "error_line.sh", &[]);
    assert!(
        message.contains("ngspice reported 'Error: unknown subckt"),
        "{message}"
    );
}

#[test]
fn fake_ngspice_short_row_fails() {
    let folder = scratch("fake_short_row");
    let message = failure(&folder, "short_row.sh", &["tran.txt"]);
    assert!(
        message.contains("output tran.txt: line 3 has 1 numbers for 2 columns"),
        "{message}"
    );
}

#[test]
fn missing_output_file_fails() {
    let folder = scratch("fake_missing_output");
    let message = failure(&folder, "good.sh", &["tran.txt"]);
    assert!(
        message.contains("output tran.txt: cannot read"),
        "{message}"
    );
}

#[test]
fn endless_log_is_stopped_by_count() {
    let folder = scratch("fake_endless");
    let message = failure(&folder, "endless.sh", &[]);
    assert!(message.contains("the log passed 200000 lines"), "{message}");
}

#[test]
fn missing_program_fails() {
    let folder = scratch("fake_missing_program");
    let runner = Runner::new(folder.join("runs"), 1, String::new())
        .unwrap()
        .with_program(folder.join("no-ngspice"));
    let message = format!(
        "{:#}",
        runner.run_all(vec![run("a", "* deck\n", &[])]).unwrap_err()
    );
    assert!(message.contains("cannot start"), "{message}");
}

#[test]
fn two_workers_keep_the_input_order() {
    let folder = scratch("fake_order");
    let runs = vec![
        run("slow", "* slow\n* pause 0.5\n* figure which = 1\n", &[]),
        run("fast", "* fast\n* figure which = 2\n", &[]),
        run("third", "* third\n* pause 0.2\n* figure which = 3\n", &[]),
    ];
    let outcomes = runner(&folder, 2, "good.sh").run_all(runs).unwrap();
    let names: Vec<&str> = outcomes
        .iter()
        .map(|outcome| outcome.name.as_str())
        .collect();
    assert_eq!(names, ["slow", "fast", "third"]);
    let values: Vec<f64> = outcomes
        .iter()
        .map(|outcome| outcome.values["which"])
        .collect();
    assert_eq!(values, [1.0, 2.0, 3.0]);
}

#[test]
fn one_failed_run_fails_the_batch() {
    let folder = scratch("fake_batch");
    let runs = vec![
        run("good", "* good\n* figure x = 1\n", &[]),
        run("bad", "* bad\n* figure x = 1\n* figure x = 2\n", &[]),
    ];
    let message = format!(
        "{:#}",
        runner(&folder, 2, "good.sh").run_all(runs).unwrap_err()
    );
    assert!(message.starts_with("run bad: x printed twice"), "{message}");
}

// real ngspice

fn require_ngspice() {
    let found = Command::new("ngspice").arg("--version").output();
    assert!(
        found.is_ok_and(|output| output.status.success()),
        "ngspice is not on PATH, and this test needs it"
    );
}

#[test]
fn real_ngspice_divider() {
    require_ngspice();
    let folder = scratch("real_divider");
    let deck = "\
* divider
v1 in 0 1.0
r1 in out 1k
r2 out 0 3k
.control
op
echo kitlock-begin
print v(out)
print i(v1)
echo kitlock-end
dc v1 0 1 0.5
set wr_singlescale
set wr_vecnames
wrdata dc.txt v(out)
.endc
.end
";
    let runner = Runner::new(folder.join("runs"), 1, "set num_threads=1\n".to_string()).unwrap();
    let outcomes = runner
        .run_all(vec![run("divider", deck, &["dc.txt"])])
        .unwrap();
    let values = &outcomes[0].values;
    assert!((values["v(out)"] - 0.75).abs() < 1e-9, "{values:?}");
    assert!((values["i(v1)"] + 2.5e-4).abs() < 1e-12, "{values:?}");
    let table = &outcomes[0].tables["dc.txt"];
    assert_eq!(table.columns, vec!["v-sweep", "v(out)"]);
    assert_eq!(table.column("v(out)").unwrap(), vec![0.0, 0.375, 0.75]);
}

#[test]
fn real_ngspice_failed_measure() {
    require_ngspice();
    let folder = scratch("real_measure");
    let deck = "\
* divider
v1 in 0 1.0
r1 in out 1k
r2 out 0 3k
.control
dc v1 0 1 0.5
meas dc late find v(out) at=5
echo kitlock-begin
echo kitlock-end
.endc
.end
";
    let runner = Runner::new(folder.join("runs"), 1, "set num_threads=1\n".to_string()).unwrap();
    let message = format!(
        "{:#}",
        runner.run_all(vec![run("measure", deck, &[])]).unwrap_err()
    );
    assert!(message.contains("ngspice reported"), "{message}");
}

fn kit_deck(kit: &Kit) -> String {
    let mut deck = String::from("* nmos on kit models\n");
    for line in kit.circuit_lines(Process::Tt, Passives::Typical).unwrap() {
        deck.push_str(&line);
        deck.push('\n');
    }
    let vdd = kit.vdd_v;
    deck.push_str(&format!("vd d 0 {vdd}\nvg g 0 {vdd}\n"));
    deck.push_str(&kit.mos(
        "n1",
        "d",
        "g",
        "0",
        "0",
        Role::Nmos,
        1.0,
        kit.devices.nmos.l_min_um,
    ));
    deck.push('\n');
    deck.push_str(&kit.resistor("r1", "d", "mid", "0", 10.0));
    deck.push('\n');
    deck.push_str(&kit.mim("c1", "mid", "0", 10.0, 10.0));
    deck.push_str("\n.control\nop\necho kitlock-begin\nlet id = -i(vd)\nprint id\necho kitlock-end\n.endc\n.end\n");
    deck
}

#[test]
fn real_ngspice_with_both_kits() {
    require_ngspice();
    require_pdk_root();
    let folder = scratch("real_kits");
    for name in ["sky130A", "ihp-sg13g2"] {
        let kit = Kit::load(&project(), name).unwrap();
        let runner = Runner::new(folder.join(name), 1, kit.spiceinit()).unwrap();
        let outcomes = runner
            .run_all(vec![run("nmos", &kit_deck(&kit), &[])])
            .unwrap();
        let current = outcomes[0].values["id"];
        assert!(current > 1e-5 && current < 1e-2, "{name}: {current}");
    }
}

#[test]
fn failed_sweep_writes_no_sizing() {
    require_pdk_root();
    let folder = project_copy("failed_sweep");
    let path = format!(
        "{}:{}",
        fakes().join("failing").display(),
        std::env::var("PATH").unwrap_or_default()
    );
    let output = Command::new(env!("CARGO_BIN_EXE_kitlock"))
        .args([
            "size",
            "--kit",
            "sky130A",
            "--spec",
            "specs/tof64.toml",
            "--jobs",
            "2",
        ])
        .current_dir(&folder)
        .env("PATH", path)
        .output()
        .unwrap();
    assert_eq!(output.status.code(), Some(1), "{}", stderr(&output));
    assert!(
        stderr(&output).contains("gm/ID sweep"),
        "{}",
        stderr(&output)
    );
    assert!(stderr(&output).contains("exit"), "{}", stderr(&output));
    assert!(!folder.join("build/sky130A/sizing.toml").exists());
    assert!(!folder.join("build/sky130A/sizing.txt").exists());
}

#[test]
fn size_output_that_is_a_file_is_refused() {
    require_pdk_root();
    let folder = project_copy("output_file");
    fs::write(folder.join("taken"), "").unwrap();
    let output = kitlock(
        &folder,
        &[
            "size",
            "--kit",
            "sky130A",
            "--spec",
            "specs/tof64.toml",
            "--out",
            "taken",
        ],
    );
    assert_eq!(output.status.code(), Some(1));
    assert!(stderr(&output).contains("is a file"), "{}", stderr(&output));
    assert_eq!(fs::read_to_string(folder.join("taken")).unwrap(), "");
}

#[test]
fn kit_code_load_past_its_limits_is_refused() {
    require_pdk_root();
    let folder = project_copy("kit_code_load");
    let kit = folder.join("kits/ihp-sg13g2.toml");
    let base = fs::read_to_string(&kit).unwrap();
    let second = base.find("[code_load.second]").unwrap();
    for (text, refusal) in [
        (
            base.replacen("ln_um = 0.175", "ln_um = 0.265", 1),
            "code_load.input.ln_um must lie between 0.13 and 0.26 um",
        ),
        (base[..second].to_string(), "missing key code_load.second"),
    ] {
        fs::write(&kit, text).unwrap();
        let before = files_under(&folder);
        let output = kitlock(
            &folder,
            &["size", "--kit", "ihp-sg13g2", "--spec", "specs/tof64.toml"],
        );
        assert_eq!(output.status.code(), Some(1), "{refusal}");
        let message = stderr(&output);
        assert!(message.starts_with("kitlock: "), "{message}");
        assert!(message.contains(refusal), "{message}");
        assert!(!folder.join("build").exists());
        assert_eq!(files_under(&folder), before);
    }
}

// kitlock tile

const TILE: [&str; 9] = [
    "tile",
    "--stages",
    "32",
    "--interp",
    "2",
    "--dummies",
    "2",
    "-o",
    "build/sky130A",
];

fn require_leaf_gds() {
    for (leaf, _) in kitlock::netlist::LEAF_PORTS {
        let path = project().join(format!("build/sky130A/{leaf}.gds"));
        assert!(
            path.is_file(),
            "{} is missing; draw the leaf cells with make layout before this test",
            path.display()
        );
    }
}

/// A scratch copy of the kits with the leaf schematics and the drawn leaf GDS.
fn tile_copy(name: &str) -> PathBuf {
    require_pdk_root();
    require_leaf_gds();
    let folder = project_copy(name);
    for sub in ["schematics/sky130A", "build/sky130A"] {
        fs::create_dir_all(folder.join(sub)).unwrap();
    }
    for (leaf, _) in kitlock::netlist::LEAF_PORTS {
        for file in [
            format!("schematics/sky130A/{leaf}.spice"),
            format!("build/sky130A/{leaf}.gds"),
        ] {
            fs::copy(project().join(&file), folder.join(&file)).unwrap();
        }
    }
    folder
}

fn tile_case(folder: &Path, case: &str, target: &str) {
    fs::copy(
        project().join("tests/cases/tile").join(case),
        folder.join(target),
    )
    .unwrap();
}

const LINE_FILES: [&str; 3] = ["line.spice", "line.gds", "line.lef"];

/// line files anywhere in the copy, the temporaries of an interrupted write included
fn line_files(folder: &Path) -> Vec<PathBuf> {
    files_under(folder)
        .into_iter()
        .filter(|path| {
            path.file_name()
                .and_then(|name| name.to_str())
                .is_some_and(|name| name.starts_with("line.") || name.starts_with(".line."))
        })
        .collect()
}

fn contents(folder: &Path) -> Vec<(PathBuf, Vec<u8>)> {
    files_under(folder)
        .into_iter()
        .map(|path| {
            let bytes = fs::read(folder.join(&path)).unwrap();
            (path, bytes)
        })
        .collect()
}

/// the line files of one good run, made once
fn good_line() -> &'static [(&'static str, Vec<u8>)] {
    static FILES: OnceLock<Vec<(&'static str, Vec<u8>)>> = OnceLock::new();
    FILES.get_or_init(|| {
        let folder = tile_copy("tile_good_line");
        let output = kitlock(&folder, &TILE);
        assert!(output.status.success(), "{}", stderr(&output));
        LINE_FILES
            .iter()
            .map(|name| {
                (
                    *name,
                    fs::read(folder.join("build/sky130A").join(name)).unwrap(),
                )
            })
            .collect()
    })
}

/// one refused run: exit 1 and every file of the folder as it was; gives the message
fn refused_unchanged(folder: &Path, args: &[&str]) -> String {
    let before = contents(folder);
    let output = kitlock(folder, args);
    assert_eq!(
        output.status.code(),
        Some(1),
        "{args:?}: {}",
        stderr(&output)
    );
    assert_eq!(contents(folder), before, "{args:?}");
    stderr(&output)
}

/// Runs a tile that must be refused, first into an output folder without line files and then,
/// where the folder exists, over the files of a good run. Neither run may change a file.
fn tile_refused(folder: &Path, args: &[&str]) -> String {
    assert!(line_files(folder).is_empty(), "{args:?}");
    let message = refused_unchanged(folder, args);
    assert!(line_files(folder).is_empty(), "{args:?}");

    let position = args.iter().position(|arg| *arg == "-o").unwrap();
    let out = folder.join(args[position + 1]);
    if out.is_dir() {
        for (name, bytes) in good_line() {
            fs::write(out.join(name), bytes).unwrap();
        }
        assert_eq!(refused_unchanged(folder, args), message, "{args:?}");
        for name in LINE_FILES {
            fs::remove_file(out.join(name)).unwrap();
        }
    }
    message
}

fn tile_args<'a>(stages: &'a str, interp: &'a str, dummies: &'a str, out: &'a str) -> Vec<&'a str> {
    vec![
        "tile",
        "--stages",
        stages,
        "--interp",
        interp,
        "--dummies",
        dummies,
        "-o",
        out,
    ]
}

#[test]
fn tile_writes_the_line_and_repeats_it_exactly() {
    let folder = tile_copy("tile_good");
    let out = folder.join("build/sky130A");
    let output = kitlock(&folder, &TILE);
    assert!(output.status.success(), "{}", stderr(&output));
    for name in LINE_FILES {
        assert!(
            stdout(&output).contains(&format!("wrote build/sky130A/{name}\n")),
            "{}",
            stdout(&output)
        );
    }
    let first: Vec<Vec<u8>> = LINE_FILES
        .iter()
        .map(|name| fs::read(out.join(name)).unwrap())
        .collect();
    let spice = String::from_utf8(first[0].clone()).unwrap();
    assert_eq!(
        spice.lines().next(),
        Some("* line: generated by `kitlock tile --stages 32 --interp 2 --dummies 2 -o build/sky130A`; do not edit")
    );
    assert!(spice.contains("\n.subckt line clkref startstop rstn code0 code64 hit0 "));
    let library = gds21::GdsLibrary::load(out.join("line.gds")).unwrap();
    assert!(library
        .structs
        .iter()
        .any(|structure| structure.name == "line"));
    let lef = String::from_utf8(first[2].clone()).unwrap();
    assert!(lef.contains("MACRO line"), "{lef}");

    // GDS dates hold whole seconds, so a date from the clock would show after this pause
    std::thread::sleep(std::time::Duration::from_millis(1100));
    let output = kitlock(&folder, &TILE);
    assert!(output.status.success(), "{}", stderr(&output));
    for (name, bytes) in LINE_FILES.iter().zip(&first) {
        assert!(
            fs::read(out.join(name)).unwrap() == *bytes,
            "{name} differs"
        );
    }
    assert_eq!(line_files(&folder).len(), 3);
}

#[test]
fn tile_shape_past_its_limits_is_refused() {
    let folder = tile_copy("tile_shape");
    for (stages, interp, dummies, message) in [
        ("1", "2", "2", "--stages 1: a line needs at least 2 stages"),
        ("0", "1", "1", "--stages 0: a line needs at least 2 stages"),
        (
            "32",
            "0",
            "2",
            "--interp 0: a tap is split into 1 or 2 codes, nothing else is drawn",
        ),
        (
            "32",
            "3",
            "2",
            "--interp 3: a tap is split into 1 or 2 codes, nothing else is drawn",
        ),
        (
            "32",
            "2",
            "0",
            "--dummies 0: each end of the line needs at least 1 dummy",
        ),
        (
            "257",
            "2",
            "2",
            "--stages 257: the tiler draws at most 256 stages",
        ),
        (
            "32",
            "2",
            "9",
            "--dummies 9: the tiler draws at most 8 dummies at each end",
        ),
    ] {
        let args = tile_args(stages, interp, dummies, "build/sky130A");
        assert_eq!(
            tile_refused(&folder, &args),
            format!("kitlock: {message}\n")
        );
    }

    // the least line of each kind is built, and the largest
    for (stages, interp, dummies) in [("2", "1", "1"), ("2", "2", "1"), ("256", "2", "8")] {
        let output = kitlock(
            &folder,
            &tile_args(stages, interp, dummies, "build/sky130A"),
        );
        assert!(
            output.status.success(),
            "--stages {stages} --interp {interp}: {}",
            stderr(&output)
        );
        assert_eq!(line_files(&folder).len(), 3);
    }
}

#[test]
fn tile_nokit_is_refused() {
    let folder = tile_copy("tile_nokit");
    let message = "kitlock: kit nokit is not on this machine; kits here: ihp-sg13g2, sky130A\n";
    let mut args = TILE.to_vec();
    args.extend(["--kit", "nokit"]);
    assert_eq!(tile_refused(&folder, &args), message);

    // the kit named by the output folder
    fs::create_dir_all(folder.join("build/nokit")).unwrap();
    for entry in fs::read_dir(folder.join("build/sky130A")).unwrap() {
        let path = entry.unwrap().path();
        fs::copy(
            &path,
            folder.join("build/nokit").join(path.file_name().unwrap()),
        )
        .unwrap();
    }
    let args = tile_args("32", "2", "2", "build/nokit");
    assert_eq!(tile_refused(&folder, &args), message);
}

#[test]
fn tile_output_that_is_a_file_is_refused() {
    let folder = tile_copy("tile_output_file");
    fs::write(folder.join("taken"), "earlier\n").unwrap();
    let mut args = tile_args("32", "2", "2", "taken");
    args.extend(["--kit", "sky130A"]);
    assert_eq!(
        tile_refused(&folder, &args),
        "kitlock: -o taken: is a file, not a folder\n"
    );
    assert_eq!(
        fs::read_to_string(folder.join("taken")).unwrap(),
        "earlier\n"
    );
}

#[test]
fn tile_missing_output_folder_is_refused() {
    let folder = tile_copy("tile_no_output");
    let mut args = tile_args("32", "2", "2", "build/other");
    args.extend(["--kit", "sky130A"]);
    assert_eq!(
        tile_refused(&folder, &args),
        "kitlock: -o build/other: no such folder; draw the leaf cells into it first\n"
    );
    assert!(!folder.join("build/other").exists());
}

#[test]
fn tile_missing_leaf_gds_is_refused() {
    let folder = tile_copy("tile_missing_gds");
    let path = folder.join("build/sky130A/sampler.gds");
    fs::remove_file(&path).unwrap();
    let path = folder
        .canonicalize()
        .unwrap()
        .join("build/sky130A/sampler.gds");
    assert_eq!(
        tile_refused(&folder, &TILE),
        format!(
            "kitlock: leaf sampler: {} is missing; draw the leaf cells first\n",
            path.display()
        )
    );
}

#[test]
fn tile_garbled_leaf_gds_is_refused() {
    let folder = tile_copy("tile_garbled_gds");
    let path = folder
        .canonicalize()
        .unwrap()
        .join("build/sky130A/dcell.gds");
    for (case, fault) in [
        (
            "garbled.gds",
            "is not a GDS file: record type 105 is not one of GDSII",
        ),
        ("empty.gds", "is empty"),
        ("cut_short.gds", "is not a GDS file: it is cut short"),
        ("no_cell.gds", "has no cell dcell"),
        (
            "dcell_no_outline.gds",
            "needs exactly one outline on layer 235/4, found 0",
        ),
    ] {
        tile_case(&folder, case, "build/sky130A/dcell.gds");
        assert_eq!(
            tile_refused(&folder, &TILE),
            format!("kitlock: leaf dcell: {} {fault}\n", path.display()),
            "{case}"
        );
    }
}

#[test]
fn tile_missing_schematic_is_refused() {
    let folder = tile_copy("tile_missing_schematic");
    fs::remove_file(folder.join("schematics/sky130A/interp.spice")).unwrap();
    let path = folder
        .canonicalize()
        .unwrap()
        .join("schematics/sky130A/interp.spice");
    let message = tile_refused(&folder, &TILE);
    assert!(
        message.starts_with(&format!(
            "kitlock: leaf interp: cannot read its schematic {}: ",
            path.display()
        )),
        "{message}"
    );
}

#[test]
fn tile_schematic_with_other_ports_is_refused() {
    let folder = tile_copy("tile_wrong_ports");
    tile_case(
        &folder,
        "shifter_wrong_ports.spice",
        "schematics/sky130A/shifter.spice",
    );
    assert_eq!(
        tile_refused(&folder, &TILE),
        "kitlock: leaf shifter: its schematic has ports in out vdd vss, the line wires in out vctrl vdd vss\n"
    );
}

#[test]
fn tile_garbled_schematic_is_refused() {
    let folder = tile_copy("tile_garbled_schematic");
    let schematics = folder.canonicalize().unwrap().join("schematics/sky130A");
    tile_case(
        &folder,
        "sampler_cut_short.spice",
        "schematics/sky130A/sampler.spice",
    );
    assert_eq!(
        tile_refused(&folder, &TILE),
        format!(
            "kitlock: {}: 1 .subckt and 0 .ends cards; the file is cut short or garbled\n",
            schematics.join("sampler.spice").display()
        )
    );

    fs::copy(
        project().join("schematics/sky130A/sampler.spice"),
        folder.join("schematics/sky130A/sampler.spice"),
    )
    .unwrap();
    tile_case(
        &folder,
        "series_garbled.spice",
        "schematics/sky130A/series.spice",
    );
    assert_eq!(
        tile_refused(&folder, &TILE),
        format!(
            "kitlock: {}: subcircuit series has a port named b)\n",
            schematics.join("series.spice").display()
        )
    );
}

fn figures_case(name: &str) -> String {
    project()
        .join("tests/cases/figures")
        .join(name)
        .display()
        .to_string()
}

#[test]
fn figures_of_a_good_line() {
    let folder = scratch("figures_good");
    let output = kitlock(&folder, &["figures", &figures_case("good.txt")]);
    assert_eq!(output.status.code(), Some(0), "{}", stderr(&output));
    assert_eq!(stderr(&output), "");
    assert_eq!(
        stdout(&output),
        "d_ns = 4.016000\n\
         d_error_ps = 16.000000\n\
         max_dnl_lsb = 0.320000\n\
         even_odd_lsb = 0.003750\n\
         w0_lsb = 1.000000\n\
         w63_lsb = 1.000000\n\
         ms_inl_lsb2 = 0.002225\n\
         max_inl_lsb = 0.320000\n"
    );
}

#[test]
fn figures_of_a_fast_line_with_and_without_rescaling() {
    let folder = scratch("figures_fast");
    let case = figures_case("fast_line.txt");

    let output = kitlock(&folder, &["figures", &case]);
    assert_eq!(output.status.code(), Some(0), "{}", stderr(&output));
    assert_eq!(
        stdout(&output),
        "d_ns = 3.600000\n\
         d_error_ps = -400.000000\n\
         max_dnl_lsb = 6.300000\n\
         even_odd_lsb = 0.100000\n\
         w0_lsb = 0.900000\n\
         w63_lsb = 7.300000\n\
         ms_inl_lsb2 = 13.975000\n\
         max_inl_lsb = 6.400000\n"
    );

    let output = kitlock(&folder, &["figures", &case, "--rescale"]);
    assert_eq!(output.status.code(), Some(0), "{}", stderr(&output));
    assert_eq!(
        stdout(&output),
        "d_ns = 3.600000\n\
         d_error_ps = -400.000000\n\
         max_dnl_lsb = 0.000000\n\
         even_odd_lsb = 0.000000\n\
         w0_lsb = 1.000000\n\
         w63_lsb = 1.000000\n\
         ms_inl_lsb2 = 0.000000\n\
         max_inl_lsb = 0.000000\n"
    );
}

#[test]
fn figures_of_a_bad_file_are_refused() {
    let folder = scratch("figures_refused");
    let missing = folder.join("crossings.txt").display().to_string();
    for (case, message) in [
        (missing.clone(), format!("{missing}: cannot read")),
        (
            figures_case("no_code_64.txt"),
            "code 64 has no record".to_string(),
        ),
        (
            figures_case("no_tap_32.txt"),
            "tap 32 has no record".to_string(),
        ),
        (
            figures_case("garbled_number.txt"),
            "line 20: 1.006250e-O8 is not a number".to_string(),
        ),
        (
            figures_case("unknown_record.txt"),
            "line 72: unknown record cross".to_string(),
        ),
        (
            figures_case("repeated_code.txt"),
            "line 24: code 21 was already given on line 23".to_string(),
        ),
    ] {
        for args in [vec!["figures", &case], vec!["figures", &case, "--rescale"]] {
            let output = kitlock(&folder, &args);
            assert_eq!(output.status.code(), Some(1), "{case}: {}", stderr(&output));
            assert_eq!(stdout(&output), "", "{case}");
            assert!(
                stderr(&output).starts_with(&format!("kitlock: {case}: "))
                    && stderr(&output).contains(&message),
                "{case}: {}",
                stderr(&output)
            );
        }
    }
    assert!(files_under(&folder).is_empty());
}
