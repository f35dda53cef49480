Design review
=============

The plan of tof64 was read three times before any circuit was drawn, each reading hunting one kind of
failure: ordinary operation, limits and mode changes, and the budgets. Each failing case was worked as a hand
calculation or a small Python model, not simulated. Every fix below is part of the architecture, and no limit
of the specification was changed. A second review of the plan brought four more cases, listed after the
first table.

Each row names the test or run that covers the finding. Where that part of tof64 is not built yet, the row
says so, and the rows that will hold it stay on the pending list (``signoff/pending``).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 24 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - VCTRL followed G times VF with no limit. At ff_hot on sky130 a filter voltage near VDD asks for
       about 2.97 V against the 1.95 V rating, and the pump, out of compliance, stalls with both currents at
       zero. VDD rising before VDDH with the line forced up reaches the same state.
     - high
     - Limiter on VCTRL referenced independently of VDD (1.85 V on sky130, 1.28 V on SG13G2), VF clamp at
       VDD - 0.4 V, VDDH-good holding the loop off, VF at its clamp as a reset state.
     - Control range of the line: rows ``dcell_range_fast`` and ``dcell_range_slow`` of the dcell bench,
       every corner. Regulator, limiter, clamp and the lock bench (``tof64_vctrl_max``) are not built yet.
   * - 2
     - On SG13G2 at ss_cold the pump's compliance top times a gain of 1.35 gives 0.986 V, below the 1.05 V
       that 100 ps loaded needs, and no fixed gain also respects 1.32 V at ff_hot.
     - high
     - Gain of about 1.7 together with the limiter; the loaded stage held to 1.3 times the unloaded one at
       ss_cold.
     - Rows ``dcell_range_fast``, ``dcell_range_slow`` and ``dcell_load_ratio`` on sky130 at every
       corner. The range rows are met; the load ratio is not (1.60 to 1.63 after extraction) and is on
       the pending list. The SG13G2 cells and the regulator bench are not built yet.
   * - 3
     - Power-up with EN high can wake the detector with force-up released and a dead line, so no edge ever
       reaches the detector and VF stays at 0 V.
     - high
     - Power-on reset acting like EN low, and a watchdog that forces the line up after three reference
       cycles without an edge at code 64.
     - Not built yet: the long form of the lock bench and the false-lock detector bench.
   * - 4
     - With a line delay of 2 T the crossings of codes 0 and 64 still fall within one period, so a
       crossing-based figure reports lock, and the force-up pattern makes 9 T a stable lock point.
     - high
     - D is measured by following one edge through the line; the detector rejects every harmonic up to the
       slowest line that still propagates.
     - Not built yet: figure-code unit cases at T, 2 T and 9 T and the lock long form from 5 T and 9 T.
   * - 5
     - Lock was judged within 0.25 LSB of T, so a loop settling at 17 ps would pass the phase error row but
       never count as locked.
     - medium
     - Lock is judged against the settled error; only the phase error row judges its size.
     - Not built yet: figure-code unit cases settling at +17 ps and -17 ps.
   * - 6
     - STARTSTOP tree and samplers on VCTRL cause 10 to 22 mV of droop inside the window, so a 60-code
       window loses one or two codes.
     - high
     - Only loads that repeat every period sit on VCTRL; level shifters cross into VDD, and samplers, tree
       and latches run on VDD.
     - The leaf cells built so far (dcell, dummy, interp, series) are all on VCTRL and carry no
       measurement-dependent load. The dnl bench with ``code_errors`` and ``vctrl_droop_mv`` is not written
       yet.
   * - 7
     - Taps 0 and 32 had a pair on one side only, so code 0 crossed late and code 64 early and W_63 fell to
       -0.35 LSB.
     - high
     - End pairs to the first pre-dummy and the first post-dummy with dummy shifters and samplers; the same
       shifter on every code.
     - The dcell bench and the tiled line are built this way. The line bench prints ``w0_lsb`` and
       ``w63_lsb`` at every corner (0.82 to 0.92 and 0.98 to 1.10 LSB), and the ``no_end_dummies`` fault
       fails ``line_dnl`` (0.95 LSB at tt).
   * - 8
     - Odd codes sat behind 2.5 kOhm and even codes did not, and with tap edges faster than the tap spacing
       the midpoint crossing followed the buffer threshold.
     - medium
     - A series resistor of half a pair resistor before every even code, and a tap driver transition of at
       least twice the tap spacing.
     - The series cell; rows ``dcell_tap_rise`` and ``dcell_tap_fall`` (at least 250 ps at lock, every
       corner); row ``line_even_odd`` of the line bench. The shifter's input PMOS at plus and minus 20 %
       moved max DNL by at most 0.018 LSB and the alternation by under 0.006 LSB, in one run of the line
       bench at tt outside CI (see :doc:`cells`).
   * - 9
     - W_63 equals one LSB less the midpoint delay less the phase error, which reached -0.51 LSB with the
       old budget.
     - medium
     - Phase error budget re-summed to 6 ps and held by an own row; the midpoint delay removed by finding 8.
     - Not built yet: ``dnl_63_lsb`` of the dnl bench and the row ``tof64_phase_target``.
   * - 10
     - The mc bench forced D = T, so the INL ramp of the real phase error never reached the sigma(INL)
       figure.
     - high
     - mc rescales the tap times to D = T + 6 ps.
     - Not built yet: the mc bench and five closed-loop samples compared with the forced line.
   * - 11
     - Read per sample, the sigma(INL) row needs about 1.9 mA of stage current alone.
     - high
     - The row holds the mean square INL over 40 samples (0.09 LSB2); each sample and the worst of 40 stay
       printed under a stretch row.
     - Not built yet: the mc bench, size's pooled and worst-sample prediction, and the figure-code unit
       case on a tied random walk.
   * - 12
     - The line gain was counted over 64 codes instead of 32 stages, so tau was twice too small and lock took
       up to 1.4 us.
     - high
     - Line gain corrected; C_F about 3 pF so that tau lies within 30 to 80 ns; short-form lock states.
     - Not built yet: the lock bench against size's tau, and the CI time printout per bench.
   * - 13
     - The interpolation pairs were costed at 0.10 mA, but 10 kOhm pairs draw about 0.26 mA at tt.
     - medium
     - Pairs of 2 x 10 kOhm; current budget recomputed.
     - The interp cell (two 10 kOhm res_high_po). ``idd_ma`` of the dnl bench is not written yet.
   * - 14
     - The sampled-code figure counted taps inside the window, but there are 33 taps for 64 codes.
     - medium
     - Count code edges inside the window.
     - Not built yet: ``code_errors`` of the dnl bench and its unit case on a made-up window.

