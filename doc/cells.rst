Cells
=====

The line of tof64 is built from leaf cells that abut in rows, so that kitlock can tile it without a router.
Schematics are SPICE subcircuits in ``schematics/KIT/``, written apart from the layouts, and layouts are
drawn by Magic Tcl scripts in ``layout/sky130A/`` into ``build/sky130A/``. Every device size lives in the
schematics. The layout scripts read the sizes from there, and LVS holds the drawing to them.

Line cells on sky130
--------------------

All line cells run from VCTRL and carry only loads that repeat every period.

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
     - Contents
   * - dcell
     - inp inn outp outn tap vctrl vss
     - Differential inverter with NMOS cross-coupling (subcircuit ``stage``), a tap driver from outp to tap
       and an identical dummy driver on outn (subcircuit ``tapdrv``).
   * - dummy
     - inp inn outp outn vctrl vss
     - The same devices and drawing as dcell, with the tap driver output left internal.
   * - interp
     - a mid b vss
     - Two equal res_high_po resistors of about 10 kOhm in series, midpoint on mid.
   * - series
     - a b vss
     - One res_high_po resistor with the same width and orientation as a pair resistor, trimmed so
       that the odd codes cross centred (l = 5.95 um).
   * - splitter
     - clkref outp outn vctrl vss
     - Two inverters on VCTRL that turn CLKREF into a pair, and a stage that brings the pair into step.
       It abuts the first dcell, and outp rises with CLKREF.

