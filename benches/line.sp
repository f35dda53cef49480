* line: code widths of the extracted master line at lock and 100 mV above it
.include $ROOT/build/sky130A/predicted.spice

.param vc=1.3

* clkref starts high, so its falling edge at 0.2 ns sends the rising code edges down the line
vdd vdd 0 {vdd}
vctrl vctrl 0 {vc}
vclk clkref 0 pulse({vdd} 0 0.2n 40p 40p 100n 200n)
vstart startstop 0 0
vrst rstn 0 {vdd}
xline clkref startstop rstn code0 code64 hit0 hit1 hit2 hit3 hit4 hit5 hit6 hit7 hit8 hit9 hit10 hit11 hit12 hit13 hit14 hit15 hit16 hit17 hit18 hit19 hit20 hit21 hit22 hit23 hit24 hit25 hit26 hit27 hit28 hit29 hit30 hit31 hit32 hit33 hit34 hit35 hit36 hit37 hit38 hit39 hit40 hit41 hit42 hit43 hit44 hit45 hit46 hit47 hit48 hit49 hit50 hit51 hit52 hit53 hit54 hit55 hit56 hit57 hit58 hit59 hit60 hit61 hit62 hit63 vctrl vdd 0 line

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

* a secant search on vctrl for a line delay D of one period, from size's prediction, one transient a
* step that ends a little after code 64 is due; D is code 64 less code 0 of the one edge. The bench
* then runs 100 mV higher. Each run writes
* the 65 code crossings to a file that kitlock figures reads in the post step. Between the two, one
* run at lock with clkref running measures the vctrl drop at every cell's tap driver (vctrl_t<N>).
.control
set num_threads=1
option klu
let period = 4e-9
let half = supply / 2
let runs = 0
let done = 0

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
if lock = 0
  echo Error: no predicted corner has a supply of $&supply V
  let done = 2
end

* slope of D against vctrl from the predicted 100 and 150 ps points, s/V
let slope = 32 * (100e-12 - 150e-12) / (fast - slow)
let x = lock
let x_last = 0
let d_last = 0
let points = 0
let vctrl_lock_v = 0
let vctrl_drop_mv = -1
let pass = 0

* every vector that outlives a transient is made here, ahead of the first one, since a
* vector made after a transient belongs to its plot and is gone after the next
let cell_delay = 0
let first_cell = 0
let stop = 0
let span = 7e-9
let expected = 0
let cell = 0
let from = 0
let to = 0

* keep only the measured nodes and no earlier transient, so that a run holds little more than the
* extracted line itself (about 2.7 GB in ngspice)
let first_probe = 0
let last_probe = 35
set kept = ( v(vctrl) v(code0) v(code64) )
let i = 1
while i le 63
  let node = i + 2
  set kept = ( $kept v(xline.s$&node) )
  let i = i + 1
end
let cell = first_probe
while cell le last_probe
  set kept = ( $kept v(xline.vctrl_t$&cell) )
  let cell = cell + 1
end
save $kept

while done = 0
  destroy all
  alter @vctrl[dc] = $&x
  tran 20p $&span
  let runs = runs + 1
  meas tran t_first when v(code0)=$&half rise=1
  meas tran t_last when v(code64)=$&half rise=1
  let d = t_last - t_first
  if pass = 0
    if points gt 0
      if abs(x - x_last) gt 0.2e-3
        let slope = (d - d_last) / (x - x_last)
      end
    end
    if slope gt -1e-10
      let slope = -1e-10
    end
    let step = (period - d) / slope
    * the figures are rescaled to D = T, so 5 ps of D (about 0.6 mV) is lock enough
    if abs(d - period) lt 5e-12
      let step = 0
    end
    if abs(step) lt 0.2e-3
      let vctrl_lock_v = x
      let pass = 1
    end
  end
  if pass gt 0
    * the crossings of this run
    if pass = 1
      echo "period 4e-09" > crossings_lock.txt
    else
      echo "period 4e-09" > crossings_high.txt
    end
    let i = 0
    while i le 64
      let node = i + 2
      if i = 0
        meas tran t_code when v(code0)=$&half rise=1
      else
        if i = 64
          meas tran t_code when v(code64)=$&half rise=1
        else
          meas tran t_code when v(xline.s$&node)=$&half rise=1
        end
      end
      if pass = 1
        echo "code $&i $&t_code" >> crossings_lock.txt
      else
        echo "code $&i $&t_code" >> crossings_high.txt
      end
      let k = floor(i / 2)
      if 2 * k = i
        if pass = 1
          echo "tap $&k $&t_code" >> crossings_lock.txt
        else
          echo "tap $&k $&t_code" >> crossings_high.txt
        end
      end
      let i = i + 1
    end
    if pass = 2
      let done = 1
    else
      * the drop at lock, with clkref running, over one period at each cell from a little
      * before its first edge
      let cell_delay = d / 32
      let first_cell = t_first - cell_delay
      let stop = first_cell + 35 * cell_delay + period
      let expected = period + slope * 0.1
      let span = t_first + 1.1 * expected + 0.3e-9
      alter @vclk[pulse] = [ $&supply 0 0.2n 40p 40p 1.96n 4n ]
      tran 20p $&stop
      let runs = runs + 1
      let cell = first_probe
      while cell le last_probe
        let from = first_cell + cell * cell_delay - 0.3e-9
        let to = from + period
        let difference = v(vctrl) - v(xline.vctrl_t$&cell)
        meas tran drop avg difference from=$&from to=$&to
        if drop * 1e3 gt vctrl_drop_mv
          let vctrl_drop_mv = drop * 1e3
        end
        let cell = cell + 1
      end
      alter @vclk[pulse] = [ $&supply 0 0.2n 40p 40p 100n 200n ]
      let pass = 2
      let x = vctrl_lock_v + 0.1
    end
  else
    let x_last = x
    let d_last = d
    let points = points + 1
    if abs(step) gt 0.15
      let step = 0.15 * step / abs(step)
    end
    let x = x + step
    let expected = d + slope * step
    let span = t_first + 1.1 * expected + 0.3e-9
  end
  if done = 0
    if runs ge 10
      echo Error: no lock in $&runs transients
      let done = 2
    end
  end
end
if done = 1
  print vctrl_lock_v
  print vctrl_drop_mv
end
print runs
.endc
.end
