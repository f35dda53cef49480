* sampler: clock to hit, aperture, idle current and clearing by rstn

.param tper=4n tedge=100p
.param tclk=2n
.param drise=0.8n dfall=1
.param rrise=0.5n rfall2=1 rrise2=2

* the sampler has its own supply, so that its current is read alone
vsampler vsampler 0 {vdd}
xdut clk d rstn hit vsampler 0 sampler
chit hit 0 2f

* clk rises through vdd/2 at tclk and every period after it
vclk clk 0 pulse(0 {vdd} {tclk - tedge / 2} {tedge} {tedge} {tper / 2 - tedge} {tper})
vd d 0 pwl(0 0 {drise - tedge / 2} 0 {drise + tedge / 2} {vdd} {dfall - tedge / 2} {vdd} {dfall + tedge / 2} 0)
vrstn rstn 0 pwl(0 0 {rrise - tedge / 2} 0 {rrise + tedge / 2} {vdd} {rfall2 - tedge / 2} {vdd}
+ {rfall2 + tedge / 2} 0 {rrise2 - tedge / 2} 0 {rrise2 + tedge / 2} {vdd})

.csparam mismatch = {MC_MM_SWITCH}
.csparam half = {vdd / 2}
.csparam period = {tper}

.control
set num_threads=1

* every vector is made here, in the const plot: one made after a tran is lost with its plot at the next
compose bracket values -400e-12 200e-12
compose verdict values 0 0
compose apertures values 0 0
compose ends values 10.8e-9 11.6e-9 12.6e-9 13.6e-9
let transients = 0
let tclk = 1.2e-9
let stop = tclk + 2.6e-9
let edges = 2
let edge = 0
let time_d = 0
let index = 0
let last = 0
let early = 0
let late = 0
let middle = 0
let step = 0
let aperture_ps = 0
let aperture_fall_ps = 0
let window_loss_ps = 0
let clk_to_q_ps = 0
let current_ua = 0
let clk_load_ff = 0
let hits_after_rstn = 0
let armed = 0
let pulse_start = 0
let pulse_end = 0
let probe = 0
let sets = 0
let failed = 0
if mismatch = 1
  let edges = 1
end

* aperture of the rising d edge, and of the falling one outside the mismatch samples: the d edge
* against the clk edge at which the latch just sets, one clk edge a trial, positive where d may
* move after clk. Each trial ends after clk has fallen, when y is precharged again and the latch
* holds its decision. window_loss_ps is how much shorter than STARTSTOP the window of set latches is.
alterparam tclk = 1.2e-9
alterparam rrise = 0.5e-9
alterparam rfall2 = 1
alterparam rrise2 = 2
while edge < edges
  let index = 0
  while index < 2
    let time_d = tclk + bracket[index]
    if edge = 0
      alterparam drise = $&time_d
      alterparam dfall = 1
    else
      alterparam drise = 0.3e-9
      alterparam dfall = $&time_d
    end
    reset
    tran 1p $&stop 0 5p
    let transients = transients + 1
    let last = length(time) - 1
    let verdict[index] = 0
    if v(hit)[last] > half
      let verdict[index] = 1
    end
    let index = index + 1
  end
  if verdict[0] = verdict[1]
    echo error: aperture search: the latch sets at neither or both ends of -400 to 200 ps
    let failed = 1
    let edge = edges
  else
    let early = bracket[0]
    let late = bracket[1]
    let step = 0
    while step < 13
      let middle = (early + late) / 2
      let time_d = tclk + middle
      if edge = 0
        alterparam drise = $&time_d
      else
        alterparam dfall = $&time_d
      end
      reset
      tran 1p $&stop 0 5p
      let transients = transients + 1
      let last = length(time) - 1
      let sets = 0
      if v(hit)[last] > half
        let sets = 1
      end
      if sets = verdict[0]
        let early = middle
      else
        let late = middle
      end
      let step = step + 1
    end
    let apertures[edge] = (early + late) / 2 * 1e12
    let edge = edge + 1
  end
end
if failed = 0
  let aperture_ps = apertures[0]
  print aperture_ps
  if edges = 2
    let aperture_fall_ps = apertures[1]
    let window_loss_ps = aperture_fall_ps - aperture_ps
    print aperture_fall_ps window_loss_ps
  end
end

if mismatch = 0

* clock to hit for a sampled 1, d high well before the edge
alterparam tclk = 2e-9
alterparam drise = 0.8e-9
alterparam dfall = 1
reset
tran 1p 4e-9
let transients = transients + 1
meas tran clk_to_q trig v(clk) val=$&half rise=1 targ v(hit) val=$&half rise=1
let clk_to_q_ps = clk_to_q * 1e12
print clk_to_q_ps

* idle current with d low, over four whole periods from 2.5 periods after the first edge; the
* charge of the clk input on each rising edge is counted with it, because every sampler costs its
* code buffer that charge once a period
alterparam drise = 1
alterparam dfall = 2
reset
tran 1p 28e-9 0 1p
let transients = transients + 1
meas tran supply avg i(vsampler) from=12e-9 to=28e-9
let supply_ua = -supply * 1e6
meas tran clk_charge integ i(vclk) from=13.9e-9 to=15.9e-9
let clk_load_ff = -clk_charge / (2 * half) * 1e15
let current_ua = supply_ua - clk_charge / period * 1e6
print supply_ua
print clk_load_ff
print current_ua

* rstn after a window: d high over the edges at 2, 6 and 10 ns and falling 0.2 ns after the
* last; a 0.5 ns rstn pulse ends at one of four phases before the edge at 14 ns samples d low
alterparam drise = 0.8e-9
alterparam dfall = 10.2e-9
let index = 0
while index < 4
  let pulse_end = ends[index]
  let pulse_start = pulse_end - 0.5e-9
  alterparam rfall2 = $&pulse_start
  alterparam rrise2 = $&pulse_end
  reset
  tran 2p 16e-9
  let transients = transients + 1
  let probe = pulse_start - 0.1e-9
  meas tran held find v(hit) at=$&probe
  if held > half
    let armed = armed + 1
  end
  let last = length(time) - 1
  if v(hit)[last] > half
    let hits_after_rstn = hits_after_rstn + 1
  end
  let index = index + 1
end
if armed < 4
  echo error: rstn clearing: the window set the latch in $&armed of 4 runs only
else
  print hits_after_rstn
end

end
print transients
.endc
.end
