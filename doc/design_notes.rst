Design notes
============

Each failure met while designing, with its cause and the fix taken. Figures are schematic figures from the
development runs named in each note.

Resistor drift
--------------

The kit's res_xhigh_po has its body as a behavioural resistor, so ngspice ignores the model's temperature
coefficient, and 0, 27 and 70 C give the same 258 kohm for a 0.35 x 35 um resistor. Scaling the length by an
expression in ``temper`` stops the deck with "Undefined parameter [temper]", because the kit subcircuit's
parameters are evaluated before the temperature is known. The first fix ended every string in a plain series
element of ``R (rtc - 1) + 1 ohm``, with ``rtc = 1 - 2.5e-3 (T - 27)``. Above 27 C that element is negative,
and at fast_hot the node between it and the kit resistor (which carries the resistor's parasitic capacitance)
saw a net negative conductance. The clamp's sense node ran away and vpump rose to 10 V within 100 us. Every
string now has a zero-volt source in series and a behavioural current source across it that adds
``I (1/rtc - 1)``, so the string conducts ``1/rtc`` times its kit current. This gives 275, 258 and 230 kohm at 0,
27 and 70 C for the resistor above, and no node sees a negative conductance.

Sizing tables
-------------

The first starved-inverter sweep put an ideal current source under the pull-down. With the input low it forced
1 nA through an off transistor and pulled the tail and the output below ground, so the delay measure found no
edge. The pull-down is now starved by a mirror of the current, as in the ring.

Rail monitor
------------

Trip measure near 0 V
   The first full run gave a rising trip of 0.4 mV at fast_hot, 70 C. The measure took stop as asserted when
   it passed half the rail, which any few millivolts do while the rail is still near 0 V. Stop now counts as
   asserted above half the rail and never below 0.15 V, well under the threshold of the NMOS it drives.

Hysteresis switch leakage
   The trip sat 26 mV low at ff, 70 C. The lvt PMOS that shorts the hysteresis units (1/0.5 um) leaked about
   6 nA with zero gate drive across 3.4 Mohm. Its length went to 1 um.

Comparator tail
   The hysteresis widened to 125 mV at ss, 0 C and the supply current rose to 190 nA at ff, 70 C. The tail was a
   copy of the reference current, which spans about 38 times over the corners, so the comparator was slow at ss
   and lagged a 1 V/ms ramp. The tail is now a res_xhigh_po string, and the bench ramps at 0.25 V/ms through the
   trip windows.

Output at a low rail
   With the rail near 0.18 V, stop sat at 45% of the rail because nothing was biased and both inverters sat
   mid-rail. The output inverters were skewed toward stop low, which left stop at 8 mV at typical. Only the
   stop inverter keeps that skew now (next note).

Stop at a low rail at fs, 70 C
   At the crossed corner fs, 70 C (development run of the monitor bench, schematic, one sample) stop rose
   with the rail from about 0.1 V and fell again near 0.22 V, so the bench saw a rising trip at 162 mV. A
   chain whose rail rests in that window would stop its own ring and stall. The kit's fs corner moves the
   lvt PMOS threshold by 155 mV against 27 mV for the lvt NMOS, so the weak lvt pull-up of the stop inverter
   leaked past its pull-down at a gate drive of 0.19 V. The pull-up is now an svt pfet_01v8 (0.42/2 um),
   whose threshold moves by 37 mV there. That alone left the hysteresis at 41 mV at fs, 70 C: the first
   inverter, skewed toward a high threshold, only switched once the comparator output came within a few
   tens of millivolts of the rail, where the load PMOS is out of saturation and the comparator has little
   gain. Both devices of the first inverter are now 1/1 um, and the hysteresis there is 68 to 78 mV over 16
   samples.

Trip spread at the sf and fs crossings
   The kit moves the native's threshold by 43 mV at sf and fs against 20 mV at ss and ff, so the reference
   spans 369 to 443 mV at 27 C over the five process corners (408 mV at tt, DC sweep of the reference
   alone). With the fix above, the rising trip at fs, 70 C, high passives spans 584 to 610 mV over 16
   samples, under the 600 mV limit, and 735 to 758 mV at sf, 0 C (signoff/crossed.toml, schematic). A
   second attempt widened the natives to 4 um, made the diode 1/2 um and moved the tap to 13/19, which
   cut the reference's process spread from 18% to 13% and put every trip between 621 and 746 mV, but the
   higher reference (465 mV) left the comparator no headroom at sf, 0 C, where the hysteresis fell to 28
   to 38 mV. That attempt was dropped. The crossed trip row stays open in signoff/pending.

Front end
---------

Well diodes in the pump
   With the kit's pw2dn and ps2dn diodes on every pump diode cell, the ESRO loaded by the pump never settled
   into its anti-phase mode. The gates swung 3 to 4 V peak to peak nearly in phase, the drains rang at 6 to
   7 MHz with peaks of 4 to 6.6 V, and runs stopped with "timestep too small" or hung. Taking the well diodes
   out (development runs at tt, 100 mV, 200 us) gave a clean anti-phase oscillation of 0.47 V peak to peak.
   The pw2dn model steps from nothing to 0.37 mA between 0.6 and 0.7 V, which is not a junction of that
   size. The well junctions of the pump diodes, the clamp and the rail diode are now kept as estimated
   capacitance. In forward bias the MOS diode conducts before the p-well junction, and the deep n-well to
   substrate junction is always reversed.

Solver hang and false steps
   With res_xhigh_po in the clamp, the gear transient stopped advancing and repeated "Reference value"
   without end. With the well diodes gone the decks ran through with gear, but the stress run at tt and
   200 mV then jumped within one step, during a gate pulse at 348 us, to a state with the monitor's divider
   nodes at about 1e3 V and later 1e7 V. The kit's res_xhigh_po has a voltage coefficient that turns its body
   negative above about 1 kV, so a Newton step that overshoots can settle there. The trapezoidal method
   ran that window cleanly but, in the full stress runs, left 4 to 6 V on the floating node between the
   stacked NMOS of the starter's NAND, so it was dropped again. With gear and a 10 ns step the window ran
   cleanly, so the project keeps gear and the stress bench, the only one that showed the jump, steps at
   10 ns over shorter runs (0.6 ms cold, 0.3 to 0.7 ms warm).

Loaded phase swing
   The plan budgets 0.7 V peak to peak on the phases at 100 mV with the pump and starter as load. The first
   three attempts were 1 ms development runs at tt with a 4 Mohm load on vpump:

   1. Natives from 16 to 32 um: 0.506 to 0.539 V, vpump 0.80 to 1.01 V.
   2. Stage capacitors from 16 to 12 pF: 0.506 to 0.509 V, no gain.
   3. 30 pF of MIM on each gate with the 32 um natives: 0.566 V, vpump 1.20 V, ESRO at 415 kHz.

   The third was built, with 16 pF stages and 4/0.35 um diodes. In the chain it gave 0.58 V at tt, 0.61 V at
   slow_cold and 0.53 V at fast_hot, so the chain bench withheld rail_trip_time and rail_lift although vpump
   (1.09 to 1.43 V) met its own budget.

   The pump does not load the phases like a resistor. It clamps them. A diode conducts only while the stage
   below it leads the stage above by more than its drop, so the phase swing settles where the pump's charge
   just matches what the ESRO can push into it. That is about VD + vpump/12 + I/(f C), with VD the diode's
   drop, I the pump's output current, f the ESRO frequency and C a stage capacitor. The ESRO, which swings
   1.51 V alone, is close to a current drive at this point. With the clamp taken out and vpump forced at 1.3 V
   (front end alone at tt, 100 mV, 1.2 ms, 20 mV differential seed, schematic), 16, 8 and 4 pF stages gave
   0.596, 0.633 and 0.725 V while the pump's output stayed at 0.41 to 0.42 uA. With 16 pF and 4/0.35 um
   diodes the last term is only 60 mV and the drop about 0.43 V, so the phases were pinned near 0.6 V
   whatever the ESRO could do. The stage capacitors' bottom plates hang on the phase lines and only retune
   the tank. A body on the cathode would raise the drop, but it would forward-bias the drain junction once
   the reverse voltage (about 0.9 V) passes 0.6 V, so every diode keeps its p-well on the anode (not
   simulated). Where vpump reaches the clamp, the surplus goes into the shunt and the phases stay pinned at
   the clamp's level.

   Three more attempts raise the clamp level. The front-end runs below load vpump with the real csro (stop
   low, 0.5 pF on its gate) or with 4 Mohm, and are schematic.

   4. Stage capacitors alone, 4/0.35 um diodes, 4 Mohm: 4 pF gave 0.730 V at tt, 0.706 V at slow_cold and
      0.752 V at fast_hot, and 3 pF gave 0.791 V at tt. The last term grows with the ESRO's current, which
      doubles at 200 mV, so 3 pF swung 1.79 V at tt and 2.00 V at fast_hot and 4 pF 1.81 V at fast_hot,
      over the 1.7 V budget.
   5. Diodes alone at 16 pF, at tt with 4 Mohm: 1/0.35, 0.42/0.35, 1/1 and 0.42/2 um gave 0.666, 0.684,
      0.675 and 0.770 V. A fixed drop is added at both ends of the input range, so 0.42/2 um swung only
      0.98 V at 200 mV at fast_hot, but it drops with temperature (0.737 V at fast_hot) and at slow_cold
      the pump then carried only 0.25 uA (vpump 1.01 V).
   6. Both, 4 pF stages and 0.42/2 um diodes, with the real csro: 0.819 V at tt, 0.826 V at slow_cold and
      0.809 V at fast_hot, vpump 1.32, 1.40 and 1.10 V, ESRO at 486, 470 and 500 kHz. With 4 Mohm at 200
      mV the swing is 1.37 V at tt and 1.52 V at fast_hot, and the diodes' reverse voltage at most 1.38 V.

   The sixth is built. The project's benches give these schematic figures (``signoff sim``, one bench and
   corner a run):

   ============================== ========== ========== ==========
   Figure                         tt         slow_cold  fast_hot
   ============================== ========== ========== ==========
   chain, phi_vpp_min_v           0.769      0.778      0.750
   chain, vpump_min_v             1.225      1.295      1.021
   chain, t_stop_us               14.1       14.3       28.9
   chain, v_rail_peak_mv          720        778        753
   esro at 60 mV, phi_vpp_mv      616        599        593
   esro at 60 mV, f_khz           511        490        531
   clamp, i_leak_na                                     25.5
   stress at 200 mV, vpump (V)               1.780      1.357
   stress at 200 mV, native (V)              1.483      1.388
   stress at 200 mV, 1.8 V (V)               2.184      1.564
   ============================== ========== ========== ==========

   The worst 1.8 V device at slow_cold is still the starter's first ring PMOS (Ring node undershoot). At tt
   the ESRO runs 16% above the 440 kHz that sets the coils' resistance, inside the 20% that the board allows,
   and 21% above it at fast_hot. The higher swing costs solver time. A front-end run at tt rejects 18,400
   timepoints against 1,800 with the old pump, and the chain now takes 9.4 to 9.7 minutes, within the bench's
   10 minutes. Two chain runs at tt and one at fast_hot ran out of that time while the machine was loaded. The
   same chain deck at fast_hot, run in ngspice outside signoff with the same models, gave 0.803 V, vpump 1.08
   V, 31.6 us and 739 mV after 588 s of analysis, so the smallest swing after the release moves by about 50 mV
   with the solver's path.

   The stage capacitors lie outside the plan's 10 to 20 pF, and 12/(f C) is about 6 Mohm. That range was set
   for a Thevenin source, which does not describe this pump. What counts is the measured load line, with the
   clamp out and vpump forced (front end, schematic):

   ========== ========== ===================== ===================
   Corner     vpump (V)  Phase swing (V pk-pk) Pump output (uA)
   ========== ========== ===================== ===================
   tt         1.3        0.818                 0.309
   slow_cold  0.9        0.791                 0.265
   slow_cold  1.5        0.833                 0.244
   fast_hot   0.9        0.798                 0.396
   ========== ========== ===================== ===================

   Note that the ESRO hands the pump about the same power at slow_cold either way (2.5 uW, 0.351 uA at
   0.585 V with the old pump at 0.9 V), so the higher swing costs output current there. The pump covers
   the csro at slow_cold (0.22 uA) but not the plan's 0.4 uA load budget. Natives of 48 um raised it to
   0.298 uA at 0.9 V and pushed the 200 mV swing at fast_hot to 1.63 V, and were not taken.

