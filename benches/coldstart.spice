Cold start of the whole chain from a 100 mV step, every node at 0
.include $ROOT/cells/piekick.spice
.include $ROOT/benches/board.spice

xchip vin d1 d2 g1 g2 lx rail 0 piekick

* seeded noise on the phases in place of device noise, which ngspice lacks in transient
iseed1 0 g1 dc 0 trrandom(2 10n 0 50n 0)
iseed2 0 g2 dc 0 trrandom(2 10n 0 50n 0)

.control
noise v(g1) vgen dec 10 100k 10meg
setplot noise2
let noise_g1_uv = onoise_total*1e6
print noise_g1_uv
save v(vin) v(g1) v(rail) v(xchip.vpump) v(xchip.gate) v(xchip.stop)
tran 20n 3m 0 20n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata coldstart.txt v(vin) v(g1) v(rail) v(xchip.vpump) v(xchip.gate) v(xchip.stop)
.endc
.end
