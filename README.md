# kitlock

kitlock sizes and tiles DLL-locked delay-line TDCs for time-of-flight sensor chips from one specification, on
SKY130 and IHP SG13G2. Its first design is tof64: a 32-stage line of differential inverters with
interpolation pairs, locked to a 250 MHz reference, which gives 64 codes of 62.5 ps.

kitlock, the project's Rust program, sizes the line on both kits from `specs/tof64.toml` (`kitlock size`,
described in `doc/size.rst`). The sky130 line cells (dcell, dummy, interp and series) and the code cells
under them (shifter and sampler) are drawn so far and pass DRC, LVS and extraction. Their results and the
rows still open are in `doc/cells.rst`. What the specification asks for and is not built
or met yet is listed in `signoff/pending`, one row each with its reason.

## Commands

| Command | Does |
|---|---|
| `make` | draws the leaf layouts into `build/sky130A/`, builds kitlock and runs `kitlock size` on both kits into `build/KIT/sizing.toml` and `sizing.txt` |
| `make check` | draws the layouts if needed, runs `cargo test`, the layout cases and `signoff run signoff/tof64_sky130.toml` whole |

Both start from a fresh machine of the project's kind. `make check` fails when a test fails or sign-off ends
in SIGNOFF FAIL or SIGNOFF ERROR. CI runs `.ci/run`, which installs what is missing, calls `make` and
`make check`, and prints the pending list, the number of cores, the wall time of each step and the wall
time and core-minutes of every bench and corner of the sign-off run (`kitlock runtimes`).

kitlock's own commands:

| Command | Does |
|---|---|
| `kitlock size --kit sky130A\|ihp-sg13g2 --spec specs/tof64.toml [--out DIR] [--jobs N]` | sizes the line, its drivers, resistors, pump, filter and regulator gain, with predictions checked against ngspice |
| `kitlock time --count N --lsb-ps X` or `--period-ns T --stages S [--interpolation I]` | converts a thermometer count into time |
| `kitlock runtimes build/signoff/tof64_sky130` | wall time and core-minutes of every bench and corner, read from sign-off's run folders |

## Tools

| Tool | Used for |
|---|---|
| Rust (cargo) | kitlock, built with `cargo build --release --locked` from the crates in `Cargo.lock` |
| Magic | drawing the leaf cells (`layout/sky130A/*.tcl`), extraction |
| ngspice | the benches in `benches/` and every simulation of `kitlock size` |
| netgen, KLayout | LVS and DRC, run by signoff |
| signoff | the project's sign-off command |

signoff is a tool that the project needs and does not carry. It judges DRC, LVS, extraction and every row of
the specification after extraction, over the corners of `signoff/tof64_sky130.limits.toml`. Only a run whose
last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list. The process kits come from `PDK_ROOT`.

## Repository

| Path | Contents |
|---|---|
| `src/` | kitlock |
| `kits/` | kit facts for kitlock: devices, model libraries under `PDK_ROOT`, corner sections |
| `specs/tof64.toml` | the specification that kitlock reads |
| `schematics/sky130A/` | leaf schematics; every device size is here |
| `layout/sky130A/` | Magic Tcl scripts that read the sizes from the schematics |
| `benches/` | ngspice decks with their control scripts |
| `signoff/` | configuration, the locked limits and the pending list |
| `tests/` | kitlock's integration tests and their cases, and the layout cases |
| `doc/` | cell descriptions, kitlock size and the design review |
