kitlock size
============

``kitlock size --kit KIT --spec specs/tof64.toml`` sizes the line of tof64 on one kit: the stage and its
tap drivers, the interpolation and series resistors, the pump current I_CP, the filter capacitor C_F, the
regulator gain G and its pass device. It predicts what the extracted line will do at every corner of the
specification and compares each kind of prediction once with a second simulation or a hand calculation.
Everything it needs comes from ngspice runs on the kit's own models, made by the command itself, so that
the same command serves both kits. The results go to ``build/KIT/sizing.toml`` and a short report,
``build/KIT/sizing.txt``, which is also printed.

A wrong kit name, a garbled or incomplete specification, an output path that is a file, or any failed
ngspice run stops the command before it writes either file, and an old pair is removed first. A
prediction that is more than 1.5 times off its second simulation or hand calculation also fails the
command, after the report is written. The goal for every prediction is 1.3 times.

Inputs
------

The kit file ``kits/KIT.toml`` holds the facts of a kit that kitlock uses: the core supply, the grid, the
device names and minimum sizes, the model libraries and their sections relative to ``PDK_ROOT`` for each
process and passive corner, the mismatch coefficients that the kit's model files give, the limiter and
device rating of the line supply, and the figures carried over from the drawn cells.

.. list-table::
   :header-rows: 1

   * - Kit key
     - Use
   * - ``layout.delay_factor``, ``layout.charge_factor``
     - Extracted over schematic stage delay and vctrl charge at lock. The sky130 figures (1.55 and 1.38) are
       those of the drawn line cells in finding 29 of the design review. No SG13G2 cell is drawn yet, so
       that kit carries the sky130 figures.
   * - ``layout.cell_um2_per_um``
     - Line cell area per um of gate width, from the drawn sky130 dcell (106.2 um2 for 35.8 um). On
       SG13G2 it is scaled by the ratio of the minimum lengths.
   * - ``layout.resistor_pitch_um``, ``layout.resistor_head_um``
     - Area of a folded resistor, pitch times body and head length.
   * - ``devices.ROLE.mismatch``
     - Single-device threshold and current-factor coefficients read from the kit's model files, for the
       hand calculation of the Pelgrom coefficients.
   * - ``code_load.input``, ``code_load.second``
     - Widths and lengths of the code load, the shifter's inverter on the code node and the inverter it
       drives. The sky130 sizes are those of the drawn shifter (``schematics/sky130A/shifter.spice``).
       No SG13G2 shifter is drawn yet, so that kit carries a planning value, the sky130 widths with the
       lengths scaled by the ratio of the minimum lengths. Every length must lie between the minimum and
       twice the minimum, the lengths of the gm/ID tables.
   * - ``code_load.wiring``
     - Wiring capacitance on a tap and on the even and odd code nodes behind it, from the
       capacitance-only extraction of the tiled sky130 line (4.74, 3.66 and 5.62 fF, the same on every
       node). SG13G2 carries the sky130 values as a planning value.

The specification ``specs/tof64.toml`` gives the reference, the line (stages, interpolation, dummies, pair
resistor, series ratio), the supply, the three corners, the control range, the loop, the driver rule,
the mismatch targets, and the current and area of the parts that size does not size yet, taken from the
budgets of the plan.

The series ratio is the resistance of the series resistor over that of a pair resistor at tt. It carries
the trim of the line bench, which set the series resistor of the extracted sky130 line to l = 5.95 um
against 9.75 um for the pair resistor by the worst case over the three corners. An ngspice operating
point of res_high_po_0p35 at tt and 27 C gives 6.883 and 10.664 kOhm for the two lengths, a ratio of
0.6455. SG13G2 takes the same ratio.

Runs
----

Every ngspice run has its own folder under ``build/KIT/size/``, runs with one thread, and is one of a
batch that ``--jobs`` workers share (the number of cores unless given). Seeds are fixed. A run fails on a
non-zero exit, an ngspice error line, a failed measurement, a missing or extra figure, an unparsed line or
a log longer than 200,000 lines.

