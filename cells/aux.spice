* auxiliary boost switch and rail diode
.subckt aux lx gate rail vss

* switch
xsw lx gate vss vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.35 ad=46.4 as=46.4 pd=320.6 ps=320.6 $ 19 ohm at 1.0 V, 1.1 mA in 4.5 us

* rail diode
* The diode sits in its own p-well tied to lx, with the deep n-well on the rail. A substrate
* body would raise its threshold with the rail (0.73 V instead of 0.52 V at 1 mA and 760 mV).
* The well junctions are kept as capacitance, since the kit's pw2dn model stalls the transient.
xd lx lx rail lx sky130_fd_pr__nfet_01v8_lvt w=200 l=0.35 ad=58 as=58 pd=400.6 ps=400.6 $ 0.52 V at 1 mA, 0.14 nA reverse
cpw lx rail 60f $ p-well of xd to its deep n-well, 14 x 30 um, capacitance only
cdn rail vss 90f $ deep n-well to substrate, 20 x 36 um

* wire estimates
cw1 lx vss 30f
cw2 gate vss 10f
cw3 rail vss 10f
.ends aux
