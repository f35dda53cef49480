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
     - One res_high_po resistor of half a pair resistor, with the same width and orientation.

The stage sizes and driver sizes are in ``schematics/sky130A/stage.spice``; the resistor lengths are in
``interp.spice`` and ``series.spice``. They predate kitlock size, whose choice for each kit is given in
``doc/size.rst``. The cells are redrawn to it once the line bench has settled the code load and the series
resistor.

With the kit's model at tt, a pair resistor (l = 9.75 um) is 10.66 kOhm and a series resistor (l = 4.39 um)
is 5.33 kOhm, from an ngspice operating point of the two devices run on 2026-12-21. The hand calculation from the model's sheet
and head resistance gives 10.65 and 5.31 kOhm. The series resistor is therefore half a pair resistor
within 0.1 %, so every code node sees the same source resistance.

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

The resistor row sits above the line, tiled as series, interp, series and so on, with the width of one
series and one interp equal to the dcell width. Each series cell sits over one tap, and its metal1 bar along
the bottom edge joins the two interp cells on either side, so the pairs run from tap to tap. Both resistor
cells run their resistors vertically and carry a vss rail with a substrate tap along the top edge.

dcell bench
~~~~~~~~~~~

``benches/dcell.sp`` builds a line of 36 cells (two pre-dummies, 32 stages, two post-dummies, the last one
a dummy) with 34 interpolation pairs, series resistors on taps 0 to 32 and a code load on every code node
and end-pair node. The code load is the shifter-like load written before the shifter cell existed (an
inverter on VCTRL of 0.84 and 0.42 um and the two pull-downs of a VDD pair), built from transistors; it is
heavier than the shifter's input and stays until the line bench settles the code load. A 12-stage unloaded
line of the same stage, each output loaded by one minimum inverter on VDD and 5 fF, runs in the same
transient from supplies of its own.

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

Cells not built yet
-------------------

The rules below are part of each cell's description; the rows that will hold them are on the pending list.

shifter
  One code level shifter from VCTRL into VDD, the same cell on every code node and every end-pair node.
  Every shifter output drives an identical buffer, and the samplers and the phase detector hang behind those
  buffers, so the detector wiring on codes 0 and 64 loads no code node (row ``tof64_inl_total``).

sampler
  True single-phase-clock flip-flop with D = STARTSTOP, clocked by its shifter, and a set latch, on VDD.
  RSTN low clears the flip-flop as well as the latch, so no hit comes back at the end of a reset pulse. The
  sampler bench ends one RSTN pulse within a period of STARTSTOP falling and counts the hits that come back
  (row ``sampler_rstn_clear``, at most 0).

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