Cold-start seed
   The first coldstart deck ran .noise with the generator as input, which has no AC value, so ngspice made no
   noise plot and the run failed. The seed current source itself is now the noise input, and the deck sets
   the seed's RMS to the input-referred noise current at g1 (3.3 nA at tt) before the transient.

Starter
-------

The starter's bias is a Vgs/R loop. xm1 holds vr at its own gate-source voltage, a native follower (xm2)
puts vr across xrb, and xmpb mirrors vr/R back into xm1 and into every other copy. During each pulse the
timing node x charges from one copy, and a detector (xnd) ends the pulse once x passes a little above vr,
so the width follows xrb times xcx rather than Vgs or vpump. In a DC sweep of the cell alone the bias gives 20.0, 19.8
and 19.3 nA (current of the kit resistor) at tt, slow_cold and fast_hot, flat within 3% from 0.7 V of vpump
at tt and 0.9 V at slow_cold up to 1.9 V. The ring is starved from the same current. In the starter run at
tt the running starter draws 0.19 uA from vpump, and the stopped unit 72 nA from the rail. In the coldstart
run at tt the rail reaches 863 mV and trips the monitor 0.16 ms after the step. These two figures and the
tables below come from the clean-clone CI run, with esro and dickson extracted and the starter at schematic
level.