The stage sizes and driver sizes are in ``schematics/sky130A/stage.spice``; the resistor lengths are in
``interp.spice`` and ``series.spice``. They predate kitlock size, whose choice for each kit is given in
``doc/size.rst``. The line bench has settled the code load (the shifter's input, with no capacitor) and
the series resistor (5.95 um), and size now predicts both, so the stage can be redrawn to size's choice.

With the kit's model at tt, a pair resistor (l = 9.75 um) is 10.66 kOhm and a resistor of l = 4.39 um
is 5.33 kOhm, from an ngspice operating point of the two devices run on 2026-12-21. The hand calculation from the model's sheet
and head resistance gives 10.65 and 5.31 kOhm. A series resistor of 4.39 um is therefore half a pair
resistor within 0.1 %, so every code node would see the same source resistance. With the shifter's input as
the code load, that left the odd codes about 0.23 LSB late, and the series resistor is lengthened to
5.95 um (about 6.9 kOhm at tt from the same two points) to centre them (see the line bench).

The tap driver is an inverter on VCTRL, so code 2k is the inverted tap k. Its NMOS is drawn longer than the
minimum to keep the falling edge at least twice the tap spacing at ss_cold, where the NMOS is strongest.

Floorplan
~~~~~~~~~

dcell and dummy share one outline with vss along the bottom edge and vctrl along the top edge, both on
metal1. The differential input enters on the left edge and the output leaves on the right edge at the same
two heights, with the crossover drawn inside the cell: the left edge carries inn at the height where the
right edge carries outp. Abutting two cells therefore connects outp to inn and outn to inp of the next
stage, and every positive output rises on a rising CLKREF. The tap leaves on metal2 at the middle of the top
edge.

The resistor row sits above the line in two sub-rows, each cell as wide as a dcell. A series cell sits
over every dcell, and an interp cell sits above the series row, offset by half a dcell, so that it spans
from one tap to the next. Both cells run their resistors horizontally (one row in series, two in interp)
and share a vss rail with a substrate tap where the two sub-rows meet. The tap reaches series ``a`` on a
metal2 line down the middle of the cell, which is also where the interp's ``a`` and ``b`` land on its
bottom edge. Series ``b`` and interp ``mid`` drop to the bottom edge on metal3, 2 um left of the middle of
their cells, where the code route to the shifter below takes them. A resistor with its heads may span at
most 14.11 um in a cell, which keeps rpm.2 to the next cell, so l is at most 9.95 um.

dcell bench
~~~~~~~~~~~

``benches/dcell.sp`` builds a line of 36 cells (two pre-dummies, 32 stages, two post-dummies, the last one a
dummy) with 34 interpolation pairs, series resistors on taps 0 to 32 and a code load on every code node and
end-pair node. The code load is the shifter-like load written before the shifter cell existed (an inverter
on VCTRL of 0.84 and 0.42 um and the two pull-downs of a VDD pair), built from transistors; it is heavier
than the shifter's input, which the line bench settled as the code load, and has not been changed to it yet.
A 12-stage unloaded line of the same stage, each output loaded by one minimum inverter on VDD and 5 fF, runs
in the same transient from supplies of its own.

The stage delay is the mean of a rising and a falling edge from tap 0 to tap 32, divided by 32. The bench
finds VCTRL for 125 ps (lock), 100 ps and 150 ps a stage, one transient for each step. Each search fits a
parabola in VCTRL to the speed (125 ps over the delay) through the last three points and ends when the next
step is under 1 mV or the delay is within 0.3 ps, reporting the last point plus that step. The first
parabola is the one that kitlock size predicts (``build/sky130A/predicted.spice``, chosen by the supply of
the corner), and the 100 ps and 150 ps searches go on from the points of the lock search. Each transient
stops once both edges have left the line. At lock the bench also takes the unloaded delay, the 10 to 90 %
transitions of the driver output of stage 16, and the charge that the one rising and one falling input
edge draw from VCTRL and from VDD, which times 250 MHz gives ``line_current_ma`` and
``line_current_vdd_ma``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - Limit
   * - vctrl_100ps_v
     - dcell_range_fast
     - at most 1.70 V
   * - vctrl_150ps_v
     - dcell_range_slow
     - at least 0.75 V
   * - load_ratio
     - dcell_load_ratio
     - at most 1.3
   * - tap_rise_ps
     - dcell_tap_rise
     - at least 250 ps
   * - tap_fall_ps
     - dcell_tap_fall
     - at least 250 ps
   * - line_current_ma
     - dcell_line_current
     - at most 1.1 mA
   * - vctrl_lock_v
     - dcell_vctrl_lock
     - stretch, printed only
   * - line_current_vdd_ma
     - none
     - printed only
   * - stage_delay_ps, unloaded_delay_ps
     - none
     - printed only

The control range rows keep 150 mV inside the regulated range of 0.6 V to the 1.85 V limiter. The load
ratio compares the extracted cell with drivers, pairs, series resistors and code loads against the
schematic of the unloaded stage. The unloaded stage is simulated without junction areas, as in the
feasibility sweeps of the plan.

dcell and dummy are extracted with wire resistance (``parasitics = "rc"``), the resistor cells with
capacitance only. At ss_cold and VCTRL = 1.45 V, the first drawing ran the loaded line at 119.4 ps a stage
with capacitance only and at 148.5 ps with resistance as well, so a capacitance-only extraction would have
hidden a fifth of the delay. Both figures come from one transient each of the bench line at that point,
run on 2026-12-21 with the stage at p 8, n 4 and cross 6.8.

Results
~~~~~~~

From ``signoff run signoff/tof64_sky130.toml`` on 2026-12-21, on the sizes and drawing of commit f24124d
(stage p 8, n 4, cross 4.5, all 0.15 um long), with dcell and dummy extracted with wire resistance:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - vctrl_lock_v (V)
     - 1.269
     - 1.435
     - 1.095
     -
   * - stage_delay_ps at lock
     - 125.0
     - 125.1
     - 124.9
     -
   * - vctrl_100ps_v (V)
     - 1.385
     - 1.547
     - 1.224
     - at most 1.70
   * - vctrl_150ps_v (V)
     - 1.194
     - 1.365
     - 1.012
     - at least 0.75
   * - unloaded_delay_ps at lock
     - 78.1
     - 76.7
     - 76.5
     -
   * - load_ratio
     - 1.601
     - 1.631
     - 1.634
     - at most 1.3, not met
   * - tap_rise_ps
     - 446
     - 457
     - 412
     - at least 250
   * - tap_fall_ps
     - 531
     - 404
     - 679
     - at least 250

The CI run of 918e224, with the searches that start from kitlock size's prediction, reproduced every
figure of the table within 0.25 mV and 0.33 ps in five transients a corner, and measured the line current:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - line_current_ma
     - 1.468
     - 1.685
     - 1.316
     - at most 1.1, not met
   * - line_current_vdd_ma
     - 0.364
     - 0.180
     - 0.473
     -

The VCTRL charge was also summed device by device, from the channel currents of every PMOS with a
terminal on VCTRL in one transient at each lock voltage, outside CI; the sums came within 3 to 6 % of the
source integrals. At tt the stage pull-ups take 5.07 of 6.12 pC, the tap drivers 0.75 pC and the code
loads' inverters 0.19 pC. kitlock size predicts 0.82, 0.92 and 0.75 mA for its own choice of stage and code
load (p 2, n 1, cross 0.75 um, see :doc:`size`), so the row waits for the stage to be redrawn to that size.

The control range holds with 153 mV to spare at ss_cold and 262 mV at ff_hot. The tap edges are slower
than the rows need, most of all the falling edge at ff_hot (5.4 tap spacings), which raises the shifter's
threshold sensitivity; the driver NMOS length is the lever once the shifter exists.

Load of the stage
~~~~~~~~~~~~~~~~~

The row ``dcell_load_ratio`` is not met; its figures are in the table of results above. Four drawings
were tried with the stage at p 8, n 4 and cross 6.8. Each was measured on 2026-12-21 by one transient of
the bench line on the extracted netlists at ss_cold and VCTRL = 1.45 V, against an unloaded delay of
90.3 ps, unless the row says otherwise; these runs were made while the drawing was reworked, and their
scripts are not in the repository:

.. list-table::
   :header-rows: 1

   * - Drawing
     - Loaded delay
     - Ratio
   * - first drawing, fingers up to 2 um, tracks 0.4 um apart
     - 150.6 ps
     - 1.67
   * - rework with 3.4 to 4 um fingers strapped on local interconnect, output tracks split over metal1
       and metal2
     - 125.0 ps at lock (VCTRL 1.542 V) against 74.6 ps unloaded, from the full bench
     - 1.675
   * - rework with eight 1 um fingers and metal1 drains
     - 188.0 ps
     - 2.08
   * - first drawing with 0.63 um source columns, 0.75 um track pitch and the gate bar contacted at every
       source column (the drawing kept)
     - 144.0 ps
     - 1.60

Removing kinds of parasitics from the extracted netlist of the kept drawing and rerunning a 13-stage copy
of the line at the same point (which gave the same delay as the full line on this drawing) showed
where the delay goes: signal-to-supply capacitance 14.7 ps, outp to outn coupling (1.28 fF) 7.6 ps, VCTRL
resistance 7.6 ps, signal-net resistance 5 ps and VSS resistance 2 ps. With every wiring resistor and
capacitor removed, the line still runs at 103.0 ps, a ratio of 1.14, from the junction areas of the drains
and the driver loads. Lower gate resistance with more, shorter fingers made the line slower, because the
wiring capacitance doubled. The row stays on the pending list with its figure; the next step is a drawing
with the outputs routed apart over the supply columns and shorter signal runs, or a stage whose own gate
load is larger against its drain area.

Code cells on sky130
--------------------

Every code node and every node of the end pairs drives one shifter, and each shifter output clocks one
sampler. The two cells form a column under the line, the shifter on top.

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
     - Contents
   * - shifter
     - in out vctrl vdd vss
     - Level shifter from VCTRL into VDD. The code node drives one inverter on VCTRL, and a second
       inverter gives the complementary drive of the two pull-downs of a latch on VDD. Each latch side has
       a PMOS in series, gated like that side's pull-down, which weakens the contention while the
       pull-down switches. An inverter on VDD buffers the latch, so ``out`` rises when ``in`` rises.
   * - sampler
     - clk d rstn hit vdd vss
     - True single-phase-clock flip-flop on STARTSTOP (``d``), clocked by the shifter output, and a hit
       latch set by the flip-flop, all on VDD. RSTN low clears both.

Whatever hangs on a code (sampler, phase detector, dummy sampler) loads the shifter's buffer and never the
code node. Codes 0 and 64 feed the phase detector from their shifters, so both detector inputs see the same
path. Those two nets also clock the samplers of codes 0 and 64, so the detector's input delays codes 0 and 64
alone and the line fails max_dnl with it. line_dnl holds only with nothing on code0 and code64.

Every code time is taken at a shifter output, so the spread of the shifter delay lands on its code. The
input inverter decides when the shifter switches, and its NMOS alone sets that threshold, because the code
node crosses it on its slow part (about 2.2 mV/ps at 0.94 V at tt). That NMOS is therefore the largest gate
that the code node carries (1.5 by 0.2 um), while its PMOS stays at 0.6 by 0.15 um, because a longer one
cannot lift the first inverter's output at VCTRL 0.75 V at ss_cold. The pull-down driven by the second
inverter is wider than the other (1.0 against 0.42 um), which speeds the rising output and shortens the
part of the delay that the latch adds.

The sampler inverts ``d`` ahead of its first stage, so that with STARTSTOP low the precharged node holds and
only the clock gates switch. Its flip-flop output is high only while the clock is high after a sampled 1; the
hit latch holds the result. RSTN low holds the precharged node high and cuts its evaluation path, so the
flip-flop is cleared together with the latch and no hit comes back when RSTN rises with STARTSTOP low.
Released while STARTSTOP and the clock are high, the flip-flop evaluates at once and sets its hit. The ``d``
inverter's PMOS is drawn long, so that a falling STARTSTOP reaches the first stage as late as a rising one,
and a window of set latches is as long as the STARTSTOP window for 100 ps edges at ``d``. With slower edges
the two windows differ, so the count depends on how STARTSTOP is driven.

Floorplan
~~~~~~~~~

Both cells are 7.675 um wide, half the drawn dcell, so the columns of two codes fit under one dcell and the
69 columns of a line of 36 cells take 34.5 dcell widths. The shifter is 8.07 um high and the sampler
5.84 um, so the 69 columns take about 7,370 um2 against the 7,000 um2 that the area budget gives to the
shifters and samplers. Rails run the whole width on metal1: VSS along the shifter's top edge, where it abuts the line's
VSS rail, VCTRL inside the shifter, VDD along the shifter's bottom edge and the sampler's top edge, and VSS
along the sampler's bottom edge. ``in`` is a metal2 pin on the shifter's top edge, and ``out`` a metal2 pin
on its bottom edge at x = 3.84 um, where the sampler's ``clk`` sits on its top edge, so stacking the two
cells connects them. ``rstn`` is a metal1 track across the sampler, joined by abutment; ``d`` and ``hit``
are metal2 pins on the sampler's bottom edge. Both cells are extracted with capacitance only.

shifter bench
~~~~~~~~~~~~~

``benches/shifter.sp`` drives the shifter from a short piece of the extracted line: five dcells and a
dummy, three interpolation pairs and two series resistors, with a shifter on every code node. A secant
search sets VCTRL for 125 ps a stage. The measured shifter sits on a midpoint (odd) code with supplies of
its own and clocks a sampler, as does the shifter on the next even code. The swing is taken on one more
shifter driven from 0 to VCTRL with 500 ps edges at VCTRL of 0.75, 1.0, 1.25, 1.5 and 1.7 V, each level held
1 us, because at ss_cold and 0.75 V the VCTRL-side devices are below threshold and the shifter takes up to
about 0.3 us to switch. The change of delay with the input PMOS at plus and minus 20 % width is taken on schematic
copies of the shifter, compared with each other only, because sign-off replaces the cell by its
extraction. A mismatch sample runs only the lock search and prints ``delay_rise_ps``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - Limit
   * - swing_margin_pct: margin of ``out`` beyond 10 and 90 % of VDD, worst over VCTRL
     - shifter_swing
     - at least 0
   * - current_ua: mean VDD and VCTRL current of one shifter, its buffer and sampler clock at lock
     - shifter_current_ua
     - at most 4 uA
   * - delay_rise_ps over 40 samples at tt
     - shifter_sigma
     - sigma at most 2.5 ps
   * - delay_rise_ps, delay_fall_ps: from the code node at VCTRL / 2 to ``out`` at VDD / 2, and the same
       for the even code
     - none
     - printed only
   * - delay_per_10mv_ps, delay_pmos_plus20_ps, delay_pmos_minus20_ps
     - none
     - printed only

sampler bench
~~~~~~~~~~~~~

``benches/sampler.sp`` clocks the extracted sampler at 250 MHz from a source with 100 ps edges. The
aperture is the time of the rising STARTSTOP edge against the rising clock at which the latch just sets,
found by bisection to 0.1 ps from a bracket of -400 to 200 ps, one clock edge a trial; positive means that
STARTSTOP may rise after the clock. The same search on the falling edge gives ``aperture_fall_ps``, and
their difference is how much shorter the window of set latches is than STARTSTOP. The current is the mean
supply current over four periods with STARTSTOP low, plus the charge that the clock input takes once a
period, which the shifter's buffer supplies. That charge is therefore counted in both cells' current rows. For the RSTN case a STARTSTOP window sets the latch over three
clock edges and falls; a 0.5 ns RSTN pulse then ends at one of four times before the next clock edge, and
each latch still set at the end of the run counts as a hit that came back. A mismatch sample runs only the
rising aperture.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - Limit
   * - current_ua, at tt
     - sampler_current_ua
     - at most 3 uA
   * - aperture_ps over 40 samples at tt
     - sampler_aperture_sigma
     - sigma at most 4 ps
   * - hits_after_rstn
     - sampler_rstn_clear
     - at most 0
   * - clk_to_q_ps, aperture_fall_ps, window_loss_ps, clk_load_ff, supply_ua
     - none
     - printed only

Results of the code cells
~~~~~~~~~~~~~~~~~~~~~~~~~

From the CI run of 918e224 (``signoff run signoff/tof64_sky130.toml``, 2026-12-22), on the extracted cells:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - shifter delay_rise_ps / delay_fall_ps
     - 377 / 782
     - 402 / 1014
     - 379 / 639
     -
   * - the same on the even code
     - 388 / 812
     - 412 / 1039
     - 392 / 664
     -
   * - shifter delay_per_10mv_ps
     - -8.5
     - -7.7
     - -9.5
     -
   * - shifter delay_pmos_plus20_ps / minus20_ps
     - +0.51 / -0.55
     - +0.71 / -0.81
     - +0.91 / -0.95
     -
   * - shifter current_ua (VDD + VCTRL)
     - 9.38 (5.25 + 4.14)
     - 9.13 (4.62 + 4.51)
     - 11.05 (7.17 + 3.87)
     - at most 4, not met
   * - shifter swing_margin_pct
     - 9.95
     - 9.74
     - 9.92
     - at least 0
   * - shifter delay_rise_ps, sigma of 40 samples
     - 8.18
     -
     -
     - at most 2.5, not met
   * - sampler aperture_ps / aperture_fall_ps
     - -105.3 / -99.8
     - -191.3 / -192.9
     - -60.9 / -58.7
     -
   * - sampler clk_to_q_ps
     - 315
     - 512
     - 222
     -
   * - sampler current_ua
     - 1.23
     - 1.07
     - 1.46
     - at most 3 at tt
   * - sampler clk_load_ff
     - 2.74
     - 2.66
     - 2.83
     -
   * - sampler aperture_ps, sigma of 40 samples
     - 2.84
     -
     -
     - at most 4
   * - sampler hits_after_rstn
     - 0
     - 0
     - 0
     - at most 0

Two rows of the shifter are not met and are on the pending list with their figures. The delay spread
(``shifter_sigma``) was 42 ps in the first drawing (CI run of 3b7654e), which had a minimum input inverter
and 0.5 um long series PMOS in the latch. The second design pass made three attempts, each drawn, extracted and run in the
bench at the three corners and over 20 mismatch samples at tt, outside CI on 2026-12-22:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Sizes that differ (W/L in um)
     - Rise / fall at tt
     - Sigma, 20 samples
     - Current tt / ss_cold / ff_hot
     - Swing
   * - 1
     - input 0.84/0.3 both, second inverter PMOS 1.0, pull-downs 1.0, series PMOS 0.42/0.3, buffer PMOS 0.6
     - 472 / 1307 ps
     - 11.8 ps
     - 9.85 / 9.53 / 11.98 uA
     - fails at ss_cold and 0.75 V, because the long input PMOS cannot lift the inverter output
   * - 2, kept
     - as in the schematic
     - 377 / 782 ps
     - 7.6 ps
     - 9.38 / 9.13 / 11.05 uA
     - met
   * - 3
     - as 2 with the second inverter PMOS 1.2 and its pull-down 0.84
     - 390 / 758 ps
     - 9.3 ps
     - 9.06 / 8.79 / 10.74 uA
     - met

The spread of the kept drawing splits into the input and the latch. Each device's delay sensitivity to its
threshold, taken on the extracted cell and multiplied by the threshold spread of the kit's mismatch model,
gives 4.9 ps for the input NMOS (10.8 mV at 1.5 by 0.2 um, times 0.455 ps/mV on the code edge) and about
4.5 ps for the latch (second inverter PMOS 2.4 ps, wide pull-down 3.0 ps, buffer PMOS 2.3 ps), 6.6 ps
together against 8.2 ps over 40 samples in the bench. 2.5 ps would need an input NMOS of about 1.2 um2, four
times the gate that the code node is allowed to carry, and about nine times the gate area in the three latch
devices, with the current that comes with it. Per code, 8.2 ps is 0.13 LSB, about twice the 4 ps that the
plan gives to the per-code errors together.

The current (``shifter_current_ua``) is 9.1 to 11.1 uA against 4 uA. It is mostly switching charge: at
ff_hot about 2.6 uA is the buffer driving its own drain and the sampler clock, and every femtofarad on the
latch output costs about 0.5 uA. The first drawing drew 8.5 to 10.6 uA and was 1.7 times slower.

The even-odd alternation of the line with this shifter on every code node, in place of the dcell bench's
code load, was run once outside CI on 2026-12-22, on the cells of 918e224: one transient of the extracted 36-cell line with a sampler
behind every shifter, at the dcell bench's lock voltage of each corner, codes 4 to 59, with half a pair
resistor as the series resistor. Positive means that the odd codes are late.

.. list-table::
   :header-rows: 1

   * - Code load
     - tt
     - ss_cold
     - ff_hot
   * - shifter as drawn, at the shifter outputs
     - +0.157 LSB
     - +0.135 LSB
     - +0.180 LSB
   * - shifter as drawn, at the code nodes
     - +0.097 LSB
     - +0.080 LSB
     - +0.160 LSB
   * - first drawing of the shifter (3b7654e), at the shifter outputs
     - +0.178 LSB
     - +0.168 LSB
     - +0.196 LSB

A second reading of the same crossings, the mean delay of each odd code behind the midpoint of its two even
neighbours, gives 9.9, 8.5 and 11.3 ps (0.157, 0.135 and 0.180 LSB) for the shifter as drawn, equal to the
table. The alternation
at the shifter outputs moves by only 0.045 LSB over the corners, against 0.26 LSB with the dcell bench's code
load in the review (finding 20), so a series resistor trimmed on it can hold at every corner. The code load
and the series resistor are settled by the line bench.

Master line on sky130
---------------------

``kitlock tile --stages 32 --interp 2 --dummies 2 -o build/sky130A`` writes the master line as a netlist
(``line.spice``), a layout (``line.gds``) and a LEF (``line.lef``). The netlist is written instance by
instance from the leaf schematics. The layout places the leaf GDS of the same folder by abutment and joins
them with straight tracks, with no router. The kit facts it uses (layers, rules for the tracks and vias, and
where the via stacks sit in each leaf) are in the ``[tile]`` section of ``kits/sky130A.toml``. The netlist
and LEF are committed in ``views/sky130A/`` and held equal to the rebuilt ones by sign-off.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Function
   * - clkref
     - metal1, left edge
     - reference into the splitter
   * - startstop
     - metal2, bottom edge
     - root of the STARTSTOP tree into every sampler's ``d``; drive from a sky130_fd_sc_hd__buf_16 or
       stronger; the window of set latches depends on its edges
   * - rstn
     - metal1, left edge
     - clears every sampler when held low for at least 2 ns from a driver as strong as
       sky130_fd_sc_hd__buf_8
   * - code0, code64
     - metal3, over the shifters of codes 0 and 64
     - shifter outputs of codes 0 and 64, which also clock their samplers; any load here moves those two
       codes
   * - hit0 to hit63
     - metal2, bottom edge
     - sampler hits, one under each code's column
   * - vctrl
     - metal5
     - line supply, a strap over the line and the shifters
   * - vdd, vss
     - metal4
     - code-cell supply and ground, straps along the rows

Rows from the bottom:

- The STARTSTOP tree, a binary tree of metal3 bars and metal2 drops whose branches to the 64 samplers have
  equal length (250.300 to 250.305 um, from the run of ``kitlock tile`` on 2026-12-22). The dummy samplers
  hold ``d`` at VSS instead.
- 71 samplers and 71 shifters in columns, one for each code node (nodes 2 to 66 of the line, codes 0 to 64)
  and for each node of the end pairs (nodes 0, 1 and 67 to 70). Codes 0 to 63 have a sampler with a hit
  output; code 64 and the end pairs have dummy samplers.
- The line: the splitter, two pre-dummies, 32 stages and two post-dummies, all drawn as dcell, so that
  every tap carries the same driver.
- The resistor row: a series resistor on each of the 36 taps and 35 interpolation pairs, from the first
  pre-dummy to tap 0, between the taps of the 32 stages, from tap 32 to the first post-dummy and from the
  first to the second post-dummy. The first post-dummy's tap is therefore loaded from both sides.

Each code node runs down on metal3 from its series or interp cell to the input of its shifter, so the
columns follow the code routes and sit at 7.675 um pitch. VCTRL is fed from the metal5 strap by a via
stack on the VCTRL rail of every dcell (36 feed points) and of every shifter. VSS has a metal4 strap on the
line's bottom rail and one on the samplers' bottom rail, joined by spines at both ends, which also take the
resistor row's rail. VDD has a metal4 strap on the shifters' bottom rail with a stack in every column.

Where two leaves meet across a row edge, shapes of one layer that come closer than its spacing are joined
over their common width: the substrate tap strips of the shifters and dcells with their li1, and the
implants of the samplers' and shifters' n-tap strips. The shifter carries a substrate tap in the NMOS band
between its two n-wells. Abutted shifters close their wells into strips across the line, which the
latch-up reach of the rail taps does not cross (LU.2), so that tap is needed in the line but not in the
single cell.

``kitlock tile`` refuses a line it cannot build, with nothing written: fewer than 2 stages, interp other
than 1 or 2, fewer than 1 dummy, a missing or unreadable leaf GDS or schematic, a leaf whose ports differ
from what the tiler needs, and an output path that is a file or a folder that does not exist.

Extraction
~~~~~~~~~~

The line is signed off on its own extraction (``layout/sky130A/line_extract.tcl``, run by ``make line``).
Magic flattens the line, keeping only the top cell's labels, since like-named leaf labels would join
nets, and extracts it with coupling capacitance. ``extresist`` then adds wire resistance on the nets that
span the line: VCTRL with its feed points, VSS, STARTSTOP, RSTN, CLKREF, and the output of every shifter
(code0, code64 and the inner nets s<N>), so that every code sees the same resistance behind its shifter.
Every other net has capacitance only. Codes 0 and 64 end on metal3 pins over their shifters, because a
route to the edge of the line loaded those two shifters alone (it moved code 0 by 79 ps and code 64 by
265 ps in the first run of the line bench). Magic's networks keep a point at every contact, which gives 80,572 resistors, most
of them in the tap strips of the VSS and VCTRL rails. Inner points of a network are removed where the
star of their resistors turns into a mesh of no more resistors (exact at DC), and the capacitance of a
removed point moves to its neighbour of least resistance. The same script with no resistive nets writes
the capacitance-only netlist ``line.c.spice``.

One 10 ns transient of the extracted line at tt (VCTRL 1.2 V, CLKREF at 250 MHz, one thread, run by hand
on 2026-12-22 on the netlists of the table below) took 910 s with resistance and 303 s with capacitance
only. Code 64 followed code 0 by 4.809 ns with resistance and by 4.425 ns without, so the wire resistance
of the rails slows the line by 9 % at the same VCTRL. The same run on the netlist before the reduction
(80,572 resistors) took 955 s and gave code 0 and code 64 crossings within 0.01 ps of the reduced one.

Results of the master line
~~~~~~~~~~~~~~~~~~~~~~~~~~

From ``make line`` and ``signoff run signoff/tof64_sky130.toml`` on 2026-12-22, on the working tree that
became the commit closing the tiling issue (7f3a6ed, resistance on seven nets and codes 0 and 64 routed
to the edges; the pins over the shifters and the resistance on every shifter output came with the line
bench and give 3,818 fF and 72,890 resistors):

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - size
     - 573.65 x 30.76 um, 17,645 um2 inside the outline (signoff figure line.area_um2: 17,703 um2)
   * - leaf instances, via stacks
     - 250, 322
   * - extracted devices
     - 3,337
   * - wiring capacitance (line.wiring_fF)
     - 3,709 fF with resistance on the seven nets, 3,178 fF in the capacitance-only netlist
   * - resistors after the reduction
     - 72,374
   * - drc, lvs, pex
     - zero errors, in 15, 18 and 19 s for the eight cells against 3, 1 and 1 s for the seven leaves
   * - tiler, extraction
     - under 0.1 s for ``kitlock tile``; 30 s for the extraction with resistance and 8 s without

The area against the plan's table, from the leaf outlines:

.. list-table::
   :header-rows: 1

   * - Part
     - Plan
     - Drawn
   * - stages and dummies with their drivers (36 dcells and the splitter)
     - 5,000 um2
     - 3,849 um2
   * - interpolation pairs and series resistors (35 and 36)
     - 1,500 um2 (34 and 33)
     - 1,944 um2
   * - code level shifters and samplers (71 each)
     - 7,000 um2 (69 each)
     - 7,580 um2
   * - STARTSTOP tree, hit outputs and margins
     - part of the routing row
     - 4,272 um2

The resistor row is over its 1,500 um2 (finding 17). The resistors are already turned horizontal, so the
row is 3.57 um high across the 553 um of the line. Its height is set by three resistor rows with the rpm
enclosure and spacing between them and the substrate tap. The resistor bodies take about 300 um2 of it.
Folding a pair and a series resistor into one row does not fit, because 9.75 and 4.39 um with their heads
are longer than a dcell. The end pairs of finding 26 add one pair and three series resistors to the plan's
count. The drawn stage cells are smaller than the plan's row, which leaves the three rows at 13,373 um2
against 13,500 um2.

Line bench
~~~~~~~~~~

``benches/line.sp`` runs the extracted line (``line.pex.spice``) without mismatch. CLKREF starts high,
and its falling edge sends one rising edge down the line, so that every code crosses once. A secant
search on VCTRL, starting from the lock voltage that kitlock size predicts for the corner and from the
slope of its 100 ps and 150 ps points, looks for a line delay D (code 64 less code 0) of one period, one
transient a step. It ends when D is within 5 ps of 4 ns (about 0.6 mV) or the next step is under 0.2 mV,
because the figures are rescaled to D = T anyway. Each of these transients ends 10 % after code 64 is due
on the search's own slope, plus 0.3 ns. The bench then runs once more at lock with CLKREF running, for the
VCTRL drop, and once 100 mV above lock.

The runs at lock and 100 mV above write the 65 code crossings to a file, and ``kitlock figures`` turns
each into figures in the bench's post step (``benches/line_figures.sh``), with the code times rescaled so
that D equals one period. Code widths, DNL and INL follow the definitions of the plan, with W_63 taken
across the period boundary. Both bias points print under the same names, so every row holds at both.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - line_dnl
     - max_dnl_lsb
     - at most 0.5 LSB
   * - line_even_odd
     - even_odd_lsb
     - at most 0.1 LSB
   * - line_vctrl_drop
     - vctrl_drop_mv, the largest mean of VCTRL at the port less VCTRL at a cell's tap driver over one
       period
     - at most 1 mV

Code load and series resistor
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every code node and end-pair node carries one shifter, so the load is matched by construction, and the first
inverter of the shifter is all that the node sees. The odd codes cross late when the series resistor is half
a pair, because the shifter's input is not linear and kicks back into the tap drivers (the design review,
findings 15 and 20). With the dcell bench's load that error moved by a quarter of an LSB over the corners.
With the shifter as drawn it moves by 0.018 LSB at half a pair and by under 0.05 LSB at 6.5 um (the table
below), so the shifter's input is kept as the code load and the rest is trimmed with the series resistor. No
linear capacitor is added. The 10 fF capacitor of finding 25 on every node would cost 0.217 mA from VCTRL
(see below), about a fifth of the line's current row, to remove an error that the trim already holds to 0.03
LSB.

