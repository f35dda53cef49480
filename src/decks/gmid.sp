* gm/ID and capacitance sweep of {{device}} at {{corner}}
{{models}}
.temp {{temp}}

vtop s 0 dc {{source}}
vgs {{gate_nodes}} dc 0 ac 0
vds {{drain_nodes}} dc 0 ac 0
{{instance}}

.control
set wr_singlescale
set wr_vecnames

* drain current, vgs inner and vds outer
dc vgs 0 {{sweep_stop}} {{vgs_step}} vds 0 {{sweep_stop}} {{vds_step}}
let vds_abs = {{vds_expr}}
let id = -i(vds)
wrdata iv.txt vds_abs id

* gate and drain capacitance with the gate off and on
alter vds dc={{vds_half}}
alter vgs dc=0
alter @vgs[acmag]=1
ac lin 1 {{frequency}} {{frequency}}
let cgg_off = abs(imag(vgs#branch))/(2*pi*real(frequency))
alter @vgs[acmag]=0
alter @vds[acmag]=1
ac lin 1 {{frequency}} {{frequency}}
let cdd_off = abs(imag(vds#branch))/(2*pi*real(frequency))
alter vgs dc={{vgs_on}}
ac lin 1 {{frequency}} {{frequency}}
let cdd_on = abs(imag(vds#branch))/(2*pi*real(frequency))
alter @vds[acmag]=0
alter @vgs[acmag]=1
ac lin 1 {{frequency}} {{frequency}}
let cgg_on = abs(imag(vgs#branch))/(2*pi*real(frequency))

* each ac run left its figure in its own plot
setplot new
let cgg_off = ac1.cgg_off
let cdd_off = ac2.cdd_off
let cdd_on = ac3.cdd_on
let cgg_on = ac4.cgg_on
echo kitlock-begin
print cgg_off cgg_on cdd_off cdd_on
echo kitlock-end
.endc
.end