The csro_startup bench runs the cell loaded by the auxiliary stage, the board's L_aux and the hold
capacitor (rail held at 760 mV through 1 kohm), with vpump ramped through 1 Mohm onto 20 pF in 10 us and
in 1 ms. Both ramps start the bias and the ring, and give the same figures within 3%. The figures once
running, from the slow ramp (schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - On-time (us)
     - Ring (kHz)
     - Supply current (uA)
     - vpump (V)
   * - tt
     - 4.25
     - 135.9
     - 0.184
     - 1.21
   * - slow_cold
     - 6.01
     - 110.4
     - 0.159
     - 1.24
   * - fast_hot
     - 2.82
     - 171.5
     - 0.258
     - 1.13

Gate high at low vpump
   While vpump rose from 0.35 to 0.85 V the gate sat high for 64 us. Below about 0.6 V the svt PMOS logic lost
   to the NMOS in subthreshold, so the NAND read low. A start-up hold (a copy of the bias current against
   52 Mohm, an inverter with an lvt pull-up, and lvt pull-downs on the ring and the driver) keeps the ring and
   the gate low until the bias runs. The same hold signal starts the bias. The native follower already
   conducts at zero gate-source voltage, and while okn is high xsu also draws current out of pb, so the
   start does not rest on leakage. A run without xsu was not made.

One-shot spread
   The first one-shot charged x from (vpump - Vgs)/R up to one Vgs, so its width C Vgs R / (vpump - Vgs)
   followed Vgs twice and vpump once. It ran from 8.0 us at slow_cold to 2.3 us at fast_hot at 1.0 V, and
   aux_current fell to 8.96 uA at fast_hot. With the Vgs/R bias the width follows xrb times xcx, but an RC
   width still spreads about 2 to 1 over the corners, because res_xhigh_po moves by 15% with its corner, the
   MIM by 11%, and the drift put back by hand takes another 11% off at 70 C. The detector is 16 times weaker
   than xm1 and trips about 0.1 V above vr, which is a larger share of vr where vr is low (0.27 V at fast_hot
   against 0.37 V at slow_cold). On the csro_startup bench the width at slow_cold with vpump at 2.0 V is now
   1.84 times the width at fast_hot and 100 mV (5.6 us against 3.0 us), against about 1.96 with a detector
   equal to xm1 (scaled to the same xcx).

   That still leaves a narrow window. The packet that crosses the trip at slow_cold and 200 mV sets the upper
   end through lx, and aux_current at fast_hot the lower end. In the stress runs at slow_cold and 200 mV
   (schematic) lx reached 2.03 V with xcx at 280 fF and a detector equal to xm1, and 1.97 V with 210 fF and
   the weak detector, so xcx was set to 200 fF on the 16 pF pump. With the 4 pF pump and the core extracted,
   vpump at slow_cold rises to 1.78 V at 200 mV, the switch turns on harder, and the first full signoff run
   gave lx 1.981 V there, over the 1.95 V row. xcx is now 185 fF, which took lx to 1.90 V and left aux_current
   at 13.9 uA at fast_hot (clean-clone CI run, extracted esro and dickson):

   .. list-table::
      :header-rows: 1

      * - Run (CI)
        - tt
        - slow_cold
        - fast_hot
      * - aux: i_rail_ua
        - 20.6
        - 28.8
        - 13.9
      * - aux: i_peak_ma
        - 1.05
        - 1.40
        - 0.74
      * - aux: ring_khz
        - 135
        - 110
        - 175
      * - stress at 200 mV: v1v8_max_v
        - 1.61
        - 1.90
        - 1.37

   The plan's 1.0 mA peak at 100 mV is missed at fast_hot (0.74 mA), and no fixed width could meet it together
   with the 0.45 nC packet at 200 mV, even at one corner. A fixed width doubles the peak current when the input
   doubles, and the charge into the rail goes with its square. Scaled from an aux run at tt with the 200 fF
   capacitor and the 16 pF pump (1.07 mA and 0.159 nC into 760 mV, schematic), a pulse that gives 1.0 mA at 100 mV carries about 0.6 nC at 200 mV. Ending the pulse
   at a peak inductor current would meet both, but it needs lx at the starter, which is not one of its ports.

One-shot switch
   With the stress bench's input step from 50 to 200 mV (rail held 10 mV under the trip), the first packet at
   slow_cold was 6.29 us wide against 5.8 us at the clamp and took lx to 1.961 V (``signoff sim
   signoff/piekick.toml stress --corner slow_cold --at vdd=0.2``, esro and dickson extracted). A timing capacitor
   of 170 fF left that packet exactly as wide, so the one-shot was not ending it. The ring was. In the saved
   waveform x charged at 13 nA instead of the bias's 20 nA, because the svt switch xpo2 (0.42/0.5 um) sits on
   the copy's drain and had only about 0.5 V of gate drive with vpump near 0.9 V, so x never reached the
   detector before r3 fell. The switch is now an lvt PMOS of 1/0.35 um. With the 185 fF capacitor the widest
   pulse at slow_cold is 5.70 us in all three runs and lx peaks at 1.876 V (same command). The width is about
   10% shorter at every vpump, because the old switch also slowed x at 1.2 V: the csro_startup bench gives
   5.40, 3.82 and 2.57 us at slow_cold, tt and fast_hot (6.01, 4.25 and 2.82 us before), and the aux bench at
   fast_hot gives 11.7 uA (13.9 uA before). These are schematic runs of the starter.

   The change cost the 60 mV start at fast_hot. With the svt switch the coldstart bench tripped 1.66 ms after
   a 60 mV step there. With the lvt switch ``make start60`` saw vpump peak at 0.52 V and no gate pulse in its
   3 ms, and the starter_low bench in the sign-off run put the loaded level 108 mV under the lowest running
   level at fast_hot (21 mV before). The likely cause, not yet confirmed by a run, is the lvt switch's
   leakage at 70 C with zero gate drive: while the hold keeps r3 low, xno holds x at ground, so the copy xpo1
   can now pass its current through the switch into xno, and the held starter draws that much more from a
   pump that gives about 100 nA. Gating the copy off while the hold is on, or a longer switch, would remove
   that path. Neither was simulated in this landing, and the locked stress row was put first.

Wide first packets
   The first pulses after the hold releases were 8 to 10 us wide, because the first one-shot was starved
   from a vpump of only 0.75 V. The width no longer follows vpump. In the stress run at slow_cold and 200 mV
   (schematic) the first packet after the cold step is 6.1 us wide at a vpump of 0.89 V, against 5.8 us for
   the packets with vpump at 1.7 V. The 0.45 nC budget is still missed at 200 mV, for the reason given under
   One-shot spread.

Ring node undershoot
   In the stress run, r1 swung to -0.28 V (tt) and -0.32 V (slow_cold) when stop pulled r3 low, which put 1.94 V
   and 2.13 V across the first ring PMOS. We reproduced it on the csro_startup bench at slow_cold with vpump at
   1.84 V, stop rising in 5 ns while r3 was high and r1 low, with the drain current of xn1 saved. The stop
   device (1/0.5 um, 2.96 uA) took r3 from 1.83 V to 0.1 V in 20 ns. xn1 (1 x 2 um, strongly on, about 21 fC
   of inversion charge) coupled its source node n1 down to -0.20 V, then conducted up to 0.59 uA from r1
   into n1 while its gate was still above threshold. r1 reached -0.28 V, 2.12 V below vpump. So the cause is
   the channel charge of xn1 released by a fast gate edge into the weakly held n1 and r1.

   Stop now pulls r3 down through a starved device (xnss, twice the bias) with the switch below it, so r3
   falls at about the pace of a ring edge. On the same bench r1 stays above -0.06 V at every corner, and in
   the stress run at slow_cold and 200 mV (schematic) above -0.04 V. The first ring PMOS then sees at most
   1.81 V there.

First packets at slow_cold
   At slow_cold and 200 mV the first packet after the start-up hold peaked at 3.3 mA, lifted the rail from 0
   to 1.51 V and took lx to 2.0 V. In the stress run with the present starter (schematic) it peaks at 2.51 mA,
   lifts the rail from 0 to 1.08 V and takes lx to 1.56 V (200 fF, 16 pF pump). The worst packet is now the
   one that crosses the trip from a rail held at 600 mV. In the clean-clone CI run (185 fF, extracted core) it
   takes the rail to 1.41 V and lx to 1.90 V, 49 mV under the limit.

Hold inverter crowbar
   With the hold copy xpok at 1:1 of the new bias, ok sat at 0.64 V at fast_hot, too low to turn off the lvt
   pull-up of the hold inverter. That device drew 179 nA, and the starter 0.42 uA on the csro_startup bench.
   xpok is now twice the bias, so ok sits near vpump, and the starter draws 0.26 uA there.

Stop limiter order
   The first starved stop put the switch on r3 and the limiter below it. The node between them sat at 0 V and
   took its charge from r3 as soon as the switch closed, so r3 still fell in 100 ns and r1 reached -0.13 V at
   tt on the csro_startup bench. The limiter is now on r3 and the switch below it.

Ring clipping the pulse
   With the ring still on the old (vpump - Vgs)/R bias, the ring at fast_hot ran at 201 kHz on the
   csro_startup bench, and r3 fell before the one-shot ended (on-time 3.5 us against 3.8 us). The ring now runs
   on the Vgs/R current, and the two fast edges of its low phase (xp1s, xn2s) carry four times the bias, so
   r3 is high for about 85% of each period.

Detector charge into dn
   Once x charged on to vpump after the trip, xnd was fully on at the reset and its channel charge pushed dn
   to below ground, which put 2.09 V across xpg2 in the stress run at slow_cold and 200 mV. x now charges only
   while the pulse is on (the switch is driven by gn) and rests just above the trip. With a 1 x 4 um detector
   its gate still coupled dn down to -0.19 V at the reset, because the device sat in triode with dn near
   0 V, and xpg2 saw 1.97 V. The detector is now 0.42 x 1.68 um, and dn stays above 0 V.

Benches
-------

Held rails
   In the first stress run at fast_hot the rail was held at its level from t = 0. The operating point found a
   false state in which the monitor's divider nodes sat near 1e8 V and the rail drew 1.4 mA from the hold, and
   the run fell apart at the release. Every hold source now ramps up from 0 V, so the operating point is the
   trivial one with every node at 0.

Warm stress hold
   The warm stress run first held the rail at 660 mV, above the rising trip at slow_cold (about 650 mV), so the
   ring never ran and the run had nothing to show. It then held the rail at 600 mV, the lowest trip the
   specification allows, which is under every trip of the slow_cold spread, so the packet that crosses the trip
   from just under it was never simulated. The hold now follows the corner's own trip (Stress trip search,
   below).

Planted g1 fault
   With the pump's phi input tied to vss, the chain at slow_cold with the 16 pF pump still held vpump at
   1.21 V (1.43 V without the fault) and a phase swing of 0.59 V, so the fault was not caught by its own
   effect and the test stood as a listed miss. With the 4 pF pump (run of ``tests/test_faults.py`` on the
   extracted core) one phase leaves vpump at 0.71 V, under its 0.9 V budget, and the ring slows to a 154 us
   period, so the chain bench gives no figure and the test passes. Once the core was drawn, the test first
   xfailed in 3 s: its patched copy leaves build/ out, so the copy had no GDS and the bench never ran, and
   the xfail marker hid that. The copy now runs ``make gds``, and the test fails, rather than standing as a
   listed miss, when the chain bench prints nothing at all.

Reading signoff sim output
   The threshold tool and the planted-fault test first looked for lines "esro.name = value", but signoff sim
   prints a run as "esro tt vdd=0.02: name=value, ...", so the tool found no run and the fault test's first
   check passed on an empty dictionary. Both now read that line through one function,
   ``piekick.post.sim_figures``, which has its own test.

Bench run time
   With the new pump the chain bench took 9.4 to 9.7 minutes at 20 ns steps against its 10-minute time-out,
   and the extracted core added about 10%. The front end now settles within 3% by about 0.4 ms at tt and
   0.5 ms at slow_cold, so the chain and starter benches release their rail holds at 0.6 ms in place of 1.1
   ms, and the chain, starter, aux and esro benches step at 50 ns at most. The esro bench at tt and 60 mV
   gave 486.3 mV at 50 ns against 486.9 mV at 20 ns (schematic, the previous pump), 2.9 against 3.5 minutes.
   The stress bench keeps its 10 ns step (Solver hang and false steps). In the clean-clone CI run, with
   eight runs at once on 8 cores and the core extracted, the longest runs took 10.0 minutes (stress), 8.2
   (coldstart), 6.7 (esro at slow_cold), 6.4 (starter) and 6.3 (chain), so those time-outs are 20, 20, 15,
   15 and 15 minutes.

   The model bench took 5.8 minutes at tt, with its 600 mV chain run, in a full ``signoff run`` of
   signoff/piekick.toml in the working tree with every other bench alongside, against its 20-minute time-out.
   That run's spec check took 20 minutes, and its faults check 7.7, because the planted starter fault reruns
   the model bench at every corner and the held starter simulates slowly. From those figures, CI with the
   unit tests first and the configurations one after the other would take about 40 minutes, so ``make test``
   runs the unit tests beside the sign-off, and the four configurations side by side. The clean-clone CI run
   of commit 7d6870b then took 28.6 minutes: the unit tests 9.0 beside the sign-off, and signoff/piekick.toml
   20.5 for its spec check and 8.1 for its faults.

