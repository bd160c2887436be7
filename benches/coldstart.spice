Cold start of the whole chain from a 100 mV step, every node at 0
.include $ROOT/cells/piekick.spice
.include $ROOT/benches/board.spice
.param seed_sigma=3n

xchip vin d1 d2 g1 g2 lx rail 0 piekick

* seeded noise on the phases in place of device noise, which ngspice lacks in transient
* The RMS is set below to the input-referred noise current at g1 from .noise at the operating point.
iseed1 0 g1 dc 0 ac 1 trrandom(2 10n 0 {seed_sigma} 0)
iseed2 0 g2 dc 0 trrandom(2 10n 0 {seed_sigma} 0)

.control
noise v(g1) iseed1 dec 10 10k 100meg 1
let inoise_g1_na = inoise_total*1e9
print inoise_g1_na
let sigma = inoise_total
alterparam seed_sigma = $&sigma
reset
save v(vin) v(g1) v(rail) v(xchip.vpump) v(xchip.gate) v(xchip.stop)
tran 20n 0.4m 0 20n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata coldstart.txt v(vin) v(g1) v(rail) v(xchip.vpump) v(xchip.gate) v(xchip.stop)
.endc
.end
