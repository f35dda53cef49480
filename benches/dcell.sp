* dcell: loaded 36-cell line against vctrl, control range, tap driver transition and line current
.include $ROOT/schematics/sky130A/stage.spice
.include $ROOT/build/sky130A/predicted.spice

.param vc=1.2

* input side of the code level shifter: inverter on vctrl and the two pull-downs of a vdd pair
.subckt codeload in vctrl vdd vss
xp inb in vctrl vctrl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xn inb in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xa sa in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xb sb inb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xsp sa sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xrp sb sa vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends

* unloaded reference: each output loaded by one minimum inverter on vdd and 5 fF
.subckt bare inp inn outp outn vctrl vdd vss
xs inp inn outp outn vctrl vss stage
xlp1 lsp outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xln1 lsp outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xlp2 lsn outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xln2 lsn outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
cl1 lsp vss 5f
cl2 lsn vss 5f
.ends

* the reference line has its own supplies, so that vctrl and vdd feed the loaded line alone
vdd vdd 0 {vdd}
vctrl vctrl 0 {vc}
vddu vddu 0 {vdd}
vctrlu vctrlu 0 {vc}
vinp c0p 0 pulse(0 {vc} 0.1n 60p 60p 1n 100n)
vinn c0n 0 pulse({vc} 0 0.1n 60p 60p 1n 100n)

* two pre-dummies, 32 stages, two post-dummies; the last one has no code output
x1 c0p c0n o1p o1n t1 vctrl 0 dcell
x2 o1n o1p o2p o2n t2 vctrl 0 dcell
x3 o2n o2p o3p o3n t3 vctrl 0 dcell
x4 o3n o3p o4p o4n t4 vctrl 0 dcell
x5 o4n o4p o5p o5n t5 vctrl 0 dcell
x6 o5n o5p o6p o6n t6 vctrl 0 dcell
x7 o6n o6p o7p o7n t7 vctrl 0 dcell
x8 o7n o7p o8p o8n t8 vctrl 0 dcell
x9 o8n o8p o9p o9n t9 vctrl 0 dcell
x10 o9n o9p o10p o10n t10 vctrl 0 dcell
x11 o10n o10p o11p o11n t11 vctrl 0 dcell
x12 o11n o11p o12p o12n t12 vctrl 0 dcell
x13 o12n o12p o13p o13n t13 vctrl 0 dcell
x14 o13n o13p o14p o14n t14 vctrl 0 dcell
x15 o14n o14p o15p o15n t15 vctrl 0 dcell
x16 o15n o15p o16p o16n t16 vctrl 0 dcell
x17 o16n o16p o17p o17n t17 vctrl 0 dcell
x18 o17n o17p o18p o18n t18 vctrl 0 dcell
x19 o18n o18p o19p o19n t19 vctrl 0 dcell
x20 o19n o19p o20p o20n t20 vctrl 0 dcell
x21 o20n o20p o21p o21n t21 vctrl 0 dcell
x22 o21n o21p o22p o22n t22 vctrl 0 dcell
x23 o22n o22p o23p o23n t23 vctrl 0 dcell
x24 o23n o23p o24p o24n t24 vctrl 0 dcell
x25 o24n o24p o25p o25n t25 vctrl 0 dcell
x26 o25n o25p o26p o26n t26 vctrl 0 dcell
x27 o26n o26p o27p o27n t27 vctrl 0 dcell
x28 o27n o27p o28p o28n t28 vctrl 0 dcell
x29 o28n o28p o29p o29n t29 vctrl 0 dcell
x30 o29n o29p o30p o30n t30 vctrl 0 dcell
x31 o30n o30p o31p o31n t31 vctrl 0 dcell
x32 o31n o31p o32p o32n t32 vctrl 0 dcell
x33 o32n o32p o33p o33n t33 vctrl 0 dcell
x34 o33n o33p o34p o34n t34 vctrl 0 dcell
x35 o34n o34p o35p o35n t35 vctrl 0 dcell
x36 o35n o35p o36p o36n vctrl 0 dummy