Cold start until the trip
   The coldstart deck ran a fixed 0.4 ms, so the 50 mV figure measured the window and no start slower than
   0.4 ms could be shown. The deck now sets two breakpoints before its transient with ngspice's ``stop when``.
   The first needs the rail above 0.5 V and stop above 0.4 V at once (ngspice combines the conditions of one
   ``stop`` line with a logical and), because at power-up one packet can put the rail into the hysteresis window
   while the reference still settles, and stop may rise there. The second is the horizon (``.param horizon``,
   0.6 ms). After a trip the deck drops both, stops again 30 us later and resumes, so the packet that crosses
   the trip and the ring's stop are kept. The post takes t_trip_ms from the waveform as before. It prints none,
   and says why in its log, when nothing trips by the horizon or when stop falls again after it rose, and it
   fails on a run that ends before its horizon with no trip.

   Runs of ``signoff sim signoff/piekick.toml coldstart --corner CORNER --at vdd=VIN`` (esro and dickson
   extracted, the other cells schematic), timed from the transient analysis time that the deck has ngspice
   print, with four to six other simulations on the machine:

   ==========  =====  =========  ==============  ===========  ==========
   Corner      Input  t_trip     Rail peak       Simulated    CPU time
   ==========  =====  =========  ==============  ===========  ==========
   tt          100    0.161 ms   863 mV          0.191 ms     2.8 min
   slow_cold   100    0.219 ms   913 mV          0.249 ms     4.2 min
   fast_hot    100    0.132 ms   761 mV          0.162 ms     3.1 min
   tt          50     none       0.31 mV         0.6 ms       9.1 min
   tt          60     2.364 ms   712 mV          2.394 ms     38.3 min
   fast_hot    60     1.662 ms   719 mV          1.692 ms     26.4 min
   slow_cold   60     none       237 mV          2.0 ms       29.8 min
   ==========  =====  =========  ==============  ===========  ==========

   The 60 mV runs used a 3 ms horizon at tt and fast_hot and 2 ms at slow_cold (``tools/start60.py
   --corners CORNER --horizon H``, a scratch configuration with a 240-minute time-out). At slow_cold vpump
   peaks at 0.71 V and the ring fires three times in 2 ms. The trip times and rail peaks at 100 mV are those of the fixed
   0.4 ms run. The chain costs about 16 minutes of one core per simulated millisecond here, and the 0.4 ms run
   took 7 to 9 minutes in CI, so a 0.6 ms horizon costs 10 to 14 minutes there, under half the bench's
   30-minute time-out. That is the most CI can give, so cold_start_60mv can only pass with a trip inside
   0.6 ms, and a slower start fails it for want of a figure. The row runs at tt alone in CI, since three
   such runs would not fit its 30 minutes, and ``make start60`` runs the crossings and the two locked
   extremes at 60 mV with a 3 ms horizon (a 5 ms one would cost 80 minutes of one core for each miss).

Stress trip search
   The warm and input-step runs hold the rail 10 mV under the corner's rising trip and release it once the ring
   runs. The chain's own rail crosses the trip within one packet, much faster than the comparator follows, so
   the trip is read from a copy of the monitor cell on a ramp through 10 kohm in the same deck. With no
   mismatch samples (the stress rows have none) the copy is the chain's monitor. The first version ramped the
   copy at 1 V/ms during the cold run and read 678 mV at slow_cold. Held at 663 mV, the chain's monitor
   tripped during the hold, so the warm run never crossed the trip from below and its post refused the figures.
   The copy now ramps at 0.25 V/ms, as on the monitor bench, in a first run with the generator held at 0 V
   and 1 us steps, which takes 6 s. It reads 661 mV at slow_cold, the hold sits at 651 mV, and the warm run's
   crossing packet starts after the release. At fast_hot the copy reads 699.7 mV, against 699.6 mV on the
   monitor bench at 70 C with no samples. Each packet that the hold absorbs lifts the rail by about 3 mV, at
   both 10 and 1 ohm in the hold switch (now 1 ohm).

   The post takes the worst device voltage over all three runs and refuses every figure unless each run
   pulsed the gate, tripped, stopped the ring and let vpump settle, and unless each held run tripped after
   its release with a packet that ends after it. Runs that trip before vpump reaches the clamp go on to a
   fixed end (0.33 ms cold, 0.52 ms after the input step), since the settling check needs 200 us of steady
   vpump.

