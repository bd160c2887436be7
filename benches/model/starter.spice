Start-up model, starter: ring and auxiliary stage with vpump forced in rising steps, the rail at 400 and 760 mV
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/board.spice

* stop low, the monitor's output below the trip
xcsro vpump 0 gate 0 csro
xaux lx gate rail 0 aux

* vpump and rail drive: vforce and vhold, written by the model bench from its table of levels
.include $SIGNOFF_DIR/starter_drive.spice

.control
save v(gate) v(vpump) v(rail) i(vforce) i(vhold)
tran 50n $&t_end 0 50n
let i_starter = -i(vforce)
let i_rail = i(vhold)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata starter.txt v(gate) v(vpump) v(rail) i_starter i_rail
.endc
.end
