Cold start of the whole chain from a step at the corner's input, every node at 0, run until the trip
.include $ROOT/cells/piekick.spice
.include $ROOT/benches/board.spice
.param seed_sigma=3n
* horizon of a run that never trips, and the time kept after a trip
.param horizon=0.6m tail=30u
.csparam horizon={horizon}
.csparam tail={tail}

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

* trip or horizon
* The trip needs the rail above 0.5 V as well as stop high: at power-up one packet can put the rail
* into the hysteresis window while the reference still settles, and stop may rise there.
let last = horizon + tail
stop when v(rail) > 0.5 when v(xchip.stop) > 0.4
stop when time > $&horizon
tran 20n $&last 0 20n

* tail, so that the packet across the trip and the ring's stop are kept
let t_halt = time[length(time)-1]
if t_halt < horizon
  let t_end = t_halt + tail
  delete all
  stop when time > $&t_end
  resume
end
let t_sim_ms = time[length(time)-1]*1e3
print t_sim_ms
rusage trantime

set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata coldstart.txt v(vin) v(g1) v(rail) v(xchip.vpump) v(xchip.gate) v(xchip.stop)
.endc
.end