Packet after an input step
   In the input-step run at slow_cold (``signoff sim signoff/piekick.toml stress --corner slow_cold --at
   vdd=0.2``, esro and dickson extracted, today's starter) the input steps from 50 to 200 mV at 0.2 ms, with
   the rail held at 651 mV until just after the step. The ring starts 33 us after the step with vpump at 0.93 V, and its first packet, 6.29 us
   wide and 2.71 mA at its peak, takes the rail from 651 mV to 1.473 V and lx to 1.961 V, over the 1.95 V of
   stress_1v8. The warm run, with vpump at the clamp, takes lx to 1.929 V. The cause is the one under One-shot
   spread: a fixed width carries about four times the 100 mV energy at 200 mV, and from just under the trip
   the rail ends near 1.47 V. No fix is in place. The starter's redesign must bring this packet under 1.95 V,
   and the row is listed as missed until it does.

   The three runs at each corner (``signoff sim signoff/piekick.toml stress --corner CORNER --at vdd=0.2``,
   wall time with four to six other simulations on the machine):

   ==========  ===========  ========  ========  ========  ============  ===========  ==========
   Corner      Copy's trip  lx, cold  lx, warm  lx, step  Widest pulse  vpump, cold  Run time
   ==========  ===========  ========  ========  ========  ============  ===========  ==========
   tt          683.6 mV     1.410 V   1.660 V   1.169 V   4.64 us       1.587 V      13.6 min
   slow_cold   660.9 mV     1.676 V   1.929 V   1.961 V   6.29 us       1.781 V      15.6 min
   fast_hot    699.7 mV     1.346 V   1.410 V   1.356 V   2.92 us       1.336 V      10.4 min
   ==========  ===========  ========  ========  ========  ============  ===========  ==========

   The same bench at the sf, 0 C crossing with high passives (a scratch configuration) reads a trip of
   745.8 mV, and the warm run's packet takes lx to 2.003 V, so the crossing misses the 1.95 V as well.

   At every corner the worst 1.8 V device is the auxiliary switch (lx), and the worst native sees 1.38 to
   1.47 V. At tt the ring's first pulse after the step is only 1.35 us wide (0.58 mA), and that small packet
   already takes the rail past the trip. The bench ran 10 minutes at 54% of its time-out in CI before the
   third run, so its time-out is now 35 minutes.

Clamp loop
   The clamp (three lvt diodes, the 11 Mohm pull-down and the shunt NMOS) closes a loop on vpump. The
   clamp_step bench runs the extracted ESRO and pump at the corner's input with no starter, lets vpump reach
   the clamp, and switches a 0.3 uA bench current source on vpump on at 0.3 ms and off at 0.4 ms. The pump's
   ripple at the ESRO frequency (56 mV peak to peak at slow_cold, 90 mV at fast_hot at 200 mV) is larger than
   the step's own deviation, so the post averages vpump over one ESRO period before it looks at the loop.
   The settled level is the mean over the last quarter of each window, the band is 10% of the largest
   deviation after the edge (the old level included), and each change of side between excursions outside the
   band counts as one ring. A window whose last quarter still leaves the band fails, since its ringing is
   undecided. ``signoff sim signoff/piekick.toml clamp_step --corner slow_cold,fast_hot --at vdd=0.2``
   (extracted pump) gives:

   ==========  ============  ===============  ===================  =====
   Corner      vpump, idle   Shift at 0.3 uA  Overshoot (on, off)  Rings
   ==========  ============  ===============  ===================  =====
   slow_cold   1.759 V       22 mV            0.03, 0.01 mV        0
   fast_hot    1.301 V       19 mV            0.04, 0.01 mV        0
   ==========  ============  ===============  ===================  =====

   vpump reaches its new level within 3 to 6 us of each edge (two or three ESRO periods, the average's own
   period included) with no swing past it. The 20 mV shift shows that vpump stays in the clamp's
   regulation, since on the pump's own load line (17 to 19 Mohm) 0.3 uA would move it by several volts. Each
   run takes about 12 s.

CI time with the 60 mV rows
   The first clean-clone CI run with the benches of the bottom of the range (commit 26bf83d) ran the four
   configurations and the unit tests side by side on 8 cores with up to about 20 simulations at once, and
   three runs passed their time-outs there: the chain at tt and the esro bench at slow_cold (15 minutes) and
   the g1 fault test's chain run. Their figures were not at issue. The time-outs of the chain benches now
   stand at 30 to 40 minutes, twice what that run needed, and the clean-clone run of commit 0228861 passed in
   52 minutes (spec check 41, faults 11, unit tests 20 beside them), over the 30 minutes aimed at. The new
   rows add the aux bench at 60 mV (3 ms of chain) at seven corners, the starter_low bench at seven, four
   stress runs a corner in place of two and the 0.6 ms cold starts.

Crossed corners
---------------

Each block's shortest bench was run once, outside CI, at the crossings of process, temperature and passives
that the specification's ranges allow: ss at 70 C with resistors and capacitors low, ff at 0 C with both
high, and sf and fs at 0 and 70 C with both high and with both low. The runs used ``signoff sim`` on a scratch
configuration with these corners, the esro and dickson extracted and the other cells at schematic level, one
sample each unless stated. The crossings that need a row of their own are in signoff/crossed.toml.

Rail monitor (monitor bench, as built)
   ============  ==========  ==========  ========  ==============
   Crossing      Trip (mV)   Hyst. (mV)  vref      Supply at 760
   ============  ==========  ==========  ========  ==============
   ss 70 C low   660         93          395       96 nA
   ff 0 C high   709         107         423       59 nA
   sf 0 C high   749         75          443       68 nA
   sf 0 C low    749         71          443       84 nA
   sf 70 C high  736         101         441       147 nA
   sf 70 C low   736         97          441       169 nA
   fs 0 C high   619         99          366       49 nA
   fs 0 C low    619         97          366       65 nA
   fs 70 C high  600         72          374       76 nA
   fs 70 C low   604         75          374       97 nA
   ============  ==========  ==========  ========  ==============

   Before the fix (Stop at a low rail at fs, 70 C) the monitor failed outright at fs, 70 C: stop followed
   the rail from 0.1 V and the bench saw a rising trip at 162 mV, which would stall a chain whose rail rests
   there. With 16 samples the trip at fs, 70 C, high passives spans 584 to 610 mV, so it misses the 600 mV
   limit (own row trip_rise_crossed, listed), and at sf, 0 C it spans 735 to 758 mV, 2 mV inside 760 mV.

Clamp (clamp bench, extracted pump)
   The leakage at 1.0 V is 46.7 nA at sf, 70 C with high resistors, against 25.7 nA at fast_hot and the
   50 nA limit, so that crossing is kept as own row clamp_leak_crossed. The other crossings leak 1.0 to
   36.8 nA. At fs, 0 C the clamp sinks only 2.6 uA (low passives) and 4.7 uA (high) at 1.9 V, against 10 uA
   at slow_cold, because the kit's fs corner slows the lvt NMOS by 27 mV against 19 mV at ss. The stress run
   below checks that the pump's surplus at 200 mV still stays under 1.9 V there.

Starter (csro_startup bench, slow ramp)
   ============  ============  ==========  ===============
   Crossing      On-time (us)  Ring (kHz)  Supply (uA)
   ============  ============  ==========  ===============
   ss 70 C low   3.06          163         0.225
   ff 0 C high   5.56          118         0.160
   sf 0 C high   6.08          99.7        0.145
   sf 0 C low    3.59          132         0.193
   sf 70 C high  5.15          102         0.154
   sf 70 C low   3.09          143         0.203
   fs 0 C high   5.48          129         0.172
   fs 0 C low    3.23          169         0.225
   fs 70 C high  4.50          152         0.215
   fs 70 C low   2.68          202         0.271
   ============  ============  ==========  ===============

   The starter started from both ramps at every crossing, and the fast ramp agrees with the slow one within
   1%. The slowest ring is 99.7 kHz at sf, 0 C, high passives, above the 90 kHz of the plan. The first runs
   at ss, 70 C and ff, 0 C hit the bench's 5-minute time-out while eight other simulations shared the
   machine, and finished in about a minute when run again. The longest on-time (6.08 us at sf, 0 C, high
   passives) is 1% over slow_cold's, so the stress bench was run there too.

ESRO loaded by the chain (esro bench at 60 mV)
   These runs were made with the 200 fF timing capacitor in the starter. The loaded phase swing at 60 mV is
   557 to 606 mV over the ten crossings (lowest at fs, 70 C, high
   passives) and 563 mV at ff, 70 C with high passives, against 564 to 591 mV at the three corners, all far
   above the 120 mV row. The frequency runs from 498 to 569 kHz.

Stress at 200 mV (stress bench)
   At sf, 0 C with high passives the packet that crosses the trip takes lx to 1.930 V (slow_cold: 1.902 V),
   under the 1.95 V row. At fs, 0 C with low passives, where the clamp is weakest, vpump peaks at 1.850 V
   against the 1.9 V of clamp_hold (slow_cold: 1.781 V), and no 1.8 V device sees more than 1.863 V. Both
   pass, so neither crossing has a row of its own.

Bottom of the generator range
-----------------------------

Pump load line at 60 and 50 mV
   The starter's budget at the bottom of the range comes from the pump, so the front end's output was
   measured before the starter was sized. The pump_line bench runs the extracted ESRO and pump with vpump
   forced in falling levels from 1.0 to 0.4 V (100 us a level, read over the last 30 us, as the model bench
   does) at the three corners and at the four crossings of sf and fs at 0 and 70 C with high passives
   (``signoff sim signoff/crossed.toml pump_line --at vdd=0.06,0.05`` on a scratch configuration with all
   seven corners). Pump output in nA:

   =========  =====  =====  =====  =====  =====  =====  =====  ===========
   60 mV      1.0 V  0.9 V  0.8 V  0.7 V  0.6 V  0.5 V  0.4 V  Phase at 0.6
   =========  =====  =====  =====  =====  =====  =====  =====  ===========
   tt         48     61     69     72     71     74     72     0.58 V
   slow_cold  0      23     36     43     43     44     46     0.59 V
   fast_hot   67     89     92     103    100    110    107    0.57 V
   sf_cold    72     86     92     95     94     98     101    0.58 V
   sf_hot     53     89     102    107    111    115    118    0.57 V
   fs_cold    -1     2      18     28     31     34     36     0.57 V
   fs_hot     15     38     47     53     54     55     57     0.57 V
   =========  =====  =====  =====  =====  =====  =====  =====  ===========

   =========  =====  =====  =====  =====  =====  =====  =====  ===========
   50 mV      1.0 V  0.9 V  0.8 V  0.7 V  0.6 V  0.5 V  0.4 V  Phase at 0.6
   =========  =====  =====  =====  =====  =====  =====  =====  ===========
   tt         -5     16     29     36     37     39     41     0.54 V
   slow_cold  -1     -1     0      0      7      14     18     0.52 V
   fast_hot   26     46     56     61     63     67     69     0.53 V
   sf_cold    16     40     49     54     54     56     59     0.54 V
   sf_hot     1      43     57     64     66     69     72     0.53 V
   fs_cold    -1     0      0      0      0      2      7      0.49 V
   fs_hot     -7     -4     0      12     20     24     27     0.52 V
   =========  =====  =====  =====  =====  =====  =====  =====  ===========

   Below about 0.7 V the output hardly depends on vpump, because the ESRO hands the pump a fixed power at
   the bottom of the range. fs at 0 C is the weakest point by far: the kit gives the native its highest
   threshold there, and the pump gives 28 to 36 nA from 0.7 to 0.4 V and nothing above 0.9 V, against 43
   nA at slow_cold and 72 nA at tt. The starter is therefore sized at fs, 0 C. With 70% of the pump's
   output allowed, the running starter may draw about 20 nA at 0.7 V there, everything included. The
   switch's gate alone (about 0.6 pF) costs C V f, 55 nA at 0.7 V and 130 kHz, so the ring must slow down
   at a low vpump. At 50 mV the pump gives almost nothing at fs, 0 C and at slow_cold above 0.6 V, so the
   stretch row at 50 mV can only be met at typical.

   With the first-phase starter as load, the whole chain's esro bench at fs, 0 C and 60 mV (extracted ESRO
   and pump, schematic starter, ``signoff sim`` on the same scratch configuration) ended its 0.8 ms at a
   vpump of 0.45 V, with 562 mV of phase swing at 504 kHz. That starter draws what the pump gives long
   before its ring runs steadily, so vpump settles far under the 0.58 to 0.66 V of the locked corners.