.. list-table::
   :header-rows: 1

   * - Group
     - Runs
     - What is simulated
   * - gm/ID tables
     - 24
     - Drain current of a 3 um device on a grid of VGS (10 mV steps) and VDS (25 points) up to 1.1 times
       the supply of its domain, and its gate and drain capacitance by a 1 MHz AC run, for the core and
       thick-oxide NMOS and PMOS at minimum and twice minimum length, at the three corners.
   * - Pelgrom coefficients
     - 12
     - 200 devices with the kit's mismatch models and seed 11 at three geometries (4 um by Lmin, 1 um by
       Lmin, 4 um by 4 Lmin) for each device type at tt; sigma(VGS) at constant current where gm/ID is
       10 /V.
   * - Passives
     - 3
     - The kit resistor at three lengths at each passive corner.
   * - Stage calibration
     - 18
     - Six loaded 12-cell lines (scales 2, 5 and 12 with cross ratios from 0.25 to 1.5 and tap drivers of
       1 to 6 units), each at three vctrl at each corner. The vctrl at ss_cold and ff_hot are those
       where the lines' charge over current matches the tt points.
   * - Stage spread
     - 30
     - The same six lines, 24 cells without tap loads, five mismatch samples each (seeds 101 to 105),
       at the schematic vctrl of the lock delay at tt, timed on both edges.
   * - Checks
     - 6
     - The chosen size as a loaded line at tt at its predicted lock vctrl and 20 mV either side, and five
       mismatch samples (seeds 1 to 5) of its 24-cell line.

Stage model
-----------

The loaded line is the line of the dcell bench on a smaller scale: cells of the stage with a tap driver on
each output, an interpolation pair between adjacent taps, a series resistor ahead of every even code, and on
every code node the code load of the kit, an inverter on vctrl driving a second one. Every tap and code node
also carries the drawn line's wiring capacitance (``code_load.wiring``). Without it, the weakest driver of
the search switched its taps faster than the driver rule allows (207 ps at ss_cold on sky130), while the
drawn cells take 404 ps or more in the dcell bench. Stage widths are multiples of a unit stage (NMOS 0.5 um,
PMOS 1 um, minimum length), with the cross-coupled NMOS a fraction of the stage NMOS. The tap driver is a
multiple of a unit driver (NMOS 0.42 um at twice the minimum length, PMOS 0.84 um at minimum length).

The model takes device figures from the gm/ID tables: the capacitance C of an output node (gates of the
next stage, the cross-coupled device and the driver, and the drains on the node), and the effective
current of each device, the mean of the currents at full gate and half drain voltage and at half gate
and full drain voltage. The stage delay is

  t = (C V / 2) (a1 / Ip + a2 / In + a3 Ix / Ip^2)

with Ip, In and Ix the effective currents of pull-up, pull-down and cross-coupled device at vctrl V. The
third term is the fight of the cross-coupled device against the pull-up. The 10 to 90 % tap edges are a
driver term (tap node capacitance times V over the driver current) and a term in the stage delay,
because the pairs tie each tap to neighbours that switch a stage later. The tap node capacitance is that
of the driver drains, the tap's wiring and two code nodes, each the gate of the code load's first inverter
(interpolated linearly in length between the two tables) with the mean wiring of an even and an odd code
node. The charge a cell draws from
vctrl in a period is a sum of the switched node charges, the crossover charge of the cross-coupled device
and of the pull-up, and the tap and code node charges. The coefficients are fitted by least squares on the
relative error over the 54 calibration points.

The extracted delay is the model's delay times ``layout.delay_factor``, and the extracted charge its
charge times ``layout.charge_factor``.

Stage spread
------------

The relative current spread of each device at its switching bias is gm/I times sigma(VGS), where
sigma(VGS) comes from the kit's mismatch parameters at the device's own width and length (with the
geometry factor that the sky130 NMOS model applies to its threshold) and is scaled by the ratio that the
Pelgrom sample found against the same parameters. The relative spread of one edge through a stage is the
root of a weighted sum of the pull-up, pull-down and cross device variances. The three weights are
fitted, none below zero, to the sampled stage delays of the six spread lines. A line's sampled spread is
that of its worse edge, because the code crossings follow one edge of the reference and which one
depends on the polarity of the level shifter, which is not drawn yet. The stage spread in ps is
that relative spread times the stage delay at lock (T / 32), because the wiring capacitance of the layout
scales the delay without adding a random part.

Search and choice
-----------------

Every combination of nine scales (2 to 12), nine cross ratios (0.25 to 1.5) and the strongest tap
driver that keeps both tap edges at every corner at least ``driver.transition_over_spacing`` tap spacings
with the ``driver.margin`` is evaluated. For each the model finds by bisection the vctrl of the lock delay
(T / 32) and of 20 % either side at every corner, the line gain K_DL (32 stages, secant over 20 mV), the
tap edges, the line current, the supply current with the planned parts (their core part scaled with VDD),
the stage spread at tt and from it the pooled sigma(INL), sigma(DNL) and the expected worst of 40 samples.

The control range rows take the fast end (100 ps) at or below the limiter less the margin, and the slow
end (150 ps) at or above the regulated bottom plus the margin, at every corner. Among the sizes that meet
them and the edge rule, and whose pooled sigma(INL) meets its 0.25 LSB target, size takes the least
supply current at the worst corner, preferring sizes within the current limit and then sizes whose
expected worst sample meets the 0.3 LSB stretch row. Where no size meets the range rows, it takes the
least shortfall, within the current limit and the target first. The report prints the front of sizes that
no other beats in both current and pooled sigma(INL), and ``sizing.toml`` lists every size searched.

