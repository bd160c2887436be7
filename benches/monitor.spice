Rail monitor testbench

* board hold rail fed through 10 kohm
* The rail moves at 0.25 V/ms through both trip windows (0.55 to 0.8 V rising, 0.68 to 0.45 V falling) and faster elsewhere. The comparator still lags at this rate, most at ss and 0 C.
vsource source 0 pwl(0 0 0.2m 0.55 1.2m 0.8 1.3m 0.9 1.44m 0.76 1.52m 0.76 1.6m 0.68 2.52m 0.45 2.56m 0.4)
rsource source rail 10k
chold hold 0 1n
resr rail hold 0.1
rleak rail 0 1g

xdut rail stop 0 monitor
cstop stop 0 5f

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 2u 2.56m 0 4u

* supply current with stop high
meas tran i_source avg i(vsource) from=1.5m to=1.52m
meas tran v_hold avg v(rail) from=1.5m to=1.52m
let i_rail_760_na = (-i_source - v_hold/1e9)*1e9
print i_rail_760_na

wrdata monitor.txt v(rail) v(stop) v(xdut.vref)
.endc

.end