Starter at 60 mV
   The starter_low bench puts the extracted ESRO and pump, the starter and the auxiliary stage (board coil,
   rail held at 600 mV) on one vpump forced by the bench, each block through its own ammeter. vpump ramps
   from 0 to 0.45 V in 20 us, which is a cold start, and then rises in levels of 200 us to 1.0 V, 1.2 V and
   1.5 V (the first level lasts 400 us while the ESRO builds up). At each level the ring counts as running
   when it makes three full periods and the gate reaches 90% of vpump. The bench prints the lowest level
   from which the ring runs at every level above, the starter's current (whole periods) over the pump's
   output (last 30 us) at that level, the loaded level where the pump's surplus over the starter first
   turns negative, and the widest gate pulse of the whole run over the median pulse at 1.5 V. The pump's
   figures come from rising levels, and at 0.9 V they read up to 15 nA above the falling levels of the
   pump_line bench at fs, 0 C (17 against 2 nA), because the stage nodes have not settled in 200 us.

   The present starter (``signoff sim build/scratch/all7.toml starter_low --corner NAME --at vdd=0.06``,
   a scratch configuration with the seven corners, extracted ESRO and pump, schematic starter):

   =========  ==========  ===========  ===========  =====  ===========  ==========  ==========
   Corner     Runs from   Starter nA   Pump nA      Share  Loaded       Pulse at    Widest
                                                           level        1.5 V       pulse
   =========  ==========  ===========  ===========  =====  ===========  ==========  ==========
   tt         0.70 V      80           65           1.24   0.650 V      4.00 us     75.7 us
   slow_cold  0.80 V      58           29           2.02   0.713 V      5.64 us     67.0 us
   fast_hot   0.60 V      104          99           1.04   0.579 V      2.65 us     39.6 us
   sf_cold    0.85 V      74           78           0.96   0.859 V      5.69 us     92.1 us
   sf_hot     0.65 V      61           99           0.61   0.779 V      4.86 us     79.0 us
   fs_cold    0.75 V      82           23           3.57   0.507 V      5.18 us     182.5 us
   fs_hot     0.60 V      93           47           1.96   under 0.45   4.28 us     383.1 us
   =========  ==========  ===========  ===========  =====  ===========  ==========  ==========

   At fs, 70 C the starter draws more than the pump gives at every level, so the loaded level lies under
   the bench's lowest level of 0.45 V. The own rows hold the lowest running level to 0.42 V, which is
   0.45 V less 30 mV, the share to 0.7 and the widest pulse to 1.10 times the pulse at 1.5 V. The present
   starter misses all three at every corner, apart from the share at sf, 70 C. The pulses far wider than
   at the clamp are the first pulses of each low level, where the bias copy that charges the one-shot has
   no headroom (the 17 us pulse seen in the coldstart run at tt, and wider still below 0.6 V). The
   csro_startup bench now prints the widest pulse of each ramp as well. At tt (``signoff sim
   signoff/piekick.toml csro_startup --corner tt``) the slow ramp's first pulse is 72.3 us wide against
   4.25 us once running, and the fast ramp's widest is 4.74 us.

   Run times, three simulations at once on the shared 8-core machine: starter_low took 2.6 to 5.8 minutes
   over the seven corners, and the aux bench 2.0 to 6.4 minutes at 60 mV and 2.3 minutes at 100 mV (tt),
   so both have 15-minute time-outs. csro_startup took 46 s at tt.

