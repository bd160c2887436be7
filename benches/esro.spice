ESRO loaded by the pump and the real starter, phase swing after 300 cycles
.include $ROOT/cells/piekick.spice
.include $ROOT/benches/board.spice


xchip vin d1 d2 g1 g2 lx rail 0 piekick

* small-signal probe for C2, no current in the transient
iprobe 0 g1 dc 0 ac 1

* differential seed, 20 mV between the phases
.ic v(g1)=10m v(g2)=-10m

.control
ac lin 1 20meg 20meg
let c2 = imag(1/v(g1))/(2*pi*20e6)
let c2_pf = c2*1e12
print c2_pf
save v(g1) v(g2) v(xchip.vpump) i(vmeter)
tran 50n 0.8m 0 50n
let i_in = i(vmeter)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata esro.txt v(g1) v(g2) v(xchip.vpump) i_in
.endc
.end