The series resistor is trimmed on the alternation of the line itself. One transient each of the
capacitance-only extraction (``line.c.spice``) at the three corners, at the lock voltages of the bench's
first run (1.265, 1.438 and 1.081 V), with the series resistors of the netlist set to three lengths,
gave these signed alternations (half the mean DNL of the even codes less that of the odd codes; positive
means that the odd codes are late). The runs were made outside CI on 2026-12-22.

.. list-table::
   :header-rows: 1

   * - Series resistor
     - tt
     - ss_cold
     - ff_hot
   * - 4.39 um (half a pair)
     - +0.229 LSB
     - +0.220 LSB
     - +0.238 LSB
   * - 6.5 um
     - -0.084 LSB
     - -0.106 LSB
     - -0.058 LSB
   * - 7.7 um
     - -0.264 LSB
     - -0.293 LSB
     - -0.229 LSB

The alternation falls linearly, by 0.14 to 0.15 LSB a micrometre, and crosses zero at 5.94 (tt), 5.82
(ss_cold) and 6.09 um (ff_hot). 5.95 um balances ss_cold against ff_hot at about 0.02 LSB on this netlist.
The bench's figures below are the check of that choice on the extraction with resistance, at both bias
points.

Three more runs of the extracted line, outside CI on 2026-12-22 with the bench of commit 941d059, check the
trim against what it cannot follow. The passives were swapped against the transistors (ss at -40 C and
1.62 V with low resistors and capacitors, ff at 125 C and 1.98 V with high ones, from a study configuration
that adds those two corners), and the input PMOS of every shifter was set to 1.2 and 0.8 times its width
at tt, in the netlist and in a copy of the shifter schematic alike. The signed alternation is half the mean
DNL of the even codes less that of the odd codes, read from the bench's crossing files (positive means
that the odd codes are late; its magnitude is even_odd_lsb).

