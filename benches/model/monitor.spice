Start-up model, rail monitor: supply current below the trip, then the rising trip on a slow ramp
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

xdut rail stop 0 monitor
cstop stop 0 5f

* rail drive: vrail, written by the model bench from its table of levels
.include $SIGNOFF_DIR/monitor_drive.spice

.control
save v(rail) v(stop) i(vrail)
tran 1u $&t_end 0 2u
let i_monitor = -i(vrail)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata monitor.txt v(rail) v(stop) i_monitor
.endc
.end
