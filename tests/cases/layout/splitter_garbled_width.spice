* splitter: clkref into the complementary pair for the first line cell
.include stage.spice

* every device sits on vctrl and vss, and clkref reaches gates only, because a
* pmos with its body on vctrl would forward-bias its junction at 1.8 v. Outn
* rises one inverter after outp falls, so xnb is drawn wide to shorten that wait,
* and the stage's cross-coupled nmos pull the pair into step.

.subckt splitter clkref outp outn vctrl vss

* single-ended inverters
xpa a clkref vctrl vctrl sky130_fd_pr__pfet_01v8 w=2 l=0.15
xna a clkref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xpb b a vctrl vctrl sky130_fd_pr__pfet_01v8 w=6u l=0.15
xnb b a vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15

* line stage, outp rises with clkref
xs a b outp outn vctrl vss stage
.ends
