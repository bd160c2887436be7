Pump load line: the ESRO and pump at the corner's input, vpump forced in falling levels
.include $ROOT/benches/board.spice

xesro d1 d2 g1 g2 0 esro
xpump vin g1 g2 vpump 0 dickson

* vpump forced from 1.0 V down to 0.4 V
* The first level leaves 400 us for the ESRO to build up from the seed at 50 mV. Each later level
* is read over the last 30 us of its 100 us, as the model bench does.
vforce vpump 0 pwl(0 0 20u 1.0 400u 1.0 401u 0.9 500u 0.9 501u 0.8 600u 0.8 601u 0.7 700u 0.7
+ 701u 0.65 800u 0.65 801u 0.6 900u 0.6 901u 0.55 1000u 0.55 1001u 0.5 1100u 0.5 1101u 0.45 1200u 0.45
+ 1201u 0.4 1300u 0.4)

* differential seed, 20 mV between the phases
.ic v(g1)=10m v(g2)=-10m

.control
save v(g1) i(vforce)
tran 50n 1.3m 0 50n
meas tran i_1000 avg i(vforce) from=370u to=400u
meas tran i_900 avg i(vforce) from=470u to=500u
meas tran i_800 avg i(vforce) from=570u to=600u
meas tran i_700 avg i(vforce) from=670u to=700u
meas tran i_650 avg i(vforce) from=770u to=800u
meas tran i_600 avg i(vforce) from=870u to=900u
meas tran i_550 avg i(vforce) from=970u to=1000u
meas tran i_500 avg i(vforce) from=1070u to=1100u
meas tran i_450 avg i(vforce) from=1170u to=1200u
meas tran i_400 avg i(vforce) from=1270u to=1300u
meas tran phi_vpp_600 pp v(g1) from=870u to=900u
let i_pump_1000_na = i_1000*1e9
let i_pump_900_na = i_900*1e9
let i_pump_800_na = i_800*1e9
let i_pump_700_na = i_700*1e9
let i_pump_650_na = i_650*1e9
let i_pump_600_na = i_600*1e9
let i_pump_550_na = i_550*1e9
let i_pump_500_na = i_500*1e9
let i_pump_450_na = i_450*1e9
let i_pump_400_na = i_400*1e9
let phi_vpp_600_mv = phi_vpp_600*1e3
print i_pump_1000_na i_pump_900_na i_pump_800_na i_pump_700_na i_pump_650_na i_pump_600_na
print i_pump_550_na i_pump_500_na i_pump_450_na i_pump_400_na phi_vpp_600_mv
.endc
.end
