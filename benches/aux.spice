Auxiliary stage into a held rail from the chain's own vpump
.include $ROOT/benches/board.spice
* At 60 mV the pump needs about 0.6 ms to bring vpump up and the ring runs slowly there, so the
* run is longer below 80 mV.
.param v_rail=0.76
.param t_run={vdd < 0.08 ? 3m : 0.9m}
.csparam t_run={t_run}

* The chain without its monitor: a rail held above the rising trip would stop the ring,
* so stop is tied low, the monitor's output below the trip.
.subckt running vin d1 d2 g1 g2 lx rail vss
xesro d1 d2 g1 g2 vss esro
xdickson vin g1 g2 vpump vss dickson
xcsro vpump vss gate vss csro
xaux lx gate rail vss aux
.ends running

xchip vin d1 d2 g1 g2 lx rail_chip 0 running
vchip rail rail_chip 0
* The hold ramps up from 0 V, so the operating point starts with every node at 0. Held at its
* level from t = 0, res_xhigh_po let the solver settle in a false state of hundreds of volts.
vhold rail 0 pwl(0 0 50u {v_rail})

.ic v(g1)=10m v(g2)=-10m

.control
save v(xchip.gate) v(xchip.vpump) i(vchip) i(laux)
tran 50n $&t_run 0 50n
let i_rail = -i(vchip)
let i_aux = i(laux)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata aux.txt v(xchip.gate) v(xchip.vpump) i_rail i_aux
.endc
.end
