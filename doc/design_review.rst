Design review
=============

The plan was reviewed against the specification before design, by reading and hand arithmetic, and a second
reading added three cases. Each finding is kept below with its failing case, its severity, the fix taken (or the
reason there is none) and the test or run that covers it. No limit of the specification was eased for any of them.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 1.2 uA starter pulls a 2.1 to 2.5 Mohm pump output to 0 to 0.44 V at typical.
     - serious
     - Every load on vpump is budgeted to 0.4 uA (0.3 uA at typical), stage capacitors are 10 to 20 pF with
       R_T at most 2 Mohm, and vpump is budgeted at 0.9 V or more.
     - esro bench (vpump with the real csro and switch as load) and the chain bench, which gives no figure when
       vpump falls below 0.9 V; the clamp bench at every corner.
   * - R2
     - Pump loading cancels the ESRO step-up: a 1.2 uA pump takes about 11 uW and leaves 0.35 to 0.5 V of phase.
     - serious
     - Same load budget, and the swing budget (0.7 V peak to peak at 100 mV) is stated with the real pump and
       starter as load.
     - esro bench, loaded by the whole chain.
   * - R3
     - One auxiliary packet of half a ring period at 200 mV carries 0.8 to 1.2 nC and takes lx to 2.0 to 2.7 V.
     - serious
     - The gate on-time comes from a one-shot in csro, starved from vpump so it shortens at 200 mV, and the
       ring runs at 90 kHz or more.
     - stress bench at 200 mV at every corner, cold and from the rail just below the trip, printing the peak
       current of every packet and the rail and lx peaks; aux bench printing charge per packet.
   * - R4
     - A plain lvt diode stack cannot keep the clamp between 1.2 and 1.9 V at every corner.
     - serious
     - Clamp budget restated (50 nA at 1.0 V at ff, 70 C; 1.9 V at ss, 0 C with 200 mV input) and built as a
       diode stack driving a shunt NMOS (case 3 below).
     - clamp bench (own row clamp_leak) and the stress bench's vpump peak (own row clamp_hold).
   * - R5
     - The chain bench could pass with no working ESRO or pump, because a preset vpump and rail run the ring.
     - serious
     - The chain bench holds the rail at 400 mV from a bench source while the real pump settles, then releases
       it, and gives no figure if vpump or the phase swing fall below budget after the release.
     - chain bench, and the test ``test_g1_open_fails_rail_lift`` (the pump's phi tied to vss by a patch
       applied to a copy). With the 4 pF pump one phase leaves vpump at 0.71 V at slow_cold and the test
       passes; with the 16 pF pump it was a listed miss.
   * - R6
     - The 60 mV ESRO figure grew from an unset seed of about 0.1 uV and moved with solver tolerances.
     - serious
     - The esro bench seeds the differential mode with 20 mV between g1 and g2, runs 0.8 ms (about 350
       cycles) and refuses phi_vpp_mv while the envelope moves by more than 5% over the last 40 cycles.
       coldstart injects a seeded noise current on each phase, its RMS set from .noise.
     - esro bench at 60 mV at every corner (prints envelope_pct); coldstart at typical.
   * - R7
     - The reference's mismatch alone (about 5.3% sigma) overran the trip window.
     - serious
     - Reference mismatch budget of 2% at 3 sigma, with gate areas of 6 um2 (svt) and 15 um2 (lvt or native).
     - monitor bench, 16 mismatch samples at each corner and at 0 and 70 C, printing vref_mv beside the trip.
   * - R8
     - The specification allows three off-chip inductors, the two-stage ESRO needs four.
     - serious
     - None yet. The five-inductor ring is built because its equations and start condition are known.
     - signoff/pending (three_inductors) and the datasheet.
   * - m1
     - A 5 pF stage capacitor breaks the R_T budget.
     - minor
     - Stage capacitors are 10 to 20 pF.
     - esro bench (frequency) and cells/dickson.spice.
   * - m2
     - Ideal stand-ins (a fixed sink for the csro, a Thevenin pump) hide R1 and R2.
     - minor
     - Every chain bench drives a block from its real previous stage. The aux bench leaves the monitor out,
       because a rail held at 760 mV would stop the ring, and ties stop low.
     - bench decks in benches/.
   * - m3
     - C dV/dt at 600 mV means nothing, since the rail crosses it within one packet.
     - minor
     - The model's agreement is taken on the average current over at least 10 ring periods with the rail held at
       600 mV, and the model's figure is the charge per packet at 600 mV times the ring frequency, less the
       monitor and the leakage. The packet charge is measured at 400 and 760 mV only.
     - model bench at tt (row model_agreement), its rail600 deck and ``test_agreement_current_over_whole_periods``.
   * - m4
     - res_xhigh_po loses its temperature coefficient in ngspice.
     - minor
     - Put back in every cell (case 1 below).
     - ``test_every_xhigh_po_carries_the_drift``.
   * - m5
     - One packet at power-up can put the rail into the hysteresis window while the reference settles.
     - minor
     - coldstart takes the trip only from a stop edge with the rail above 0.5 V.
     - coldstart bench and its post script.
   * - m6
     - Pump diode reverse voltage follows the phase swing, not the clamp.
     - minor
     - The stress figure covers every 1.8 V device of the netlist, pump diodes included.
     - stress bench.
   * - m7
     - A fault on the model bench reruns the model at every corner.
     - minor
     - The model bench runs three block decks (front end 1.3 ms, starter 2.3 ms, monitor 1.5 ms of simulated
       time) and, at tt alone, the chain for 0.5 ms. It took 5 minutes at tt on a loaded machine.
     - model bench; planted fault tests/faults/starter_hold_resistor.patch on model_startup.
   * - C1
     - The resistor drift is left to hand margins while budgets equal the row limits. At fast_hot the bias
       resistance is 11% below the simulated one, so the auxiliary current falls by about 11%. At slow_cold and
       200 mV the one-shot is 7% longer and the packet grows by about 14%.
     - serious
     - Every res_xhigh_po string of a schematic cell carries 1 - 2.5e-3 (T - 27) through a source driven by
       its own current, so every bench carries the drift. The drawn pump's clamp resistor keeps its 27 C value
       in the extracted runs, which errs on the safe side for both clamp limits (design notes, Clamp resistor
       drift).
     - ``test_every_xhigh_po_carries_the_drift`` and every bench at slow_cold and fast_hot; clamp bench with and
       without the drift at slow_cold and fast_hot.
   * - C2
     - The stress rows pass when the chain does not run at 200 mV, because a dead chain sees no stress.
     - serious
     - The stress bench gives no figure unless, in each of its two runs, the gate pulses, the rail trips the
       monitor, the ring stops for three periods and vpump has settled.
     - stress post script and ``test_stress_withholds_figures_of_a_dead_chain``.
   * - C3
     - A plain diode stack cannot meet both clamp limits: sized for 50 nA at 1.0 V it sinks only 0.5 to 1 uA at
       1.9 V, while the pump delivers about 3 uA there at 200 mV.
     - serious
     - The diode stack with a res_xhigh_po pull-down drives the gate of a wide shunt NMOS from vpump to vss.
     - clamp bench (own row clamp_leak, at every corner) and own row clamp_hold on the stress bench's vpump.
   * - L1
     - The loaded phase swing stays at 0.53 to 0.61 V against the 0.7 V budget, so the chain bench gives no
       figure for rail_trip_time and rail_lift. The pump clamps the phases near VD + vpump/12 + I/(f C),
       with a 0.43 V diode drop and only 60 mV of droop on 16 pF stages.
     - serious
     - Stage capacitors of 4 pF and lvt diodes of 0.42/2 um raise the clamped swing (Loaded phase swing,
       attempts 4 to 6). The plan's 10 to 20 pF stage range no longer applies, because it assumed a Thevenin
       pump, and the measured load line replaces it.
     - chain bench at every corner, with its 0.7 V guard unchanged.
   * - L2
     - The one-shot's width is C Vgs / ((vpump - Vgs)/R), so it spans 8.0 us at slow_cold to 2.3 us at
       fast_hot, and aux_current misses at fast_hot while the first packets at 200 mV take lx to 2.0 V.
     - serious
     - The starter is biased by a self-biased Vgs/R loop with a start-up device, and the timing capacitor
       charges from a copy of that current to a detector's threshold, so the width follows R C and not vpump.
       A fixed width still doubles the peak current at 200 mV, so the plan's 0.45 nC packet and 1.0 mA peak
       cannot both hold (signoff/pending).
     - aux and stress benches at every corner; csro_startup bench (own row csro_startup_ring) from vpump
       ramps of 10 us and 1 ms.
   * - L3
     - When stop pulls r3 low in a few nanoseconds, the channel charge of the strongly-on xn1 goes into r1,
       which swings to -0.32 V and puts 2.13 V across xp1 at slow_cold. Confirmed from the drain current of
       xn1 on the block bench (0.59 uA into n1, about 21 fC).
     - serious
     - The stop pull-down is starved by a copy of the bias current (xnss), so r3 falls slowly and r1 stays
       at -0.05 V or above.
     - stress bench at every corner (stress_1v8).
   * - L4
     - At fs, 70 C the rail monitor's lvt pull-up holds stop high from a rail of 0.1 to 0.22 V, so a chain
       whose rail rests there stalls. After the fix its rising trip at that crossing sits at 600 to 604 mV,
       and goes under the 600 mV limit with mismatch.
     - serious
     - svt pull-up on stop and a balanced first inverter (design notes, Stop at a low rail at fs, 70 C). The
       trip spread at the sf and fs crossings comes from the native reference and stays open.
     - signoff/crossed.toml: own rows trip_rise_crossed and hysteresis_crossed (16 samples at fs, 70 C and sf,
       0 C) and clamp_leak_crossed; crossed-corner runs in the design notes.
   * - L5
     - The specification asks for a rail lifted to 600 mV from 0 to 70 C, but only typical was shown from a
       cold step.
     - serious
     - Own row cold_start_corners on the coldstart bench at slow_cold and fast_hot.
     - coldstart bench, with t_trip_ms printed.
   * - M1
     - The reference's Thevenin pump (equations 11 to 13, R_T from equation 12) does not describe the built pump.
       At tt and 100 mV, equation 12 gives R_T = 6.7 Mohm, while the measured output falls only from 332 to
       271 nA between 0.1 and 1.3 V (a slope of 19 Mohm), and the clamp takes over above 1.4 V (model bench,
       clean-clone CI run).
     - serious
     - The model takes the pump as its measured load line at nine vpump levels from 0.1 to 1.7 V, linear
       between them, and prints R_T beside the line's slope in its log.
     - model bench (front-end deck) at every corner; ``test_load_line_extends_beyond_its_end_levels``.
   * - M2
     - vpump charges more than the 20 pF output capacitor. Each stage node rises by its share of vpump, and its
       charge passes every diode before it, so the stages add C sum(k^2) / (N (N + 1)), 16.6 pF for 12 stages
       of 4 pF. With the 20 pF output capacitor alone the model at tt trips at 0.094 ms, against 0.147 ms
       with the stages and 0.16 ms on the transistors (coldstart bench).
     - serious
     - The front-end deck ramps vpump at 5 V/ms and takes the charged capacitance from the current that the
       ramp draws off the static line below the clamp's knee (38.6 pF at tt against 20 + 16.6 pF by the
       argument above).
     - model bench; ``test_frontend_figures_of_a_known_front_end`` and ``test_stage_charge``.
   * - M3
     - A ten-times slip in the timing capacitor or the switch width cannot move model_startup past 5 ms. The
       rail takes about 25 us of the 0.15 ms start at tt, and a hand estimate with a tenth of the on-time (a
       hundredth of the packet energy) still gives under 3 ms.
     - minor
     - The planted model fault is a slip that stops start-up: the start-up hold's resistor typed 700 um long
       instead of 7000 um.
     - [[fault]] tests/faults/starter_hold_resistor.patch on model_startup.
   * - P1
     - The coldstart deck ran a fixed 0.4 ms whatever the input, so the 50 mV stretch figure (0.21 mV)
       measured the window, and no start slower than 0.4 ms could be shown.
     - serious
     - The deck stops its transient 30 us after the monitor trips (rail above 0.5 V and stop high at once), or
       at a horizon of 0.6 ms in the sign-off and 5 ms in ``make start60``, and prints t_trip_ms.
     - coldstart bench (rows cold_start, cold_start_corners, cold_start_60mv and the 50 mV stretch row);
       ``make start60``; the coldstart tests in tests/test_post.py.
   * - P2
     - The one-shot is unbounded below the bias's working range: the first gate pulse at tt is about 17 us
       wide with vpump near 0.45 V, against 4.2 us once running, and at 60 mV the starter lives there.
     - serious
     - Not fixed. The starter_low bench measures the widest pulse of a cold ramp and of rising levels
       against the pulse at 1.5 V, and three redesign attempts are recorded (design notes, Starter attempts
       at 60 mV). The one-shot's switch is now lvt, which cut the widest pulse at tt from about 19 to about
       5 times the pulse at 1.5 V but not to 1.1.
     - own rows starter_width_60mv and starter_width_60mv_crossed (listed); stress bench's widest pulse.
   * - P3
     - The warm stress run started the rail at 600 mV, under every trip of the slow_cold spread, so the packet
       that crosses the trip from just under it was never simulated.
     - serious
     - The stress deck reads the corner's own trip from a copy of the monitor on a slow ramp, holds the
       rail 10 mV under it, and adds a run that steps the input from 50 to 200 mV. That run first put lx at
       1.961 V at slow_cold, because the one-shot's svt switch let the ring end the first pulse. The switch
       is now lvt, and lx peaks at 1.876 V there.
     - stress_1v8 and stress_native at every corner, worst over the three runs.
   * - P4
     - The clamp's diode stack, pull-down and shunt close a loop on vpump that had no stability run.
     - minor
     - clamp_step bench: the front end at 200 mV with vpump in the clamp's regulation and a 0.3 uA load step
       on and off; it shows no ringing at slow_cold and fast_hot.
     - own row clamp_ringing.
   * - N1
     - A width budget of 2.8 to 6.0 us at every corner allowed a 6 us pulse at ff, 70 C, which lifts the rail
       from 0.70 V to about 1.7 V at 200 mV.
     - serious
     - The width at each corner must stay within 10% of its width at the clamp, at every vpump from the
       lowest running level up, and the 200 mV packet is judged from just under the trip and after a 50 to
       200 mV step.
     - own rows starter_width_60mv and starter_width_60mv_crossed (listed); stress_1v8.
   * - N2
     - The 60 mV charging budget assumed a gate drive that the chain does not reach, and the model scaled
       100 mV packets down as the input squared.
     - serious
     - The aux bench runs at 60 mV with the real front end and starter into a rail held at 600 mV, and the
       model bench runs its starter deck at 60 and 100 mV and solves vpump from the pump's line at each
       input.
     - own rows aux_current_60mv and aux_current_60mv_crossed (listed: 0.28 uA at tt); model bench;
       ``make sweeps``.
   * - N3
     - The native's worst corners (sf and fs) were missing from the 60 mV budgets.
     - serious
     - The pump's load line at 60 and 50 mV was measured at the three corners and the four sf and fs
       crossings before the starter was sized (fs at 0 C gives the least, 28 nA at 0.7 V), fs at 0 C joined
       the crossed corners, and every 60 mV row of the starter and the charging runs at the four crossings.
     - pump_line bench; signoff/crossed.toml.
   * - D1
     - The stress figures come from a start seeded on g1 and g2, and the hysteresis from a 0.25 V/ms ramp
       that the comparator lags.
     - minor
     - The datasheet and README state both conditions beside the tables.
     - stress and monitor benches.
