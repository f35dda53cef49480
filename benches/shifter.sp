* shifter: code level shifter on a short piece of the locked line

* clock load of the shifters whose timing is not measured, about a sampler's clk
.subckt clockload in vdd vss
xp1 o1 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xn1 o1 in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp2 o2 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xn2 o2 in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

* schematic copy of schematics/sky130A/shifter.spice with the input pmos scaled.
* signoff swaps the cell shifter for its extraction, so the threshold study of
* the input pmos compares copies of this subcircuit with each other only.
.subckt shifter_trial in out vctrl vdd vss scale=1
xp1 lown in vctrl vctrl sky130_fd_pr__pfet_01v8 w={0.6 * scale} l=0.15
xn1 lown in vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.2
xp2 lowp lown vctrl vctrl sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
xn2 lowp lown vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xnn highn lowp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xnp highp lown vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xln highn lowp stackn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xlp highp lown stackp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3
xcn stackn highp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xcp stackp highn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xpo out highn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xno out highn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

.csparam mismatch = {MC_MM_SWITCH}
.csparam supply = {vdd}

vdd vdd 0 {vdd}
vctrl vctrl 0 1.3
vdd_dut vdd_dut 0 {vdd}
vctrl_dut vctrl_dut 0 1.3

* 250 MHz pair on the first cell, from 0 to vctrl. The first edge makes the
* code nodes rise, and run = 0 parks the line.
vrun run 0 1
vunit unit 0 pulse(0 1 100p 60p 60p 1.94n 4n 5)
bp c0p 0 v = v(vctrl) * v(run) * v(unit)
bn c0n 0 v = v(vctrl) * (1 - v(run) * v(unit))

* five stages and a dummy, pairs between taps 2 to 5, series resistors on taps 3 and 4
x1 c0p c0n o1p o1n t1 vctrl 0 dcell
x2 o1n o1p o2p o2n t2 vctrl 0 dcell
x3 o2n o2p o3p o3n t3 vctrl 0 dcell
x4 o3n o3p o4p o4n t4 vctrl 0 dcell
x5 o4n o4p o5p o5n t5 vctrl 0 dcell
x6 o5n o5p o6p o6n vctrl 0 dummy
xi2 t2 m2 t3 0 interp
xi3 t3 m3 t4 0 interp
xi4 t4 m4 t5 0 interp
xs3 t3 e3 0 series
xs4 t4 e4 0 series

* shifter on every code node; the one on m3 has its own supplies. The measured
* shifters clock real samplers, with d low and rstn high.
xdut m3 out_dut vctrl_dut vdd_dut 0 shifter
xs_dut out_dut 0 vdd hit_dut vdd 0 sampler
xeven e3 out_even vctrl vdd 0 shifter
xs_even out_even 0 vdd hit_even vdd 0 sampler
xm2 m2 out_m2 vctrl vdd 0 shifter
xl_m2 out_m2 vdd 0 clockload
xm4 m4 out_m4 vctrl vdd 0 shifter
xl_m4 out_m4 vdd 0 clockload
xe4 e4 out_e4 vctrl vdd 0 shifter
xl_e4 out_e4 vdd 0 clockload

* input pmos at nominal, +20 % and -20 % width, all fed a buffered copy of m3
etrial trial 0 m3 0 1
xt_nominal trial out_nominal vctrl vdd 0 shifter_trial scale=1
xl_nominal out_nominal vdd 0 clockload
xt_wide trial out_wide vctrl vdd 0 shifter_trial scale=1.2
xl_wide out_wide vdd 0 clockload
xt_narrow trial out_narrow vctrl vdd 0 shifter_trial scale=0.8
xl_narrow out_narrow vdd 0 clockload

* swing test, with vctrl stepping through 0.75, 1.0, 1.25, 1.5 and 1.7 V from
* 20 ns on, 2 us a step, and one pulse from 0 to vctrl with 500 ps edges held
* 1 us high and 1 us low. Each level of out is its mean over the last 100 ns but
* 10 ns of a hold. At ss_cold and 0.75 V the vctrl-side pmos are below threshold
* and the shifter takes up to about 0.3 us to switch, hence the long holds.
vswing vswing 0 pwl(0 0.75 2.028u 0.75 2.029u 1.0 4.036u 1.0 4.037u 1.25
+ 6.044u 1.25 6.045u 1.5 8.052u 1.5 8.053u 1.7)
vswing_unit swing_unit 0 pulse(0 1 23n 500p 500p 1u 2.008u 5)
bswing swing_in 0 v = v(vswing) * v(swing_unit)
xswing swing_in out_swing vswing vdd 0 shifter
xl_swing out_swing vdd 0 clockload

.control
set num_threads=1

* the stack node on the off side of each latch floats at dc, and without a shunt
* the operating point at ss_cold falls back to source stepping
option klu rshunt=1e12
let vdd_half = supply / 2
let half = 0
let half_up = 0
let x_up = 0
let d = 0
let step = 0
let vctrl_lock_v = 0
let stage_delay_ps = 0
let delay_rise_ps = 0
let delay_fall_ps = 0
let delay_rise_even_ps = 0
let delay_fall_even_ps = 0
let delay_per_10mv_ps = 0
let delay_pmos_plus20_ps = 0
let delay_pmos_minus20_ps = 0
let current_ua = 0
let current_vdd_ua = 0
let current_vctrl_ua = 0
let swing_margin_pct = 0
let out_high_pct = 0
let out_low_pct = 0