* interpolation pairs from the first pre-dummy to the first post-dummy
xi1 t1 m1 t2 0 interp
xi2 t2 m2 t3 0 interp
xi3 t3 m3 t4 0 interp
xi4 t4 m4 t5 0 interp
xi5 t5 m5 t6 0 interp
xi6 t6 m6 t7 0 interp
xi7 t7 m7 t8 0 interp
xi8 t8 m8 t9 0 interp
xi9 t9 m9 t10 0 interp
xi10 t10 m10 t11 0 interp
xi11 t11 m11 t12 0 interp
xi12 t12 m12 t13 0 interp
xi13 t13 m13 t14 0 interp
xi14 t14 m14 t15 0 interp
xi15 t15 m15 t16 0 interp
xi16 t16 m16 t17 0 interp
xi17 t17 m17 t18 0 interp
xi18 t18 m18 t19 0 interp
xi19 t19 m19 t20 0 interp
xi20 t20 m20 t21 0 interp
xi21 t21 m21 t22 0 interp
xi22 t22 m22 t23 0 interp
xi23 t23 m23 t24 0 interp
xi24 t24 m24 t25 0 interp
xi25 t25 m25 t26 0 interp
xi26 t26 m26 t27 0 interp
xi27 t27 m27 t28 0 interp
xi28 t28 m28 t29 0 interp
xi29 t29 m29 t30 0 interp
xi30 t30 m30 t31 0 interp
xi31 t31 m31 t32 0 interp
xi32 t32 m32 t33 0 interp
xi33 t33 m33 t34 0 interp
xi34 t34 m34 t35 0 interp

* series resistors on taps 0 to 32
xs2 t2 e2 0 series
xs3 t3 e3 0 series
xs4 t4 e4 0 series
xs5 t5 e5 0 series
xs6 t6 e6 0 series
xs7 t7 e7 0 series
xs8 t8 e8 0 series
xs9 t9 e9 0 series
xs10 t10 e10 0 series
xs11 t11 e11 0 series
xs12 t12 e12 0 series
xs13 t13 e13 0 series
xs14 t14 e14 0 series
xs15 t15 e15 0 series
xs16 t16 e16 0 series
xs17 t17 e17 0 series
xs18 t18 e18 0 series
xs19 t19 e19 0 series
xs20 t20 e20 0 series
xs21 t21 e21 0 series
xs22 t22 e22 0 series
xs23 t23 e23 0 series
xs24 t24 e24 0 series
xs25 t25 e25 0 series
xs26 t26 e26 0 series
xs27 t27 e27 0 series
xs28 t28 e28 0 series
xs29 t29 e29 0 series
xs30 t30 e30 0 series
xs31 t31 e31 0 series
xs32 t32 e32 0 series
xs33 t33 e33 0 series
xs34 t34 e34 0 series

