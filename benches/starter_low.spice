Starter and pump at the bottom of the range, vpump forced in rising levels
.include $ROOT/benches/board.spice

* front end, starter and auxiliary stage on one forced vpump
* Each block reaches vpump through its own ammeter, so the pump's output and the starter's draw
* are read at the same level, the pump's over the last 30 us of each level as on the model bench.
xesro d1 d2 g1 g2 0 esro
xpump vin g1 g2 vpump_pump 0 dickson
vsense_pump vpump_pump vpump 0
vsense_starter vpump vpump_starter 0
xcsro vpump_starter 0 gate 0 csro
xaux lx gate rail 0 aux

* rail held at 600 mV through 1 kohm, ramped up from 0 V
vhold hold 0 pwl(0 0 50u 0.6)
rhold hold rail 1k

* vpump from 0 V to 0.45 V in 20 us, then levels of 200 us up to 1.0 V and on to 1.5 V
* The first level leaves 400 us for the ESRO to build up from its seed.
vforce vpump 0 pwl(0 0 20u 0.45 400u 0.45 401u 0.5 600u 0.5 601u 0.55 800u 0.55 801u 0.6 1000u 0.6
+ 1001u 0.65 1200u 0.65 1201u 0.7 1400u 0.7 1401u 0.75 1600u 0.75 1601u 0.8 1800u 0.8 1801u 0.85 2000u 0.85
+ 2001u 0.9 2200u 0.9 2201u 1.0 2400u 1.0 2401u 1.2 2600u 1.2 2601u 1.5 2800u 1.5)

* differential seed, 20 mV between the phases
.ic v(g1)=10m v(g2)=-10m

.control
save v(vpump) v(gate) i(vsense_pump) i(vsense_starter)
tran 50n 2.8m 0 50n
let i_pump = i(vsense_pump)
let i_starter = i(vsense_starter)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata starter_low.txt v(vpump) v(gate) i_pump i_starter
.endc
.end
