Starter current, running with the rail held at 400 mV, then stopped at 760 mV
.include $ROOT/cells/piekick.spice
.include $ROOT/benches/board.spice
.param t_switch=0.6m

xchip vin d1 d2 g1 g2 lx rail_chip 0 piekick
vchip rail rail_chip 0
* The hold ramps up from 0 V, so the operating point starts with every node at 0. Held at its
* level from t = 0, res_xhigh_po let the solver settle in a false state of hundreds of volts.
vhold hold 0 pwl(0 0 20u 0.4 {t_switch} 0.4 {t_switch+1u} 0.76)
rhold hold rail 1

.ic v(g1)=10m v(g2)=-10m

.control
save v(xchip.gate) v(hold) i(v.xchip.vsense_pump) i(vchip)
tran 50n 0.9m 0 50n
let i_pump = i(v.xchip.vsense_pump)
let i_rail = i(vchip)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata starter.txt v(xchip.gate) v(hold) i_pump i_rail
.endc
.end
