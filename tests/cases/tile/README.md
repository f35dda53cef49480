# Tile refusal cases

Each file replaces one leaf GDS or schematic in a scratch copy of the project, and `kitlock tile` must refuse the run and leave the output folder as it was. The GDS cases were written record by record for these tests and are not cut from a drawn leaf.

| File | Replaces | Fault |
|------|----------|-------|
| garbled.gds | dcell.gds | a line of text, not a GDSII stream |
| empty.gds | dcell.gds | no bytes |
| cut_short.gds | dcell.gds | a library header and its units, then nothing |
| no_cell.gds | dcell.gds | a complete library whose only cell is named other |
| dcell_no_outline.gds | dcell.gds | cell dcell with a metal1 rectangle and no outline on 235/4 |
| shifter_wrong_ports.spice | shifter.spice | the subcircuit lacks the vctrl port |
| sampler_cut_short.spice | sampler.spice | the subcircuit has no .ends |
| series_garbled.spice | series.spice | a port is named b) |