.. list-table::
   :header-rows: 1

   * - Run, bias point
     - vctrl_lock_v
     - max_dnl_lsb
     - signed alternation
     - w0_lsb
     - w63_lsb
     - ms_inl_lsb2
   * - tt, lock
     - 1.2652
     - 0.116
     - +0.007
     - 0.884
     - 1.021
     - 0.020
   * - tt, lock + 100 mV
     -
     - 0.131
     - -0.016
     - 0.869
     - 1.075
     - 0.017
   * - ss, low passives, lock
     - 1.4375
     - 0.203
     - -0.001
     - 0.797
     - 1.061
     - 0.061
   * - ss, low passives, lock + 100 mV
     -
     - 0.228
     - -0.016
     - 0.772
     - 1.105
     - 0.057
   * - ff, high passives, lock
     - 1.0820
     - 0.060
     - +0.011
     - 0.940
     - 1.008
     - 0.005
   * - ff, high passives, lock + 100 mV
     -
     - 0.072
     - -0.014
     - 0.928
     - 1.054
     - 0.006
   * - tt, shifter input PMOS x 1.2, lock
     - 1.2652
     - 0.117
     - +0.002
     - 0.883
     - 1.022
     - 0.019
   * - tt, shifter input PMOS x 1.2, lock + 100 mV
     -
     - 0.138
     - -0.021
     - 0.862
     - 1.081
     - 0.018
   * - tt, shifter input PMOS x 0.8, lock
     - 1.2651
     - 0.111
     - +0.012
     - 0.889
     - 1.016
     - 0.020
   * - tt, shifter input PMOS x 0.8, lock + 100 mV
     -
     - 0.113
     - -0.008
     - 0.887
     - 1.056
     - 0.016