Second review
-------------

These cases came from a later reading of the plan; none of the parts they concern is built yet, so none was
simulated. Each rule is written into the description of its cell in :doc:`cells`, and each own row is in
the sky130 configuration and on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 24 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - LOCK had no definition of lock. A detector that lets the loop slow down must release force-up at any
       delay below T, so it reads as locked at minimum delay too. At tt with VF at its clamp, LOCK rises after
       16 cycles while the line still runs at about 2.8 ns, and every code reads 44 ps instead of 62.5 ps.
     - high
     - In lock means UP and DOWN pulse widths within a stated difference for 16 consecutive cycles; LOCK
       falls when that is lost.
     - Row ``tof64_lock_flag`` (LOCK against D in every lock run); not built yet.
   * - S2
     - RSTN cleared only the latch, so a sampling flip-flop still holding 1 sets its latch again at the end of
       the reset pulse, and the hit is counted in the next measurement.
     - high
     - RSTN clears the sampling flip-flop as well as the latch; the dnl windows let STARTSTOP fall between
       them and one RSTN pulse ends within a period of STARTSTOP falling.
     - Row ``sampler_rstn_clear``; not built yet.
   * - S3
     - Codes 0 and 64 also drive the phase detector. A load that delays both by 25 ps leaves D = T but moves
       every INL by -0.4 LSB, 0.16 LSB2 against the 0.09 limit, while the mc bench on the bare line still
       passes.
     - medium
     - An identical buffer on every code shifter output, so the detector wiring loads no code. That buffer
       is not drawn: code0 and code64 are the shifter outputs that clock the samplers of codes 0 and 64.
     - Row ``tof64_inl_total`` (the INL of the locked tof64 run added to the mc result, at 0.09 LSB2); not
       built yet.
   * - S4
     - The 5 ps STARTSTOP skew limit had no bench, and tap crossings leave the skew out of the INL. 28 ps of
       skew end to end adds a 0.45 LSB ramp.
     - medium
     - Measure both STARTSTOP edges at all 64 sampler inputs in the extracted tof64 run.
     - Row ``tof64_startstop_skew`` at 5 ps at tt; not built yet.

Review of the landed line cells
-------------------------------