* secant search on ln(delay) for 125 ps a stage, from the first edge through
* stages 2 to 5, one short transient a step
let goal = 125e-12
let x = 1.3
let xa = 0
let da = 0
let have = 0
let runs = 0
let done = 0
let stop = 2.4e-9
while done = 0
  alter vctrl dc = $&x
  alter vctrl_dut dc = $&x
  tran 10p $&stop
  let runs = runs + 1
  let half = x / 2
  meas tran p2 when v(o2p)=$&half fall=1
  meas tran p5 when v(o5p)=$&half fall=1
  meas tran n2 when v(o2n)=$&half rise=1
  meas tran n5 when v(o5n)=$&half rise=1
  let d = (p5 - p2 + n5 - n2) / 6
  if abs(d - goal) lt 0.3e-12
    let done = 1
  else
    let step = ln(d / goal) / 2.7
    if have = 1
      if abs(ln(d / da)) gt 1e-6
        let step = -ln(d / goal) * (x - xa) / ln(d / da)
      end
    end
    if abs(step) gt 0.2
      let step = 0.2 * step / abs(step)
    end
    let xa = x
    let da = d
    let have = 1
    let x = x + step
    if x lt 0.6
      let x = 0.6
    end
    if x gt 1.95
      let x = 1.95
    end
    let stop = 1.2e-9 + 9 * d * exp(2.7 * abs(step))
  end
  if runs gt 9
    echo no convergence for 125 ps a stage
    let done = 2
  end
end

if done = 1
  let vctrl_lock_v = x
  let stage_delay_ps = d * 1e12
  meas tran code_rise when v(m3)=$&half rise=1
  meas tran out_rise when v(out_dut)=$&vdd_half rise=1
  let delay_rise_ps = (out_rise - code_rise) * 1e12
  if mismatch = 1
    print delay_rise_ps
  else
    meas tran even_rise when v(e3)=$&half rise=1
    meas tran even_out_rise when v(out_even)=$&vdd_half rise=1
    meas tran nominal_rise when v(out_nominal)=$&vdd_half rise=1
    meas tran wide_rise when v(out_wide)=$&vdd_half rise=1
    meas tran narrow_rise when v(out_narrow)=$&vdd_half rise=1
    let delay_rise_even_ps = (even_out_rise - even_rise) * 1e12
    let delay_pmos_plus20_ps = (wide_rise - nominal_rise) * 1e12
    let delay_pmos_minus20_ps = (narrow_rise - nominal_rise) * 1e12

    * 10 mV more vctrl
    let x_up = x + 0.01
    let half_up = x_up / 2
    alter vctrl dc = $&x_up
    alter vctrl_dut dc = $&x_up
    tran 10p $&stop
    let runs = runs + 1
    meas tran code_up when v(m3)=$&half_up rise=1
    meas tran out_up when v(out_dut)=$&vdd_half rise=1
    let delay_per_10mv_ps = (out_up - code_up) * 1e12 - delay_rise_ps

    * four periods at lock, current over periods 2 to 4
    alter vctrl dc = $&x
    alter vctrl_dut dc = $&x
    tran 10p 16.9n
    let runs = runs + 1
    meas tran code_fall when v(m3)=$&half fall=1
    meas tran out_fall when v(out_dut)=$&vdd_half fall=1
    meas tran even_fall when v(e3)=$&half fall=1
    meas tran even_out_fall when v(out_even)=$&vdd_half fall=1
    meas tran i_vdd avg i(vdd_dut) from=4.1n to=16.1n
    meas tran i_vctrl avg i(vctrl_dut) from=4.1n to=16.1n
    let delay_fall_ps = (out_fall - code_fall) * 1e12
    let delay_fall_even_ps = (even_out_fall - even_fall) * 1e12
    let current_vdd_ua = -i_vdd * 1e6
    let current_vctrl_ua = -i_vctrl * 1e6
    let current_ua = current_vdd_ua + current_vctrl_ua

    * swing, with the line parked and unpowered, which keeps the long steps cheap
    alter vrun dc = 0
    alter vctrl dc = 0
    alter vctrl_dut dc = 0
    tran 1n 10.06u 0 20n
    let runs = runs + 1
    compose starts values 20e-9 2.028e-6 4.036e-6 6.044e-6 8.052e-6
    let out_high_pct = 200
    let out_low_pct = -100
    let k = 0
    while k lt 5
      let high_from = starts[k] + 0.8935e-6
      let high_to = high_from + 100e-9
      let low_from = starts[k] + 1.898e-6
      let low_to = low_from + 100e-9
      meas tran level_high avg v(out_swing) from=$&high_from to=$&high_to
      meas tran level_low avg v(out_swing) from=$&low_from to=$&low_to
      let high_pct = 100 * level_high / supply
      let low_pct = 100 * level_low / supply
      if high_pct lt out_high_pct
        let out_high_pct = high_pct
      end
      if low_pct gt out_low_pct
        let out_low_pct = low_pct
      end
      let k = k + 1
    end
    let swing_margin_pct = out_high_pct - 90
    if 10 - out_low_pct lt swing_margin_pct
      let swing_margin_pct = 10 - out_low_pct
    end

    print vctrl_lock_v stage_delay_ps delay_rise_ps delay_fall_ps
    print delay_rise_even_ps delay_fall_even_ps delay_per_10mv_ps
    print delay_pmos_plus20_ps delay_pmos_minus20_ps
    print current_ua current_vdd_ua current_vctrl_ua
    print swing_margin_pct out_high_pct out_low_pct
  end
end
print runs
.endc
.end