The alternation stays within 0.021 LSB in every run, so the trim holds at the crossings of the passives.
The shifter PMOS at +-20 % moves max DNL by +0.001 and +0.007 LSB (x 1.2) and by -0.005 and -0.018 LSB
(x 0.8) at the two bias points, and the alternation by under 0.006 LSB, because the tap edges are far
slower than the tap spacing (finding 8). The largest DNL of every run is that of code 0. With the low
passives at ss it reaches 0.23 LSB, and the mean square INL of 0.06 LSB2 comes mostly from code 0 standing
apart from the rest (the mean INL of codes 1 to 63 is -0.22 LSB). No row runs that crossing. It is two
thirds of the 0.09 LSB2 of the sigma(INL) row before any mismatch, so the mc bench must watch the start of
the line.

The supply current of the choice was taken from the capacitance-only line at tt and 1.2652 V, CLKREF
running at 250 MHz, as the mean over the last 3 of 5 periods (tran 20p, one thread, outside CI on
2026-12-22). The line as drawn took 1.9028 mA from VCTRL and 0.3803 mA from VDD. With the series resistors
at 4.39 um it took 0.5 uA less, so the trim costs no current. With finding 25's capacitor
(cap_mim_m3_1, 2.2 by 2.2 um) on all 71 nodes it took 0.2167 mA more from VCTRL and 0.6 uA less from VDD.
By hand, C V f with the model's 11.05 fF for that capacitor (measured by a ramp in the same deck) gives
3.49 uA a node and 0.248 mA for 71 nodes. The simulation gives 87 % of that, partly because the loaded
nodes no longer settle within half a period (their summed swing fell from 89.8 to 84.9 V, which accounts
for 0.234 mA).

