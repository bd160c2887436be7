Device stress at 200 mV, from a cold step and from the rail just below the trip
.include $ROOT/cells/piekick.spice
.include $ROOT/benches/board.spice
.param hold_on=0 t_release=0.4m

xchip vin d1 d2 g1 g2 lx rail 0 piekick

* rail hold at 600 mV, the lowest rising trip, for the second run, released once the pump has settled
* The hold ramps up from 0 V, so the operating point starts with every node at 0. Held at its
* level from t = 0, res_xhigh_po let the solver settle in a false state of hundreds of volts.
vhold hold 0 pwl(0 0 50u 0.6)
vrelease release 0 pwl(0 {hold_on} {t_release} {hold_on} {t_release+1u} 0)
shold hold rail release 0 holdswitch
.model holdswitch sw(vt=0.5 vh=0.1 ron=10 roff=1e12)

.ic v(g1)=10m v(g2)=-10m

.control
* A 10 ns step: with 20 ns, gear once stepped into a false state of the monitor's resistor divider.
tran 10n 0.6m 0 10n
write stress_cold.raw
alterparam hold_on=1
reset
tran 10n 0.7m 0.3m 10n
write stress_warm.raw
.endc
.end
