# kitlock

kitlock sizes and tiles DLL-locked delay-line TDCs for time-of-flight sensor chips from one specification, on
SKY130 and IHP SG13G2. Its first design is tof64: a 32-stage line of differential inverters with
interpolation pairs, locked to a 250 MHz reference, which gives 64 codes of 62.5 ps.

The sky130 line cells (dcell, dummy, interp and series) are drawn so far and pass DRC, LVS and
extraction. Their control range is met at every corner; the loaded stage is 1.6 times the unloaded one
against 1.3, so that row is still open (`doc/cells.rst`). What the specification asks for and is not built
or met yet is listed in `signoff/pending`, one row each with its reason.

## Commands

| Command | Does |
|---|---|
| `make` | draws the leaf layouts into `build/sky130A/` |
| `make check` | draws the layouts if needed and runs `signoff run signoff/tof64_sky130.toml` whole |

Both start from a fresh machine of the project's kind. `make check` fails when sign-off ends in SIGNOFF FAIL
or SIGNOFF ERROR. CI runs `.ci/run`, which installs what is missing, calls `make` and `make check`, and
prints the pending list, the number of cores and the wall time of each step.

## Tools

| Tool | Used for |
|---|---|
| Magic | drawing the leaf cells (`layout/sky130A/*.tcl`), extraction |
| ngspice | the benches in `benches/` |
| netgen, KLayout | LVS and DRC, run by signoff |
| signoff | the project's sign-off command |

signoff is a tool that the project needs and does not carry. It judges DRC, LVS, extraction and every row of
the specification after extraction, over the corners of `signoff/tof64_sky130.limits.toml`. Only a run whose
last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list. The process kits come from `PDK_ROOT`.

## Repository

| Path | Contents |
|---|---|
| `schematics/sky130A/` | leaf schematics; every device size is here |
| `layout/sky130A/` | Magic Tcl scripts that read the sizes from the schematics |
| `benches/` | ngspice decks with their control scripts |
| `signoff/` | configuration, the locked limits and the pending list |
| `doc/` | cell descriptions and the design review |