The line cells were read as landed and simulated again outside CI on their own schematics, with a 36-cell
line, its end pairs, series resistors and the dcell bench's code load on every code node (findings 15 to
19). The plan as changed by them was then read once more, with short schematic runs (findings 20 to 24).
The findings keep the numbering of that review.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 24 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - With a level-shifter input as the code load, half a pair resistor no longer centres the odd codes.
       Every midpoint crossed about 0.33 LSB late at 80 to 136 ps a stage (max DNL 0.36 LSB and mean
       square INL 0.036 LSB2 before mismatch). A linear 4 fF load gave 0.05 LSB, so the error comes from
       the non-linear input and its kick back into the tap drivers.
     - high
     - The shifter's input is one inverter on VCTRL with at most 0.3 um2 of gate a device, and its latch
       is driven through a second inverter, so nothing kicks back into the code node. The code load and the
       series resistor are chosen on the extracted line by the worst case over the corners.
     - Row ``line_even_odd`` of the line bench, at every corner and both bias points (at most 0.030 LSB
       with the series resistor at 5.95 um); the trim study in :doc:`cells`.
   * - 16
     - CI time was almost all the dcell bench. Sign-off's decks loaded the sky130 models without
       ``set ngbehavior=hsa`` (17 s a reset against 4.7 s), and the netlists with wire resistance ran 3.5
       times slower than those with capacitance only.
     - high
     - ``set ngbehavior=hsa`` in the configuration's ``[spice] init``. The dcell bench starts its lock
       search from the voltage that kitlock size predicts and each later search from the last one, and
       stops each transient once both edges have left the line. Wire resistance is extracted only on
       dcell and dummy.
     - CI prints the wall time and core-minutes of every bench and corner (``kitlock runtimes``). The dcell
       bench took about 1,170 s of the 1,310 s check step in the CI run of 9cc0834, its three corners side by
       side, and 1,030 to 1,210 s of one core a corner when that deck was run again outside CI with
       ``set ngbehavior=hsa``. In the CI run of 918e224 it took 5.0, 4.8 and 4.9 core-minutes at tt,
       ss_cold and ff_hot, with five transients a corner instead of nine to eleven, and the whole CI run
       took 669 s on 8 cores. That is still over the 3 core-minutes a corner aimed at.
   * - 17
     - An interp cell is 220 um2 because its resistor row is as wide as a dcell, so 34 pairs take
       7,500 um2 against 1,500 um2 in the area budget.
     - medium
     - Resistors folded or turned in the tiled line.
     - ``line.area_um2`` of the tiled line; not built yet.
   * - 18
     - The stretch rows ``period_jitter`` and ``lsb_error_ss`` failed nothing, so they left the pending
       list although nothing measured them.
     - low
     - The rows ``brief:sky130:stretch:period_jitter`` and ``brief:sky130:stretch:lsb_error_ss`` are on
       the pending list until the figures are measured.
     - ``signoff/pending``, compared with the lock by ``signoff lock``.
   * - 19
     - The landed stage is eight times the feasibility widths. Eight samples gave a pooled mean square INL
       of 0.047 LSB2, of which 0.036 LSB2 is the alternation of finding 15 and only about 0.012 LSB2
       mismatch.
     - medium
     - The alternation is nulled first, then the stage shrinks toward the current budget. kitlock size
       already chose a smaller stage (p 2, n 1, cross 0.75 um), see :doc:`size`.
     - kitlock size's pooled and worst-sample prediction. The mc bench is not built yet.
   * - 20
     - A series resistor that nulls the alternation at tt fails at the corners: with half a pair
       resistor the alternation is 0.38, 0.19 and 0.45 LSB at tt, ss_cold and ff_hot, and a 9 um resistor
       moves it to 0.00, 0.23 and 0.06 LSB.
     - high
     - A small, matched, near-linear load on every code node, or slower tap edges; any trim is chosen by
       the worst case over the three corners and both crossings of the passives.
     - The load is the drawn shifter's input on every node, whose alternation moves by under 0.02 LSB over
       the corners, and the series resistor is trimmed to 5.95 um by the worst corner. Row
       ``line_even_odd`` at every corner, and the crossings of the passives run once outside CI (at most
       0.016 LSB), see :doc:`cells`.
   * - 21
     - The line extracted with capacitance only locks about 65 mV below the real line, and the
       alternation moves from 0.38 to 0.28 LSB over 100 mV, so part of the row depends on a bias that is
       never run.
     - medium
     - The line bench runs at its own lock point and 100 mV above it, each rescaled to D = T, and
       ``line_even_odd`` holds at both.
     - Line bench, rows ``line_dnl`` and ``line_even_odd`` at both bias points.
   * - 22
     - Extraction with capacitance only makes each net one node, so rows set by long wires cannot fail:
       about 20 ps of STARTSTOP skew on a 400 um spine, 12.5 mV of VCTRL drop on a rail fed at one end,
       8 ps of phase error on a 400 um route from code 64 to the detector.
     - high
     - line and tof64 are extracted by the project's own Magic script with resistance on VCTRL and its
       feed points, the line VSS rail, STARTSTOP, RSTN, CLKREF and the routes from codes 0 and 64, and
       signed off on that netlist. Own row ``line_vctrl_drop`` at 1 mV.
     - Sign-off of the tiled line, ``line_vctrl_drop`` of the line bench and ``startstop_skew_ps`` of the
       sample bench; none built yet.
   * - 23
     - The supply current row reads the dnl bench, whose definition has one STARTSTOP window every four
       cycles, but the dnl bench of the plan ran none. Tree and samplers add about 0.1 mA at ff_hot.
     - medium
     - The dnl bench keeps one window every four cycles while it measures current and crossings.
     - ``idd_ma`` of the dnl bench; not built yet.
   * - 24
     - If RSTN cleared only the latch, a flip-flop still holding 1 would set the latch again when RSTN
       rises, so 32 codes could come back after a 4 ns window.
     - medium
     - RSTN clears the sampler's flip-flop as well as its latch (case S2).
     - Row ``sampler_rstn_clear`` of the sampler bench, met at every corner (0 hits back in the CI run of
       918e224). A copy of the sampler whose flip-flop RSTN does not clear gave 2 hits back in the same
       bench, run outside CI.
