Device stress at 200 mV: a cold step, the rail released just under the trip, and a 50 to 200 mV input step
.include $ROOT/cells/piekick.spice
.include $ROOT/benches/board.spice
.param hold_on=0 v_hold=0.6 t_release=0.15m
* time kept after the trip, for the ring's stop and vpump's return to the clamp
* The post wants vpump steady over the last 200 us, so a run that trips before vpump has reached the
* clamp goes on to a fixed end.
.param tail=220u
.csparam tail={tail}
.csparam vin_full={vdd}

xchip vin d1 d2 g1 g2 lx rail 0 piekick

* rail hold, released once the ring runs
* The hold ramps up from 0 V, so the operating point starts with every node at 0. Held at its
* level from t = 0, res_xhigh_po let the solver settle in a false state of hundreds of volts.
vhold hold 0 pwl(0 0 50u {v_hold})
vrelease release 0 pwl(0 {hold_on} {t_release} {hold_on} {t_release+1u} 0)
shold hold rail release 0 holdswitch
.model holdswitch sw(vt=0.5 vh=0.1 ron=1 roff=1e12)

* the corner's rising trip, from a copy of the monitor on a ramp
* With no mismatch samples the copy is the chip's own monitor. The chain's rail crosses the trip within
* a packet, far too fast for the comparator, so the trip cannot be read from the chain. The copy ramps
* at 0.25 V/ms, as on the monitor bench, in a first run with the generator off, and rests at 0 V after it.
.param trip_ramp=0
vtrip trip_source 0 pwl(0 0 50u {0.55*trip_ramp} 1.05m {0.8*trip_ramp})
rtrip trip_source trip_rail 10k
xtrip trip_rail trip_stop 0 monitor

.ic v(g1)=10m v(g2)=-10m

.control
* trip of the copy, the chain idle
alterparam vin_first = 0
alterparam t_vin_step = 2m
alterparam trip_ramp = 1
reset
stop when time > 60u when v(trip_stop) > 0.3
tran 1u 1.05m 0 1u
meas tran t_trip_copy when v(trip_stop)=0.3 rise=1 from=60u
meas tran trip_copy find v(trip_rail) at=t_trip_copy
let trip_copy_mv = trip_copy*1e3
print trip_copy_mv
rusage trantime

* hold for the later runs, 10 mV under the trip
* Set here, because the measure's plot is no longer the current one once the next run starts.
let hold = trip_copy - 10m
let hold_mv = hold*1e3
print hold_mv
alterparam v_hold = $&hold

* cold step
* A 10 ns step: with 20 ns, gear once stepped into a false state of the monitor's resistor divider.
alterparam vin_first = $&vin_full
alterparam t_vin_step = 2u
alterparam trip_ramp = 0
reset
delete all
stop when v(rail) > 0.5 when v(xchip.stop) > 0.4
stop when time > 0.6m
tran 10n 0.6m 0 10n
let t_end = time[length(time)-1] + tail
if t_end < 0.33m
  let t_end = 0.33m
end
if t_end < 0.6m
  delete all
  stop when time > $&t_end
  resume
end
write stress_cold.raw
rusage trantime

* warm: the rail held under the trip until the ring runs
alterparam hold_on = 1
reset
delete all
stop when time > 0.15m when v(rail) > 0.5 when v(xchip.stop) > 0.4
stop when time > 0.6m
tran 10n 0.6m 0 10n
let t_end = time[length(time)-1] + tail
if t_end < 0.6m
  delete all
  stop when time > $&t_end
  resume
end
write stress_warm.raw
rusage trantime

* input stepped from 50 to 200 mV, the rail held as before until just after the step
alterparam vin_first = 0.05
alterparam t_vin_step = 0.2m
alterparam t_release = 0.201m
reset
delete all
stop when time > 0.201m when v(rail) > 0.5 when v(xchip.stop) > 0.4
stop when time > 0.7m
tran 10n 0.7m 0 10n
let t_end = time[length(time)-1] + tail
if t_end < 0.52m
  let t_end = 0.52m
end
if t_end < 0.7m
  delete all
  stop when time > $&t_end
  resume
end
write stress_step.raw
rusage trantime
.endc
.end