* one code load on every code node and end-pair node
xlt1 t1 vctrl vdd 0 codeload
xlt35 t35 vctrl vdd 0 codeload
xlm1 m1 vctrl vdd 0 codeload
xlm2 m2 vctrl vdd 0 codeload
xlm3 m3 vctrl vdd 0 codeload
xlm4 m4 vctrl vdd 0 codeload
xlm5 m5 vctrl vdd 0 codeload
xlm6 m6 vctrl vdd 0 codeload
xlm7 m7 vctrl vdd 0 codeload
xlm8 m8 vctrl vdd 0 codeload
xlm9 m9 vctrl vdd 0 codeload
xlm10 m10 vctrl vdd 0 codeload
xlm11 m11 vctrl vdd 0 codeload
xlm12 m12 vctrl vdd 0 codeload
xlm13 m13 vctrl vdd 0 codeload
xlm14 m14 vctrl vdd 0 codeload
xlm15 m15 vctrl vdd 0 codeload
xlm16 m16 vctrl vdd 0 codeload
xlm17 m17 vctrl vdd 0 codeload
xlm18 m18 vctrl vdd 0 codeload
xlm19 m19 vctrl vdd 0 codeload
xlm20 m20 vctrl vdd 0 codeload
xlm21 m21 vctrl vdd 0 codeload
xlm22 m22 vctrl vdd 0 codeload
xlm23 m23 vctrl vdd 0 codeload
xlm24 m24 vctrl vdd 0 codeload
xlm25 m25 vctrl vdd 0 codeload
xlm26 m26 vctrl vdd 0 codeload
xlm27 m27 vctrl vdd 0 codeload
xlm28 m28 vctrl vdd 0 codeload
xlm29 m29 vctrl vdd 0 codeload
xlm30 m30 vctrl vdd 0 codeload
xlm31 m31 vctrl vdd 0 codeload
xlm32 m32 vctrl vdd 0 codeload
xlm33 m33 vctrl vdd 0 codeload
xlm34 m34 vctrl vdd 0 codeload
xle2 e2 vctrl vdd 0 codeload
xle3 e3 vctrl vdd 0 codeload
xle4 e4 vctrl vdd 0 codeload
xle5 e5 vctrl vdd 0 codeload
xle6 e6 vctrl vdd 0 codeload
xle7 e7 vctrl vdd 0 codeload
xle8 e8 vctrl vdd 0 codeload
xle9 e9 vctrl vdd 0 codeload
xle10 e10 vctrl vdd 0 codeload
xle11 e11 vctrl vdd 0 codeload
xle12 e12 vctrl vdd 0 codeload
xle13 e13 vctrl vdd 0 codeload
xle14 e14 vctrl vdd 0 codeload
xle15 e15 vctrl vdd 0 codeload
xle16 e16 vctrl vdd 0 codeload
xle17 e17 vctrl vdd 0 codeload
xle18 e18 vctrl vdd 0 codeload
xle19 e19 vctrl vdd 0 codeload
xle20 e20 vctrl vdd 0 codeload
xle21 e21 vctrl vdd 0 codeload
xle22 e22 vctrl vdd 0 codeload
xle23 e23 vctrl vdd 0 codeload
xle24 e24 vctrl vdd 0 codeload
xle25 e25 vctrl vdd 0 codeload
xle26 e26 vctrl vdd 0 codeload
xle27 e27 vctrl vdd 0 codeload
xle28 e28 vctrl vdd 0 codeload
xle29 e29 vctrl vdd 0 codeload
xle30 e30 vctrl vdd 0 codeload
xle31 e31 vctrl vdd 0 codeload
xle32 e32 vctrl vdd 0 codeload
xle33 e33 vctrl vdd 0 codeload
xle34 e34 vctrl vdd 0 codeload

* unloaded reference line
xu1 c0p c0n u1p u1n vctrlu vddu 0 bare
xu2 u1n u1p u2p u2n vctrlu vddu 0 bare
xu3 u2n u2p u3p u3n vctrlu vddu 0 bare
xu4 u3n u3p u4p u4n vctrlu vddu 0 bare
xu5 u4n u4p u5p u5n vctrlu vddu 0 bare
xu6 u5n u5p u6p u6n vctrlu vddu 0 bare
xu7 u6n u6p u7p u7n vctrlu vddu 0 bare
xu8 u7n u7p u8p u8n vctrlu vddu 0 bare
xu9 u8n u8p u9p u9n vctrlu vddu 0 bare
xu10 u9n u9p u10p u10n vctrlu vddu 0 bare
xu11 u10n u10p u11p u11n vctrlu vddu 0 bare
xu12 u11n u11p u12p u12n vctrlu vddu 0 bare

* predicted control voltages of the corner that the supply names
.csparam supply = {vdd}
.csparam lock_tt = {predicted_vctrl_lock_tt}
.csparam fast_tt = {predicted_vctrl_fast_tt}
.csparam slow_tt = {predicted_vctrl_slow_tt}
.csparam lock_ss_cold = {predicted_vctrl_lock_ss_cold}
.csparam fast_ss_cold = {predicted_vctrl_fast_ss_cold}
.csparam slow_ss_cold = {predicted_vctrl_slow_ss_cold}
.csparam lock_ff_hot = {predicted_vctrl_lock_ff_hot}
.csparam fast_ff_hot = {predicted_vctrl_fast_ff_hot}
.csparam slow_ff_hot = {predicted_vctrl_slow_ff_hot}

