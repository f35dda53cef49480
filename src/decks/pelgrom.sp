* local mismatch sample of {{count}} {{device}} w={{w}} l={{l}}
.option seed={{seed}}
{{models}}
.temp {{temp}}

vtop s 0 dc {{source}}
vgs {{gate_nodes}} dc 0
{{instances}}

.control
set wr_singlescale
set wr_vecnames
dc vgs 0 {{sweep_stop}} {{vgs_step}}
wrdata curves.txt {{currents}}
echo kitlock-begin
echo kitlock-end
.endc
.end
