Start-up model, agreement: whole chain at the corner's input with the rail held at 600 mV
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/piekick.spice
.include $ROOT/benches/board.spice

xchip vin d1 d2 g1 g2 lx rail 0 piekick

* rail held at 600 mV, ramped up from 0 V
* Held at its level from t = 0, res_xhigh_po let the solver settle in a false state of hundreds of volts.
vhold rail 0 pwl(0 0 20u 0.6)

.ic v(g1)=10m v(g2)=-10m

.control
save v(xchip.gate) v(xchip.vpump) v(xchip.stop) i(vhold)
tran 50n $&t_end 0 50n
let i_rail = i(vhold)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata rail600.txt v(xchip.gate) v(xchip.vpump) v(xchip.stop) i_rail
.endc
.end