With the 5.95 um series resistor, the CI run of 479393b on a clean clone gave (five transients and 10.3 to
11.4 core-minutes a corner, against six transients and 15.4 to 16.7 core-minutes in the CI run of c340c5a):

.. list-table::
   :header-rows: 1

   * - Corner, bias point
     - max_dnl_lsb
     - even_odd_lsb
     - w0_lsb
     - w63_lsb
     - ms_inl_lsb2
   * - tt, lock
     - 0.116
     - 0.007
     - 0.884
     - 1.022
     - 0.020
   * - tt, lock + 100 mV
     - 0.131
     - 0.016
     - 0.869
     - 1.073
     - 0.017
   * - ss_cold, lock
     - 0.178
     - 0.013
     - 0.822
     - 1.092
     - 0.034
   * - ss_cold, lock + 100 mV
     - 0.145
     - 0.030
     - 0.855
     - 1.101
     - 0.027
   * - ff_hot, lock
     - 0.079
     - 0.027
     - 0.921
     - 0.981
     - 0.014
   * - ff_hot, lock + 100 mV
     - 0.086
     - 0.005
     - 0.914
     - 1.016
     - 0.011

The CI run of c340c5a, whose search took four transients and ended within 0.5 ps of 4 ns, gave the same
figures within 0.005 LSB and lock voltages within 0.2 mV.

