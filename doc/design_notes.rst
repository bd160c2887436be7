Design notes
============

Each failure met while designing, with its cause and the fix taken. Figures are schematic figures from the
development runs named in each note.

Resistor drift
--------------

The kit's res_xhigh_po has its body as a behavioural resistor, so ngspice ignores the model's temperature
coefficient, and 0, 27 and 70 C give the same 258 kohm for a 0.35 x 35 um resistor. Scaling the length by an
expression in ``temper`` stops the deck with "Undefined parameter [temper]", because the kit subcircuit's
parameters are evaluated before the temperature is known. Every string of res_xhigh_po now ends in a plain
series element of value ``R (rtc - 1) + 1 ohm``, with ``rtc = 1 - 2.5e-3 (T - 27)``. It gives 275, 258 and 230
kohm at 0, 27 and 70 C for the resistor above. The 1 ohm keeps the element from being exactly zero at 27 C,
where a zero resistor stopped the operating point.

Sizing tables
-------------

The first starved-inverter sweep put an ideal current source under the pull-down. With the input low it forced
1 nA through an off transistor and pulled the tail and the output below ground, so the delay measure found no
edge. The pull-down is now starved by a mirror of the current, as in the ring.

Rail monitor
------------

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