* searches for 125 (lock), 100 and 150 ps a stage, one transient a step. The speed 125 ps / delay is
* taken as a parabola in vctrl through the last three points, at first the one of size's prediction, and a
* search ends once its next step is under 1 mV or its delay within 0.3 ps of the goal. The delay is the
* mean of a rising and a falling edge from tap 0 (x2) to tap 32 (x34).
.control
set num_threads=1
option klu
save v(o2p) v(o34p) v(t18) v(t35) v(u2p) v(u10p) i(vctrl) i(vdd)
compose goal values 125e-12 100e-12 150e-12
compose found values 0 0 0
let stage_delay_ps = 0
let unloaded_delay_ps = 0
let load_ratio = 0
let tap_rise_ps = 0
let tap_fall_ps = 0
let line_current_ma = 0
let line_current_vdd_ma = 0
let vctrl_lock_v = 0
let vctrl_100ps_v = 0
let vctrl_150ps_v = 0
let tail_ctrl = 0
let tail_vdd = 0
let reference_hz = 250e6
let runs = 0

* corner by its supply
let lock = 0
if abs(supply - 1.8) lt 1e-3
  let lock = lock_tt
  let fast = fast_tt
  let slow = slow_tt
end
if abs(supply - 1.62) lt 1e-3
  let lock = lock_ss_cold
  let fast = fast_ss_cold
  let slow = slow_ss_cold
end
if abs(supply - 1.98) lt 1e-3
  let lock = lock_ff_hot
  let fast = fast_ff_hot
  let slow = slow_ff_hot
end

* slope and curvature of the predicted parabola at lock
let done = 0
let slope = 2
let curve = 0
if lock = 0
  echo Error: no predicted corner has a supply of $&supply V
  let done = 2
else
  let lower = (1 - 125 / 150) / (lock - slow)
  let upper = (125 / 100 - 1) / (fast - lock)
  let curve = 2 * (upper - lower) / (fast - slow)
  let slope = lower + curve * (lock - slow) / 2
end

