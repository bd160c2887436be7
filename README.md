# Piekick

Piekick is a cold-start unit on SKY130 for sensor chips fed by a thermoelectric generator (5 ohm, 60 to
200 mV). An enhanced swing ring oscillator (ESRO) of two native NMOS swings its gates well above the input
and clocks a 12-stage Dickson pump. The clamped pump output (vpump) runs a current-starved ring oscillator
(CSRO), which fires one bounded gate pulse per period into an auxiliary boost stage. The boost stage charges
a 1 nF hold rail from the generator through a 330 uH inductor, and a rail monitor stops the ring once the
rail passes its trip point.

```
 TEG 5 ohm    L1a,L1b,L2a,L2b (off chip)                     L_aux 330 uH (off chip)
 vin ──┬──────────┐                                      vin ──────┐
       │   ┌──────▼──────┐ g1,g2    ┌──────────────┐ vpump ┌──────┐ │ lx ┌─────────┐ rail
       │   │ esro        ├─────────►│ dickson      ├──────►│ csro ├─┼───►│ aux     ├──┬──► 1 nF
       │   │ 2 x nvt     │          │ 12 stages    │       │      │ gate │ switch, │  │
       │   └─────────────┘          │ + lvt clamp  │       └──▲───┘      │ diode   │  │
       │                            └──────────────┘          │ stop     └─────────┘  │
       │                                                  ┌───┴─────┐                 │
       │                                                  │ monitor │◄────────────────┘
       │                                                  └─────────┘
```

The whole chain is transistors at schematic level. Nothing is drawn yet, and the start-up model is not
built yet.

## Results

RESULTS_TABLE

## Off-chip parts

| Part | Value | Model in the benches |
|---|---|---|
| L1a, L1b (generator to d1, d2) | 0.47 mH | L with R = 2 pi f L / 20 at the ESRO frequency |
| L2a, L2b (d1 to g2, d2 to g1) | 2.2 mH | as above |
| L_aux (generator to lx) | 330 uH | L with R = 2 pi f L / 20 at the CSRO frequency |
| Hold capacitor (rail) | 1 nF | 0.1 ohm ESR, 1 Gohm leakage |
| Generator | 60 to 200 mV | source with 5 ohm in series and a 1 us edge |

The specification allows three off-chip inductors. The two-stage ESRO needs four, so Piekick uses five in
all, and this requirement is unmet (signoff/pending, `three_inductors`). The board is benches/board.spice.
Its coil resistances are set at the frequencies measured at tt and 100 mV (420 kHz for the ESRO, 140 kHz
for the CSRO).

## Blocks

| Cell | Ports | Contents |
|---|---|---|
| esro | d1 d2 g1 g2 vss | two nfet_03v3_nvt (32/0.6 um), 30 pF MIM on each gate |
| dickson | vin phi phib vpump vss | 13 nfet_01v8_lvt diodes in isolated p-wells, 12 x 16 pF MIM, 20 pF output MIM, clamp (three lvt diodes and a res_xhigh_po pull-down driving a shunt NMOS) |
| csro | vpump stop gate vss | res_xhigh_po bias, starved three-stage ring, one-shot from a bias copy, start-up hold, gate driver |
| aux | lx gate rail vss | nfet_01v8_lvt switch (160/0.35 um), diode-connected lvt NMOS (200/0.35 um) in a p-well tied to lx |
| monitor | rail stop vss | native stack reference, res_xhigh_po divider with hysteresis tap, lvt comparator, skewed output inverters |

cells/piekick.spice is the top level (ports vin d1 d2 g1 g2 lx rail vss). It holds two zero-volt ammeters,
on the csro supply and on the monitor supply. The cells carry junction areas on every MOSFET and a marked
group of estimated wire capacitances. ngspice drops the temperature coefficient of res_xhigh_po, so every
resistor string ends in a series element that puts back -2.5e-3/K (doc/design_notes.rst, Resistor drift).

Devices were sized from tables swept from the PDK (`make tables`, written to tables/ by tools/sizing.py):
gm/ID against current density for nfet_01v8_lvt, nfet_01v8, pfet_01v8 and nfet_03v3_nvt, the native's
gms/gmd against supply from 10 to 200 mV, and starved-inverter delay against supply and current, each at
tt, slow_cold and fast_hot.

## Sign-off

Piekick needs the `signoff` command installed on the machine. `signoff run signoff/piekick.toml` runs every
bench at the corners of the specification and holds each figure to its limit. Its last line is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, which CI prints. The limits are a copy of the locked file signoff/piekick.limits.toml, and
the project's own rows (the clamp limits of the plan) are in signoff/piekick.toml.

| Bench | What it runs | Figures |
|---|---|---|
| esro | whole chain, differential seed of 20 mV, 0.8 ms | phi_vpp_mv (envelope held within 5% over the last 40 cycles), f_khz beside f0_khz from C2 measured by a small-signal probe, i_in_ua |
| chain | whole chain, rail held at 400 mV until 1.1 ms, then released | t_stop_us, v_rail_peak_mv, withheld when vpump falls below 0.9 V or the phase swing below 0.7 V |
| coldstart | whole chain from rest, 100 mV step, seeded noise on the phases | v_rail_peak_mv, t_trip_ms |
| aux | chain without the monitor, stop low, rail held at 760 mV | i_rail_ua, q_packet_nc, i_peak_ma |
| monitor | rail ramped through 10 kohm, 16 mismatch samples at each corner and at 0 and 70 C | trip_rise_mv, hysteresis_mv, vref_mv |
| starter | whole chain, rail held at 400 mV, then at 760 mV | i_pump_ua, i_rail_na |
| stress | whole chain at 200 mV, from a cold step and from the rail held at 660 mV | v1v8_max_v, vnative_max_v, packet peaks, rail, lx and vpump peaks, withheld unless the gate pulses, the rail trips, the ring stops and vpump settles |
| clamp | dickson with vpump forced, phases idle | i_leak_na at 1.0 V |

The Python measurement code is in piekick/measure.py and piekick/post.py, and runs as each bench's post
script on the waveforms the deck writes into its run folder.

## Running

On a fresh machine with the PDK, ngspice and signoff installed:

```
python3 -m pip install -r requirements.txt && make startup
python3 -m pip install -r requirements.txt && make test
```

The first runs the full transistor start-up at typical and writes results/startup/startup.png (vin, vpump
and the rail). The second runs the unit tests and then `signoff run` on every configuration in signoff/,
which is what CI does (`.ci/run`). `make esro-threshold` compares the lowest input at which the ESRO
sustains with the start condition from the native's gms/gmd.

The review of the plan and its covering tests are in doc/design_review.rst, and the failures met while
designing in doc/design_notes.rst.