Charging at 60 mV
   The aux bench takes ``v_rail`` for the held rail (760 mV by default, as the specification's row) and runs
   3 ms below 80 mV instead of 0.9 ms, because the pump needs about 0.6 ms to lift vpump at 60 mV and the
   ring then runs slowly. Its post now refuses a run in which vpump moves by more than 2% between the two
   halves of the last ten packets. With the present starter at 60 mV into 600 mV (same scratch
   configuration, ``--at vdd=0.06 --at v_rail=0.6``):

   =========  ===============  ===========  ==========
   Corner     vpump, last      Rail (uA)    Ring (kHz)
              0.5 ms (V)
   =========  ===============  ===========  ==========
   tt         0.65             0.28         7.3
   slow_cold  0.70             no figure    seven gate periods in 3 ms
   fast_hot   0.59             0.45         16.4
   sf_cold    0.86             7.17         38.8
   sf_hot     0.77             7.23         67.6
   fs_cold    0.52             no figure    one gate pulse
   fs_hot     0.42             no figure    no gate pulse
   =========  ===============  ===========  ==========

   The level at which vpump stalls on the aux bench agrees with the loaded level of starter_low within
   15 mV at every corner where the latter has one (0.650 against 0.65 V at tt, 0.507 against 0.52 V at
   fs, 0 C), so the forced-level bench predicts the chain. The own rows ask for 1 uA, which only the sf
   crossings meet, where the pump carries the starter above 0.77 V.

   The first version of the settling check compared the last ten packets with the ten packets' span before
   them, which at 60 mV reached back into the pump's rise and refused a run that had settled for 2 ms. It
   now compares the two halves of the last ten packets.

Starter attempts at 60 mV
   The starter was not replaced. The attempts below were run on a scratch copy of the cell with vpump
   forced (csro and aux with the board coil at 60 mV, tt unless named), and the committed cell is the one
   in the tables above.

   1. Low-headroom loop without a follower. xma put a copy of the bias into xrb (89 Mohm), xm1 was compared
      against a second copy at nw, and nw drove the sink of the diode, so nothing stacked on the diode and
      the loop could run from vr + 0.1 V. The bias relaxed instead: vr swung between 0.15 and 0.7 V with a
      period of about 35 us, and the starter drew 0.24 to 3.5 uA from 0.65 V up. vr is a high-impedance
      node here, and once nw fell, the diode current, and with it nw's own pull-up, collapsed, so the loop
      dropped to its zero state and the start-up hold restarted it every cycle. An xm1 branch at an eighth
      of the bias with 0.5 pF on nw slewed at about 1 mV/us and relaxed the same way.
   2. The follower loop of the present cell at 4 nA (xrb 74 Mohm, xm1 8/1 um, a 4/1 um lvt diode). A
      single native follower (0.42/0.9 um) conducts 4 nA with its gate about 0.2 V under its source, so nw
      sat at 0 to 0.07 V, xm1 was in triode and vr swung between 0.2 and 0.45 V. With two natives in
      series and 200 fF on nw the core works: alone (DC sweep) it gives 3.7 nA, flat within 3% from 0.6 V
      at tt and fs, 0 C and from 0.8 V at slow_cold (0.75 V with an 8 um diode), and with the ring running
      vr held 0.237 V at 0.6 V and 0.245 V at 1.0 V.
   3. The ring, one-shot and logic scaled onto that core (copies from their own nb and pr lines with
      100 fF each, lvt ring devices with a fifth of the gate area). The ring ran, but from 1.0 V up r3 fell
      only to 0.5 to 0.85 V, so an never rose, x was never reset and no pulse came. With one slow edge on
      r1 (an 18 fF timing capacitor, unstarved second and third stages), and with a starved latch on r3
      through an, the ring oscillated with a small swing (r3 0.38 to 0.6 V at 0.7 V) and gave no pulse.
      The original svt ring stages at a fifth of their gate area did swing fully and fired pulses, but the
      ring then ran from 21 kHz at 0.6 V to 213 kHz at 1.2 V, the pulse shrank from 3.9 to 1.9 us with
      vpump, the starter drew 1.5 to 2.1 uA from 0.9 V up and the ring stopped at 1.5 V, so this cell was
      not pursued.

   None of these meets the budget at fs, 0 C even with a working ring. The scaled core alone draws about
   five bias currents (18 nA at 3.7 nA) at every vpump, which is the whole 20 nA that 70% of the pump
   allows near 0.7 V there, before the 0.6 pF switch gate costs C V f. The ring must therefore slow down
   steeply at a low vpump, and the law must hold at every corner, because one lowest running level is
   asked of all seven. A limiter PMOS with its gate on vr (0.42/4 um, DC sweep) passes 1.9 nA at 0.6 V at
   tt, 0.05 nA at slow_cold, 0.01 nA at sf, 0 C and 32 nA at fast_hot, so a ring slowed by a PMOS
   threshold would run at fs, 0 C far faster than at sf, 0 C. The next attempt should take the law from
   xrb and the NMOS thresholds that already set the bias, and drop the bias branches to two or three.

Starter budget at 60 mV
   The arithmetic behind the attempts, for the next one. At fs, 0 C the pump gives about 20 nA at 0.8 V
   (pump_line bench, falling levels; the starter_low bench's rising levels read more there), so a starter
   that loads it to about 0.8 V may draw some 15 nA where it first runs. The charging row needs far less
   than the present ring rate there. With the gate near 0.8 V the lvt switch is strongly on, the coil
   ramps at vin/L = 182 A/s for the 5.2 us pulse of that corner, and one packet stores about 0.15 nJ and
   puts about 0.16 nC into a 600 mV rail, so 1 uA needs only about 7 kHz, and the switch's gate then costs
   about 3 nA. At 100 mV the same cell must still run near 130 kHz at fast_hot with vpump near 1.1 V,
   because that corner's pulse is the shortest (2.6 us) and aux_current needs 10 uA. So the ring rate must
   rise more than tenfold between those two points, while one lowest running level serves all seven
   corners. A rate of (vpump - V0)/R with V0 a threshold of the bias devices gives about four over the
   corners' spread of V0, R and C. Two ways out are open. The width's spread over the corners (2.6 to 5.4
   us) could be narrowed, so that fast_hot needs a lower rate at 100 mV, or the ring could run in bursts
   below a vpump level with hysteresis (a lockout that holds it until vpump has risen by about 0.1 V and
   lets it run the output capacitor down again). In burst mode the 38 pF that vpump charges carries
   about 4 pC per burst, some five packets of a 0.8 V gate, and the start from 60 mV is set by the pump's
   own output rather than by the ring. Neither was simulated in this landing.

Start-up model
--------------

The model (piekick/model.py) takes its parameters from three block decks that the model bench runs at the
corner being judged (benches/model/). The figures below are from the model bench at tt, run with ``signoff
sim`` while the model was written, unless a note names another run.

Pump form
   The reference describes the pump as a Thevenin source behind R_T of equation 12. Forced at nine levels
   from 0.1 to 1.7 V with the loaded ESRO running at 100 mV, the extracted pump gives 338 nA at 0.1 V and
   267 nA at 1.3 V, a slope of 17 to 19 Mohm, where equation 12 gives 6.7 Mohm, and the clamp sinks current
   from 1.5 V up. With 6.7 Mohm the current would fall by 180 nA from 0.1 to 1.3 V, where the pump loses 71 nA,
   so the model uses the measured load line, linear between levels.

Stage charge
   vpump charges more than the 20 pF output capacitor. Each stage node rises by its share k/N of vpump, and
   the charge for stage k passes the k diodes before it, which adds C sum(k^2) / (N (N + 1)), or 16.6 pF for
   12 stages of 4 pF, at the output. The front-end deck ramps vpump at 5 V/ms after its levels and takes the
   charged capacitance from the current that the ramp draws off the static line: 38.6 pF at tt. With 20 pF
   the model trips at 0.094 ms against 0.147 ms with the ramp's figure, and the coldstart bench trips at
   0.16 ms.

   The first ramp ran from 0.3 to 1.3 V and was read between 0.7 and 1.2 V. At fast_hot the clamp's knee
   lies near 1.2 V, between the 1.1 and 1.3 V levels, so the static line there was an interpolation across
   the knee and the charged capacitance came out at 20.8 pF, less than the output capacitor alone. The ramp
   now runs from 0.1 to 1.1 V and is read between 0.5 and 1.0 V, under the knee at every corner, which gives
   32.5 pF at fast_hot (capacitors low), 38.6 pF at tt and 42.0 pF at slow_cold (capacitors high).

Averaging on the solver's time grid
   The first look at the starter with vpump forced gave a supply of 1.7 uA at 1.0 V, ten times the run_current
   row. That figure was a plain mean over the solver's time points, which crowd into the gate pulses. The
   time-weighted average over whole ring periods (measure.average) gives 157 nA. Every current of the model
   bench is taken that way.

Ring release
   On a 5 V/ms ramp of vpump the starter fires one gate pulse at 0.43 V and then stays still, and with vpump
   stepped from 1.3 V down to 0.6 V the ring does not run at all. The model therefore takes the release as the
   lowest rising level from which the ring runs steadily at every level above (0.8 V at tt), and holds the ring
   still below it. A level counts as steady when each rail window holds at least three periods, no period is
   longer than 1.5 times another, and neither end of the window lies more than 1.5 periods from a gate edge.

   The first rule asked only for three periods in each window, so a ring that fired a few pulses and then
   stopped would have counted as running, and the model could have claimed a start where the chain stalls.
   Both rules give the same release on today's starter (0.8, 0.85 and 0.7 V at tt, slow_cold and fast_hot, at
   60 and 100 mV). A starter that runs from a lower vpump slows its ring there, and 90 us windows cannot show
   three periods of a ring below 44 kHz whatever its phase. The levels from 0.45 to 0.7 V therefore get
   windows of 170 us (three whole periods down to 23.5 kHz), and levels of 0.45, 0.55 and 0.65 V were added.
   From 1.0 V up the windows are 60 us, enough for 67 kHz, because the starter's own row asks 90 kHz of
   the running ring there. That keeps the run with the planted fault short (Model bench run time).

Packet charge
   The packet charge falls with the rail, from 0.234 nC at 400 mV to 0.161 nC at 760 mV (vpump at 1.0 V). The
   coil lets its current down across the rail plus the diode less the input, so Q = E / (rail + Vx). Fitted
   through the two charges, Vx comes out at 0.36 to 0.39 V at every running level, near the diode drop less
   the 100 mV input, so the form holds. A straight line through the same two points would put the charge at 600 mV 6% higher.
   In the clean-clone CI run of commit 7d6870b the chain held at 600 mV gave 22.26 uA against 22.43 uA from
   the model (0.77%), with the ring at 127.8 kHz against 128.4 kHz.

Packets at the bottom of the range
   The first model took the starter at 100 mV alone and carried each packet to another input as the input
   squared. At 60 mV the switch's gate drive, which is vpump, sets the peak current, so packets from 100 mV
   were expected to overstate a 60 mV packet several times. The model bench now runs its starter deck at 60
   and at 100 mV (the generator set in the deck's header), with vpump forced at the same levels, and the
   model takes E, Vx, the ring frequency and the starter's current at each level from both runs. With vpump
   forced, the 60 mV packet follows the input squared closely. E goes as vin^k with k from 1.92 to 2.10 at
   tt, 2.00 to 2.10 at slow_cold and 1.97 to 2.23 at fast_hot over the running levels, for example 96.1 pJ
   at 60 mV against 256 pJ at 100 mV with vpump at 0.8 V at tt. The switch stays linear, so its current
   follows the input at a given gate drive. The overstatement therefore comes from the lower vpump that the
   chain reaches at 60 mV, which the model takes from the pump's load line measured at that input.

   Between the two inputs E follows the power law through both measured values. Above 100 mV it goes as the
   input squared, since the coil current at the end of the on-time follows the input. Below 60 mV it falls
   as vin^max(k, 2), at least as fast as measured and as the input squared. The diode drop Vd = Vx + vin
   is linear in the input between the two and held outside them, and so are the ring frequency and the
   starter's current. A level counts as running between the two inputs only if the ring runs steadily at
   both. These figures come from the model bench (``signoff sim signoff/piekick.toml model --corner
   CORNER``, esro and dickson extracted, the other cells schematic) with 13 starter levels, before the low
   levels were added.

Model bench measurement faults
   Three faults in the bench's own measurement were mended. The first was found by its test: the ESRO's
   build-up compared the mean swing of two halves of 20 cycles, and an envelope growing with a 400 us time
   constant still passed as steady (about 4.7% against the 5% bound, by hand), so it now compares two halves
   of 40 cycles. The other two were found on reading the bench again, and change no kept figure, since no
   kept run has a still ESRO or a ring that runs at no level. When the ring ran at no starter level, the
   bench stopped with an error while printing the release level, and a chain that never starts lost its
   start-up figure with it, so the release level is now printed only where there is one. With a still ESRO
   the bench wrote a placeholder of 1 F for the charged capacitance, and it now measures that capacitance
   from the ramp in every case.

Model bench run time
   The starter deck now runs twice, at 60 and at 100 mV, each over 16 levels and 4.0 ms of simulated time.
   With two simulations at once on a machine shared with other work (``signoff sim signoff/piekick.toml
   model --corner CORNER -j 1``) the bench took 7.1 minutes at tt, with its 600 mV chain run, 2.6 at
   slow_cold and 5.1 at fast_hot. With 13 levels and 90 us windows it had taken 6.3, 3.0 and 5.1. On a
   patched copy with the planted starter fault, whose held starter simulates slowly, the bench took 12.8
   minutes at fast_hot with 90 us windows from 1.0 V up, over half the bench's 20-minute time-out. The 60 us
   windows brought that run to 9.7 minutes, and the faulted runs at tt and slow_cold took 6.9 and 5.4.
   Every run is now under half the time-out, but the faulted run at fast_hot has little to spare.

Start from 60 mV
   ``make sweeps`` first found no start from 60 mV at the tt and slow_cold corners at 0 and 27 C, with the
   packets scaled from 100 mV. The model's vpump stalls at 0.78 to 0.82 V, where the held starter draws what
   the pump gives, just under the level at which the starter bench first sees the ring run three periods (0.8
   to 0.85 V on levels 0.05 V apart). The coldstart deck was then run for 1.2 ms instead of 0.4 ms at tt and
   60 mV, in a scratch configuration with the core extracted. There vpump stalls at 0.65 V and the ring fires
   single pulses 140 us apart, each lifting the rail by 60 to 80 mV, and the rail reaches 0.35 V by 1.2 ms.
   The chain creeps towards the trip in a stall-and-fire mode that the starter bench, with vpump forced, does
   not show, so the model misses this slow start. No row of the specification names start-up at 60 mV.

   With the starter measured at 60 mV the answer is the same. A short sweep at 27 C (``tools/sweeps.py
   --corners tt,slow_cold --temperatures 27 --inputs 50,60,70,80,100,150,200``, 13 starter levels, 11.5
   minutes with two simulations at once) gives no start from 50 or 60 mV. At 60 mV vpump stalls at 0.79 V
   at tt and 0.78 V with the slow_cold process, under the 0.8 V from which the ring runs steadily. From 70
   mV up the model starts, in 0.37 and 0.46 ms at 70 mV and in 0.147 and 0.180 ms at 100 mV. At fast_hot
   and 70 C (``tools/sweeps.py --corners fast_hot --temperatures 70 --inputs 50,60,100``, 16 levels) it
   starts from 60 mV in 0.52 ms with vpump running at 0.71 V, and not from 50 mV. The full ``make sweeps``
   has not been rerun, and results/sweeps still holds the run with the scaled packets.

   ``make startup60`` puts the model beside the coldstart bench at tt and 60 mV (results/startup60). The
   coldstart run ends at 0.4 ms and neither chain trips. vpump is then 0.585 V on transistors and 0.712 V
   in the model. The chain's starter fires one 65 us gate pulse at 0.21 ms, with vpump near 0.38 V, which
   the model does not have because it holds the ring still below its release.

Planted model fault
   A slip of ten in the timing capacitor or the switch width was the first choice, but it cannot move
   model_startup past 5 ms. By hand, a tenth of the on-time leaves a hundredth of the packet energy, about
   0.3 uA into the rail, and the rail still reaches the trip in under 3 ms. The planted fault instead types
   the start-up hold's resistor 700 um long instead of 7000 um. The patch's first description said that the
   ring would then be held at every vpump. The starter deck showed otherwise: the ring runs once vpump is
   forced to 1.2 V, but below that the held starter draws 0.31 uA at 0.8 V and 0.52 uA at 1.0 V, as much as
   the pump gives, so vpump stalls and the chain never starts. The description was corrected from that run.

   With the starter deck at two inputs the fault is still caught. In ``signoff sim signoff/piekick.toml model``
   on a patched copy, the held starter at slow_cold releases the ring only at 1.2 V, vpump stalls at 0.93 V
   and the model gives no start within its 100 ms. With the final bench tt and fast_hot give no start as
   well. At fast_hot the bench first stopped with an error. There the faulted starter rings at about 4 MHz
   from 1.0 to 1.4 V and puts a few fC a period into the rail, and at 1.0 V that charge rose with the rail,
   so the packet fit refused it. The row then failed for want of a figure, not by the fault's effect. A
   level whose charge does not fall with the rail now counts as still, since it carries no packet the model
   can use.

Layout
------

The ESRO pair and the Dickson pump with its clamp are drawn by short gdstk scripts in layout/ (``make gds``
writes build/gds/esro.gds and build/gds/dickson.gds), each with its device sizes as named constants at the top.
signoff runs the kit's KLayout deck, Magic's full DRC and netgen on the built GDS, and the chain benches
simulate Magic's extraction of both cells (capacitance only). ``make png`` draws the pictures in doc/.

ESRO pair
   The two nfet_03v3_nvt (4 fingers of 8 x 0.6 um each) share one diffusion in the order dummy, AABBBBAA,
   dummy, so the finger pairs of each device sit about a common centroid (ABBA by pairs). The sources and both
   dummies are tied to a p+ tap ring on vss, and d1, d2, g1 and g2 run on metal 2 buses. Each finger needs the
   thick-oxide layer (hvi, 75/20), lvtn (125/44) and the native marker (areaid.lvNative, 81/60) over its gate.
   Without the native marker Magic reads the finger as nfet_05v0_nvt, which the planted fault
   tests/faults/esro_native_marker.patch relies on. The two gate MIMs are mirrored about the pair, each on its
   own vss bottom plate.

Dickson pump
   The 13 diodes sit in a row along a 24 um channel, each in its own p-well inside a deep n-well (6.3 x 9.3 um)
   with an n-well ring. The p-well tap is tied to the anode (gate and drain) and the ring to the cathode. The
   odd stage MIMs lie above the channel and the even ones below it, and the bottom plates of each row are joined
   into one metal 3 plate. So the phi and phib lines are the plates themselves, of the same shape and length.
   The output MIM and the clamp are placed at the end of the row. The clamp diodes have their p-well and ring at
   the source, the shunt sits on the substrate inside a vss tap ring, and the res_xhigh_po pull-down is one poly
   meander of 16 legs, which Magic extracts as a single resistor of l = 1500.0 um. The whole cell uses one ground (vss) for its substrate.

MIM units
   Magic's MIM generator draws at most 30 x 30 um (its lmax and wmax), so every capacitor is drawn as equal
   units in parallel, and the schematics give the units with m:

   ===================  ===============  ================  ==============================
   Capacitor            Schematic plate  Units             Model capacitance, typical
   ===================  ===============  ================  ==============================
   ESRO gate (xcg1,2)   122 x 122 um     25 of 24.4 um     30.14 pF (one plate: 29.84 pF)
   Stage (xc1 to xc12)  89.5 x 89.5 um   9 of 29.83 um     16.18 pF (one plate: 16.07 pF)
   Output (xcout)       100 x 100 um     16 of 25 um       20.24 pF (one plate: 20.06 pF)
   ===================  ===============  ================  ==============================

   The drawn area equals that of the single plate within 0.03%. The kit's model widens every side by
   sw_cap_mim_dw (0.15 um at typical), so the units carry 0.65 to 1.0% more capacitance than one plate.

Clamp resistor drift
   ngspice drops the temperature coefficient of res_xhigh_po, and the schematic put it back with a zero-volt
   source and a behavioural current source across the pull-down (Resistor drift, above). LVS refuses both, and
   the extraction has neither, so in the extracted runs the pull-down keeps its 27 C value at every corner.
   At 0 C the real resistor is higher, which lifts the shunt's gate and its sink, and at 70 C it is lower, which
   cuts the leakage. Leaving the drift out therefore errs on the safe side for both clamp limits, as the clamp
   bench shows on the schematic (``signoff sim signoff/piekick.toml clamp --corner CORNER``, once on the cells as
   drawn and once on a scratch copy with the two drift elements put back):

   ==============  ===================================  =====================================
   Pull-down       clamp_leak, fast_hot (nA at 1.0 V)   clamp_hold, slow_cold (sink at 1.9 V)
   ==============  ===================================  =====================================
   with drift      25.51 nA                             11.13 uA
   at 27 C value   25.76 nA                             10.04 uA
   ==============  ===================================  =====================================

Extracted core
   The chain benches of signoff/piekick.toml now simulate the extracted esro and dickson, with the starter and
   monitor still schematic. The runs in this note were made with the 16 pF pump and the first starter, before
   the changes under Loaded phase swing and Starter; the present figures are in the README. The table gives one run of ``signoff sim signoff/piekick.toml BENCH --corner tt``
   for each, and the schematic figures come from the same command on a scratch copy of the project as it stood
   before the cells were drawn (with the wire, well and bottom-plate estimates):

   ========================  ==============  ==============  ==========================
   Figure (bench, tt)        Schematic       Extracted       Run time, sch. / extr.
   ========================  ==============  ==============  ==========================
   phi_vpp_mv (esro, 60 mV)  486.9           488.1           208 s / 177 s
   f_khz (esro, 60 mV)       441.6           521.2
   c2_pf (esro, 60 mV)       45.9            32.5
   vpump_v (esro, 60 mV)     0.842           0.849
   i_in_ua (esro, 60 mV)     40.7            37.9
   phi_vpp_min_v (chain)     0.574           0.567           548 s / 600 s
   vpump_min_v (chain)       1.331           1.315
   i_leak_na (clamp)         5.814           5.814           2 s / 4 s
   i_sink_1v9_ua (clamp)     74.00           74.02
   ========================  ==============  ==============  ==========================

   The chain bench still withholds its figures on the extracted core, for the phase swing under its 0.7 V
   budget as on the schematic. Its refused figures are a stop 21.6 us after the release with the rail at
   740 mV (schematic: 19.5 us and 730 mV). Note that the extracted chain run took 600 s of the bench's
   10 minutes, the schematic one 548 s.

   The ESRO's frequency is 18% higher on the extracted core because the schematic's bottom-plate estimate was far too
   large. It put 15% of each stage MIM (2.4 pF) from the phase line to vss, 14.7 pF a phase with the wire
   estimate, while Magic finds 0.72 pF from each drawn phase line to vss. The coil resistances of the board
   were set at 440 kHz, and the extracted esro bench at fast_hot ran at 543.0 kHz (448.3 mV from 60 mV, 251 s,
   with the pull-down still in 16 segments, which left the figures at tt unchanged), 23% above it. The board
   now sets them at 530 kHz, from the extracted esro bench at tt with the 4 pF pump.

   The ESRO's own row, on the ESRO and its coils loaded by the pump alone (signoff/esro.toml, bench
   esro_block, extracted esro and schematic dickson), gives 503.3 mV at tt, 504.2 mV
   at slow_cold and 474.1 mV at fast_hot from 60 mV (``signoff run signoff/esro.toml``), each run under half
   a minute.

Pump diode cell for a long channel
   When the pump diodes went from 4/0.35 um to 0.42/2 um, the drawn cell kept its fixed 4.1 um p-well, so
   each 2 um gate ran out of the p-well into the n-well ring and Magic found only 4 of the 17 lvt devices
   (``signoff extract signoff/dickson.toml``). The p-well now widens with the channel length (3.75 um plus
   L), and the cell is again DRC clean and matched.

Chain bench time on the extracted core
   The pull-down was first drawn as 16 straight segments of 93.75 um joined on li. Magic extracts that as 16
   resistors in series, each with the kit's voltage-dependent body, two heads and two parasitic capacitors,
   and the chain bench at tt (``signoff sim signoff/piekick.toml chain --corner tt``) did not finish within its
   10 minutes. The esro bench at tt took 310 s against 208 s on the schematic. In two scratch runs of the
   esro bench at tt, made at the same time on the same machine, the extracted dickson with its 16 resistors
   and a schematic esro took 217 s, while both extracted cells with the 16 resistors replaced by one of
   1500 um took 155 s, with the same figures (488.1 mV, 521.2 kHz). The pull-down is now a single meander
   bent in poly, which Magic extracts as one resistor of l = 1500.0 um.