let x = lock
let k = 0
let points = 0
let x_last = 0
let speed_last = 0
let x_before = 0
let speed_before = 0
let expect = 1.2 * goal[0]
let settle = 0
while done = 0
  * lock runs after the first run on until the line has settled, for the line current, and their
  * pulse is long enough for tap 16 to settle before it falls
  let width = 0.9e-9
  let settle = 0
  if k = 0
    if points gt 0
      let settle = 1
      let width = 1.3e-9
    end
  end
  let stop = 0.4e-9 + width + 36 * expect + settle * 0.8e-9
  alter @vctrl[dc] = $&x
  alter @vctrlu[dc] = $&x
  alter @vinp[pulse] = [ 0 $&x 0.1n 60p 60p $&width 100n ]
  alter @vinn[pulse] = [ $&x 0 0.1n 60p 60p $&width 100n ]
  tran 10p $&stop
  let runs = runs + 1
  let half = x / 2
  let low = 0.1 * x
  let high = 0.9 * x
  let floor = 0.02 * x

  * both edges past tap 32, and tap 35 down to 2 % 0.3 ns before the stop, or the run is repeated longer
  let through = 1
  if vecmin(v(o34p)) gt half
    let through = 0
  end
  if v(o34p)[length(v(o34p)) - 1] lt half
    let through = 0
  end
  if settle = 1
    if v(t35)[length(v(t35)) - 1] gt floor
      let through = 0
    else
      meas tran settled when v(t35)=$&floor fall=1
      if settled gt stop - 0.3e-9
        let through = 0
      end
    end
  end
  if through = 0
    let expect = 1.3 * expect
  else
    meas tran t0r when v(o2p)=$&half rise=1
    meas tran t32r when v(o34p)=$&half rise=1
    meas tran t0f when v(o2p)=$&half fall=1
    meas tran t32f when v(o34p)=$&half fall=1
    let d = (t32r - t0r + t32f - t0f) / 64
    let speed = 125e-12 / d

    * curvature from three points far enough apart, slope here
    if points gt 1
      if abs(x - x_before) gt 10e-3
        if abs(x - x_last) gt 0.5e-3
          if abs(x_last - x_before) gt 0.5e-3
            let curve = 2 * ((speed - speed_last) / (x - x_last) - (speed_last - speed_before) / (x_last - x_before)) / (x - x_before)
          end
        end
      end
    end
    if curve lt -20
      let curve = -20
    end
    if curve gt 20
      let curve = 20
    end
    if points gt 0
      if abs(x - x_last) gt 0.5e-3
        let slope = (speed - speed_last) / (x - x_last) + curve * (x - x_last) / 2
      else
        let slope = slope + curve * (x - x_last)
      end
    end
    if slope lt 0.5
      let slope = 0.5
    end
    if slope gt 8
      let slope = 8
    end

    let accept = 1
    while accept = 1
      let miss = 125e-12 / goal[k] - speed
      let step = miss / slope
      let root = slope * slope + 2 * curve * miss
      if root gt 0
        let step = 2 * miss / (slope + sqrt(root))
      end
      let accept = 0
      if abs(step) lt 1e-3
        let accept = 1
      end
      if abs(d - goal[k]) lt 0.3e-12
        let accept = 1
      end
      if k = 0
        if settle = 0
          let accept = 0
        end
      end
      if accept = 1
        let found[k] = x + step
        if k = 0
          meas tran u0r when v(u2p)=$&half rise=1
          meas tran u8r when v(u10p)=$&half rise=1
          meas tran u0f when v(u2p)=$&half fall=1
          meas tran u8f when v(u10p)=$&half fall=1
          meas tran tf90 when v(t18)=$&high fall=1
          meas tran tf10 when v(t18)=$&low fall=1
          meas tran tr10 when v(t18)=$&low rise=1
          meas tran tr90 when v(t18)=$&high rise=1
          meas tran qctrl integ i(vctrl) from=0 to=$&stop
          meas tran qctrl_tail integ i(vctrl) from=$&settled to=$&stop
          meas tran qvdd integ i(vdd) from=0 to=$&stop
          meas tran qvdd_tail integ i(vdd) from=$&settled to=$&stop
          let stage_delay_ps = d * 1e12
          let unloaded_delay_ps = (u8r - u0r + u8f - u0f) / 16 * 1e12
          let load_ratio = stage_delay_ps / unloaded_delay_ps
          let tap_fall_ps = (tf10 - tf90) * 1e12
          let tap_rise_ps = (tr90 - tr10) * 1e12
          let line_current_ma = -qctrl * reference_hz * 1e3
          let line_current_vdd_ma = -qvdd * reference_hz * 1e3
          let tail_ctrl = qctrl_tail / qctrl
          let tail_vdd = qvdd_tail / qvdd
        end
        let k = k + 1
        if k = 3
          let done = 1
          let accept = 0
        end
      end
    end

    if done = 0
      if abs(step) gt 0.3
        let step = 0.3 * step / abs(step)
      end
      let x_before = x_last
      let speed_before = speed_last
      let x_last = x
      let speed_last = speed
      let points = points + 1
      let x = x + step
      if x lt 0.6
        let x = 0.6
      end
      if x gt 1.95
        let x = 1.95
      end
      let expect = goal[k] * (1.03 + 0.25 * slope * abs(step))
    end
  end
  if done = 0
    if runs ge 14
      echo Error: no convergence for the stage delay goals in $&runs transients
      let done = 2
    end
  end
end

* after tap 35 has settled only leakage may add to the charges
if done = 1
  print tail_ctrl tail_vdd
  if tail_ctrl gt 0.01
    echo Error: the vctrl charge grows by $&tail_ctrl of itself after the line has settled
    let done = 2
  end
  if tail_vdd gt 0.01
    echo Error: the vdd charge grows by $&tail_vdd of itself after the line has settled
    let done = 2
  end
end
if done = 1
  let vctrl_lock_v = found[0]
  let vctrl_100ps_v = found[1]
  let vctrl_150ps_v = found[2]
  print stage_delay_ps vctrl_lock_v vctrl_100ps_v vctrl_150ps_v
  print unloaded_delay_ps load_ratio tap_rise_ps tap_fall_ps
  print line_current_ma line_current_vdd_ma
end
print runs
.endc
.end
