Starter start-up from a fast and a slow vpump ramp, loaded by the auxiliary stage
.include $ROOT/benches/board.spice
.param t_ramp=10u v_open=1.4 t_run=150u

* pump output
* The pump is a weak source, so the ramp reaches vpump through 1 Mohm onto its 20 pF output capacitor.
vsource source 0 pwl(0 0 {t_ramp} {v_open})
rsource source vpump 1meg
cpump vpump 0 20p
vsense vpump vpump_csro 0

xcsro vpump_csro stop gate 0 csro
xaux lx gate rail 0 aux

* rail held at 760 mV through 1 kohm, ramped up from 0 V
vhold hold 0 pwl(0 0 50u 0.76)
rhold hold rail 1k

* stop at rail level with a 5 ns edge once the ring has run for t_run
vstop stop 0 pwl(0 0 {t_ramp+t_run} 0 {t_ramp+t_run+5n} 0.76)

.control
save v(gate) v(vpump) v(stop) v(xcsro.r1) i(vsense)
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 100n 180u 0 100n
let i_supply = i(vsense)
wrdata startup_fast.txt v(gate) v(vpump) v(stop) v(xcsro.r1) i_supply
alterparam t_ramp=1m
reset
tran 100n 1.18m 0 100n
let i_supply = i(vsense)
wrdata startup_slow.txt v(gate) v(vpump) v(stop) v(xcsro.r1) i_supply
.endc
.end