The lock voltages were 1.2653 (tt), 1.4385 (ss_cold) and 1.0809 V (ff_hot). 100 mV above lock the line
ran at D = 3.26 (tt), 3.24 (ss_cold) and 3.31 ns (ff_hot) before the rescaling. The
largest DNL is that of code 0 at every point. The first run of the bench, with half a pair resistor and with
resistance on the outputs of codes 0 and 64 alone, gave max_dnl_lsb of 0.26 to 0.81 and even_odd_lsb of
0.185 to 0.236 over the three corners and both points. Resistance on those two outputs alone left codes 0
and 64 about 30 ps late against a capacitance-only run, so every shifter output now has its wire
resistance in the extraction.

The same run gave a largest drop of 3.17 (tt), 3.67 (ss_cold) and 2.73 mV (ff_hot), against 1 mV, as
the CI run of c340c5a did, so line_vctrl_drop is on the pending list. A DC solve of the extracted rails
(outside CI on 2026-12-22, 1.5 mA spread over the source and bulk terminals of the line row) shows that
the extraction puts both ports at the lower left corner of their straps, not at the labels in the middle,
so the bench feeds the line from its left end. Most of the VSS drop is in its 3 um metal4 strap (3.3 of 4.3 mV at the far end),
and most of the VCTRL drop is in the leaf's own source contacts and the single-cut via stacks (1.8 of
2.0 mV). A run of the drop part alone at tt (outside CI on
2026-12-22) gave 2.25 to 3.19 mV over the 36 cells, so the drop is much the same at every cell. The point is the
tap driver's source terminal, so the figure holds the drop across that driver's own contacts, which is
about the same at every cell; a probe on the VCTRL rail beside each stage would separate the two.

