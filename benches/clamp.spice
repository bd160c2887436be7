Clamp and pump leakage with vpump forced, phases idle
xdut vin phi phib vpump 0 dickson
vin vin 0 0
vphi phi 0 0
vphib phib 0 0
vforce vpump 0 1.0

.control
dc vforce 0.5 2.0 0.01
let i_clamp = -i(vforce)
meas dc i_leak find i_clamp at=1.0
meas dc i_sink_1v9 find i_clamp at=1.9
let i_leak_na = i_leak*1e9
let i_sink_1v9_ua = i_sink_1v9*1e6
print i_leak_na
print i_sink_1v9_ua
.endc
.end
