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
   mid-rail. Both inverters are now skewed toward stop low (weak then strong pull-down), which leaves stop at
   8 mV at typical.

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
   The plan budgets 0.7 V peak to peak on the phases at 100 mV with the pump and starter as load. Three
   attempts, each a 1 ms development run at tt with a 4 Mohm load on vpump:

   1. Natives from 16 to 32 um: 0.506 to 0.539 V, vpump 0.80 to 1.01 V.
   2. Stage capacitors from 16 to 12 pF: 0.506 to 0.509 V, no gain.
   3. 30 pF of MIM on each gate with the 32 um natives: 0.566 V, vpump 1.20 V, ESRO at 415 kHz.

   The third is built. In the chain at tt the swing is 0.577 V, so the chain bench, which gives no figure
   below the budget, leaves rail_trip_time and rail_lift unmet although vpump (1.34 V) meets its own
   budget. The swing stays an open budget in signoff/pending.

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
tt (schematic) the running starter draws 0.21 uA from vpump, and the stopped unit 72 nA from the rail. In
the coldstart run at tt (schematic) the rail reaches 871 mV and trips the monitor 0.22 ms after the step.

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
     - 4.58
     - 135.9
     - 0.186
     - 1.21
   * - slow_cold
     - 6.48
     - 110.4
     - 0.160
     - 1.24
   * - fast_hot
     - 3.04
     - 171.4
     - 0.261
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
   the weak detector. xcx is now 200 fF:

   .. list-table::
      :header-rows: 1

      * - Run (schematic)
        - tt
        - slow_cold
        - fast_hot
      * - aux: i_rail_ua
        - 19.7
        - 27.2
        - 14.5
      * - aux: q_packet_nc
        - 0.159
        - 0.257
        - 0.086
      * - aux: i_peak_ma
        - 1.07
        - 1.39
        - 0.77
      * - aux: ring_khz
        - 124
        - 106
        - 169
      * - stress at 200 mV: v1v8_max_v
        - 1.66
        - 1.92
        - 1.42
      * - stress at 200 mV: i_packet_peak_warm_ma
        - 2.12
        - 2.70
        - 1.52

   The plan's 1.0 mA peak at 100 mV is missed at fast_hot (0.77 mA), and no fixed width could meet it together
   with the 0.45 nC packet at 200 mV, even at one corner. A fixed width doubles the peak current when the input
   doubles, and the charge into the rail goes with its square. Scaled from the aux run at tt (1.07 mA and
   0.159 nC into 760 mV), a pulse that gives 1.0 mA at 100 mV carries about 0.6 nC at 200 mV. Ending the pulse
   at a peak inductor current would meet both, but it needs lx at the starter, which is not one of its ports.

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
   lifts the rail from 0 to 1.08 V and takes lx to 1.56 V. The worst packet is now the one that crosses the
   trip from a rail held at 600 mV: 2.70 mA, rail to 1.43 V and lx to 1.92 V, 34 mV under the limit.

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
   ring never ran and the run had nothing to show. It now holds the rail at 600 mV, the lowest trip the
   specification allows.

Planted g1 fault
   With the pump's phi input tied to vss, the chain at slow_cold still holds vpump at 1.21 V (1.43 V without
   the fault) and a phase swing of 0.59 V. The pump runs well enough from one phase, so this fault is not
   caught by its own effect, and the chain bench refuses its figures only for the phase swing, as it does on
   the design without the fault. The test stays in as a listed miss.

Reading signoff sim output
   The threshold tool and the planted-fault test first looked for lines "esro.name = value", but signoff sim
   prints a run as "esro tt vdd=0.02: name=value, ...", so the tool found no run and the fault test's first
   check passed on an empty dictionary. Both now read that line through one function,
   ``piekick.post.sim_figures``, which has its own test.