The extraction names the VCTRL point at each cell's tap driver ``vctrl_t<N>`` (``EXTRACT_PROBES``), so the
bench can reach it. The drop is taken from the port, whose label sits at the middle of the metal5 strap, so it is
an upper bound of the drop from the nearest feed point.

Line faults
~~~~~~~~~~~

Three planted faults test the line bench (``tests/faults``). Each patch changes the netlist and the layout
alike, through a variant leaf or the tiler, so that the faulty line still passes LVS. Sign-off applies each
patch to a copy of the project, rebuilds every leaf, kitlock, the tiling and the extraction
(``make -B build/sky130A/line.pex.spice``, because file times in the copy need not show what a patch
changed) and runs line_dnl at every corner.

.. list-table::
   :header-rows: 1

   * - Fault
     - What the patch does
     - max_dnl_lsb, lock / +100 mV
   * - no_end_dummies
     - the line without its dummies and end pairs; the cell ahead of stage 1 stays, because its output is
       tap 0, so the line is the splitter, 33 cells and 32 pairs
     - 0.952 / 0.938 (tt), 0.955 / 0.941 (ss_cold), 0.916 / 0.891 (ff_hot)
   * - double_interp_r
     - the resistor from tap 16 to code 33 doubled, drawn as two resistors of 9.75 um in series in a variant
       interp cell with a third resistor row
     - 1.183 / 1.166 (tt), 1.171 / 1.229 (ss_cold), 1.168 / 1.144 (ff_hot)
   * - half_cross_nmos
     - the cross-coupled NMOS pair of stage 16 at 2.25 um instead of 4.5 um, in a variant dcell with the
       same fingers
     - 0.106 / 0.119 (tt), 0.162 / 0.241 (ss_cold), 0.078 / 0.091 (ff_hot)

The figures are those of the fault runs in the CI run of 479393b on a clean clone. The first two faults
fail line_dnl at every corner by more than 0.39 LSB. In runs of the faults at tt outside CI on 2026-12-22,
with the bench of 941d059, no_end_dummies failed at codes 62 and 63 (-0.95 and -0.71 LSB), because tap 32
then has a pair on one side only, and double_interp_r at code 32 (+1.18 LSB), because code 33 and tap 17
cross late. half_cross_nmos does not fail. In the same run at tt and lock, the tap-to-tap delays around
stage 16 read 122.5, 116.4, 116.9 and 123.1 ps against 125.4 ps elsewhere (crossings before the
rescaling), so the fault takes about 23 ps out of eight codes, under 0.15 LSB a code, while the clean line
leaves 0.32 LSB of margin. It is on the pending list with the DNL it reached. The stage is not made
weaker to catch it.

Cells not built yet
-------------------

The rules below are part of each cell's description; the rows that will hold them are on the pending list.

fld
  False-lock detector, watchdog and marker; it also drives LOCK. The loop is in lock when the UP and DOWN
  pulse widths differ by less than a stated width for 16 consecutive reference cycles, and LOCK falls when
  that is lost. Every lock run compares LOCK with D (row ``tof64_lock_flag``, at most 0 runs in which LOCK
  is high before the first 16 settled cycles or falls after them).

tof64
  The dnl bench lets STARTSTOP go low between its windows. Its figure ``ms_inl_total_lsb2`` adds the mean
  square INL of the locked tof64 transient to the mc result (row ``tof64_inl_total``, at most 0.09 LSB2),
  and ``startstop_skew_ps`` is the spread of each STARTSTOP edge over the 64 sampler inputs of the
  extracted tof64 (row ``tof64_startstop_skew``, at most 5 ps at tt).
