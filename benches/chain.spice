Whole chain at 100 mV, rail held at 400 mV until the pump settles, then released
.include $ROOT/cells/piekick.spice
.include $ROOT/benches/board.spice
.param t_release=0.6m

xchip vin d1 d2 g1 g2 lx rail 0 piekick

* rail hold, released once the pump has settled
* The hold ramps up from 0 V, so the operating point starts with every node at 0. Held at its
* level from t = 0, res_xhigh_po let the solver settle in a false state of hundreds of volts.
vhold hold 0 pwl(0 0 20u 0.4)
vrelease release 0 pwl(0 1 {t_release} 1 {t_release+1u} 0)
shold hold rail release 0 holdswitch
.model holdswitch sw(vt=0.5 vh=0.1 ron=10 roff=1e12)

.ic v(g1)=10m v(g2)=-10m

.control
save v(g1) v(rail) v(release) v(xchip.vpump) v(xchip.gate) v(xchip.stop)
tran 50n 0.85m 0 50n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata chain.txt v(g1) v(rail) v(release) v(xchip.vpump) v(xchip.gate) v(xchip.stop)
.endc
.end