Mismatch figures
~~~~~~~~~~~~~~~~

The code times of a locked line are linear in the stage errors and the code errors. The stage errors form
a random walk tied down at both ends by the lock, each odd code is the mean of its two taps, every code adds
its own error (``mismatch.per_code_sigma_ps``, the plan's budget for tap driver, resistors and level
shifter), and the tap times are set to D = T + 6 ps, the design target of the static phase error, so its
ramp is in every INL (findings 10 and 11). The expected mean square INL over the 64 codes is summed exactly
from these terms (the master's thesis, equations 2.22 and 2.23, with the half-LSB offsets taken out), and
sigma(DNL) likewise (equation 2.19, with W_63 across the period boundary). The expected worst of 40
samples is the mean over 400 drawn sets of 40 lines (seed 7) of each set's largest sigma(INL). The mean of m
runs divides sigma(INL) by the root of m (the master's thesis, equation 6.1), and the sampler aperture is
added by root sum of squares.

Loop and regulator
~~~~~~~~~~~~~~~~~~

G is the geometric mean of the bounds that map the whole range of every corner into vf from
``loop.vf_bottom_v`` to VDD less ``loop.vf_headroom_v`` at that corner, rounded to 0.05. I_CP is a multiple
of IBIAS (1 to 8) and C_F a multiple of 0.25 pF (0.5 to 10 pF), the pair that keeps tau = C_F T /
(K_DL G I_CP) (the master's thesis, equation 2.14, with G) nearest the geometric centre of its band at the
worst corner. The lock time from the dead line is the force-up ramp of vf to its lock value at I_CP / C_F,
settling over ln(T / 0.25 LSB) time constants, and the 16 counted cycles. The thick-oxide pass device
carries twice the largest line current with its gate 0.5 V above ground and its drain at the fast end of
the range, at the lowest VDDH.

Checks
------

.. list-table::
   :header-rows: 1

   * - Prediction
     - Compared with
   * - stage delay
     - the loaded 12-cell schematic line of the chosen size at tt, at the vctrl where the model puts the
       lock delay
   * - K_DL
     - the secant of that line over 40 mV, times the layout factor
   * - tap rise and fall
     - the same line
   * - charge a cell and period
     - the integral of its vctrl current over the transient
   * - stage spread
     - the worse edge of 95 stage delays on each edge of five mismatch samples of the chosen size
       (seeds 1 to 5)
   * - tau
     - the hand calculation C_F T / (K_DL G I_CP) with the simulated K_DL
   * - Pelgrom coefficient of each device
     - sigma(VGS) from the kit's own mismatch parameters at the same geometry and gm/ID

Outputs
-------

``sizing.toml`` holds the chosen stage, driver, resistors, code load and loop, the figures of every corner,
the mismatch figures, the area, each check with its factor, and every size searched. ``sizing.txt`` is the
report: device figures at tt, the Pelgrom coefficients, the fit of the stage model and spread, the front,
the choice and its reason, the corners, the loop, the mismatch figures, the budgets and the checks.
``predicted.spice`` holds the predicted VCTRL for 125 ps (lock), 100 ps and 150 ps a stage at every corner
as SPICE parameters (``predicted_vctrl_lock_tt`` and so on), from which the dcell bench starts its searches.
A prediction that was not reached is left out, so a deck that needs it stops on the undefined parameter.

Results
-------

From ``kitlock size --kit KIT --spec specs/tof64.toml --jobs 2 --out DIR`` on each kit, 2026-12-22, on the
working tree that became the commit closing the line bench issue (code load of the drawn shifter with the
line's wiring, series ratio 0.6455). Delays and control voltages are those of the extracted line that the
layout factor predicts.

.. list-table::
   :header-rows: 1

   * - Figure
     - sky130A
     - ihp-sg13g2
   * - stage p / n / cross (um)
     - 2 / 1 / 0.9, l 0.15
     - 2 / 1 / 1.1, l 0.13
   * - tap driver p / n (um)
     - 0.84 / 0.42 at l 0.3
     - 0.84 / 0.42 at l 0.26
   * - pair and series resistor
     - res_high_po_0p35, 9.085 and 5.52 um (10 and 6.455 kOhm)
     - rppd 0.5 um wide, 19.415 and 12.435 um (10 and 6.455 kOhm)
   * - vctrl at lock, tt / ss_cold / ff_hot (V)
     - 1.294 / 1.456 / 1.124
     - 0.943 / 1.040 / 0.809
   * - 100 ps at ss_cold, 150 ps at ff_hot (V)
     - 1.572 (at most 1.70), 1.048 (at least 0.75)
     - 1.1295 (at most 1.13), 0.7491 (at least 0.75, not met)
   * - least tap edge (ps)
     - 392 (at least 250)
     - 394
   * - K_DL, tt / ss_cold / ff_hot (ns/V)
     - 8.60 / 8.92 / 8.56
     - 11.36 / 11.13 / 11.27
   * - G, I_CP, C_F
     - 2.1, 10 uA, 2.25 pF
     - 2.05, 30 uA, 8.5 pF
   * - tau, tt / ss_cold / ff_hot (ns)
     - 49.8 / 48.1 / 50.1
     - 48.7 / 49.7 / 49.1
   * - lock time from the dead line, worst (ns)
     - 486
     - 483
   * - pass device
     - pfet_g5v0d10v5, 26 um
     - sg13_hv_pmos, 18 um
   * - stage spread at tt (ps)
     - 5.63
     - 5.80
   * - pooled sigma(INL) (LSB)
     - 0.231 (0.3, target 0.25)
     - 0.237
   * - expected worst of 40 (LSB)
     - 0.461 (stretch 0.3, not met)
     - 0.472 (not met)
   * - sigma(DNL) (LSB)
     - 0.101
     - 0.102
   * - sigma(INL) of the mean of 4 runs, with the aperture (LSB)
     - 0.120
     - 0.123
   * - supply current, worst corner (mA)
     - 1.589 at ss_cold (2.0)
     - 1.726 at ss_cold
   * - area (um2)
     - 30,806 (50,000)
     - 38,361

On sky130 every size that keeps the expected worst sample at 0.3 LSB needs more than 2 mA at ss_cold (the
least is 2.146 mA), so size keeps the current and leaves the stretch row unmet. The sizes that meet the
rules run from 0.405 LSB at 1.448 mA to 0.124 LSB at 3.975 mA. On SG13G2 no size of the search meets both
ends of the control range with the sky130 layout factor: the chosen one misses both by less than 1 mV,
which is the narrow window of finding 27 of the design review. The area is dominated by the planned parts
(18,000 um2) and the routing allowance, the current by the line (0.91 and 1.05 mA at ss_cold) and the
planned core parts (0.75 mA).

Against the previous run (clean clone of commit d4e0376, with finding 25's code load of a minimum
inverter pair and a 10 fF capacitor, and half a pair resistor), the lighter code load moves the predicted
lock voltages of sky130 down by 19, 14 and 27 mV at tt, ss_cold and ff_hot. The line bench locked the
extracted line at 1.265, 1.439 and 1.081 V, so the start of its search is now 29, 17 and 43 mV away, against
48, 31 and 70 mV before. Without the capacitor's 10 fF on every code node, the weakest driver of the
search leaves the slowest tap edges, and size moves to a stage with a slightly larger cross-coupled pair
(0.9 against 0.75 um).

.. list-table::
   :header-rows: 1

   * - Check (prediction over second simulation or hand calculation)
     - sky130A
     - ihp-sg13g2
   * - stage delay
     - 0.956
     - 0.965
   * - K_DL
     - 0.955
     - 1.006
   * - tap rise, tap fall
     - 0.994, 0.999
     - 0.994, 0.946
   * - charge a cell and period
     - 0.997
     - 0.994
   * - stage spread
     - 0.879
     - 1.009
   * - tau
     - 1.047
     - 0.994
   * - sigma(VGS), core NMOS, core PMOS, thick NMOS, thick PMOS
     - 1.065, 0.924, 1.097, 0.947
     - 0.944, 1.149, 1.121, 1.140

Every factor lies within the goal of 1.3. The stage model fits its 54 calibration points within 0.889 to
1.103 (sky130) and 0.925 to 1.069 (SG13G2) in delay, and the spread fits its six lines within 0.79 to 1.10
and 0.83 to 1.10. The tap edge part of the model is the loosest (0.696 to 1.282 and 0.739 to 1.264 over
the calibration points), although the chosen sizes land within 6 %.

Limits of the method
--------------------

The layout factors come from one drawn sky130 cell and are carried over to every size and to SG13G2,
where nothing is drawn yet. They were measured against finding 25's schematic code load, so part of the
wiring that the model now carries on taps and code nodes is counted in them as well. The per-code error is the plan's 4 ps budget, not a
simulation of the drivers, resistors and level shifter. The code load ends at the shifter's second
inverter, without the latch that the two inverters drive, and on SG13G2 it is a planning value until the
shifter is drawn there. The series ratio was trimmed on the sky130 line alone and is carried over to
SG13G2. The current and area of the parts that are not sized here are the plan's budgets. The loop
figures assume a first-order loop with an ideal pump and regulator.
