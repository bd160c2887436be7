Start-up model, front end: ESRO and pump with vpump forced in falling steps, then a rising ramp
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/board.spice

xesro d1 d2 g1 g2 0 esro
xpump vin g1 g2 vpump 0 dickson

* vpump drive: vforce, written by the model bench from its table of levels
.include $SIGNOFF_DIR/frontend_drive.spice

* small-signal probe for C2, no current in the transient
iprobe 0 g1 dc 0 ac 1

* differential seed, 20 mV between the phases
.ic v(g1)=10m v(g2)=-10m

.control
ac lin 1 20meg 20meg
let c2 = imag(1/v(g1))/(2*pi*20e6)
print c2
save v(g1) v(g2) v(vpump) i(vforce) i(vmeter)
tran 50n $&t_end 0 50n
let i_pump = i(vforce)
let i_in = i(vmeter)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata frontend.txt v(g1) v(g2) v(vpump) i_pump i_in
.endc
.end
