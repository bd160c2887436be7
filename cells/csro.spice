* current-starved ring oscillator with one-shot gate pulse
.subckt csro vpump stop gate vss

* resistor drift, which ngspice drops for res_xhigh_po
* A source across each resistor, driven by its own current, scales it by 1 - 2.5e-3 (T - 27).

* bias
* xm1 holds vr at its own gate-source voltage, and the native follower xm2 sets the current of
* xrb to vr/R, which xmpb mirrors back into xm1. The one-shot charges xcx from a copy of that
* current up to a little above vr, so the pulse width follows xrb times xcx and not Vgs or vpump.
xrb vr rb_drift vss sky130_fd_pr__res_xhigh_po w=0.35 l=2200 $ 16 Mohm, 20 nA at tt
vdrift1 rb_drift vss 0
bdrift1 vr vss i=i(vdrift1)*(1/(1 - 2.5e-3*(temper - 27)) - 1)
xm1 nw vr vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 nA a square, 0.36 V in the gm/ID table at tt, so pb keeps headroom at 0.9 V
xm2 pb nw vr vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.9 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ native follower, works with pb just above vr
xmpb pb pb vpump vpump sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ master of every copy, lvt for headroom
xpw nw pb vpump vpump sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 into xm1
xmm nb pb vpump vpump sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 into the nmos master
xmb nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nmos master, long for matching

* bias start-up
* Until ok rises, okn draws current out of pb, so the start does not rest on the leakage of xm2.
xsu pb okn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, off once the copy lifts ok

* ring
xp1s p1 pb vpump vpump sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 4 x the bias, short low phase of r3 leaves room for the pulse
xp1 r1 r3 p1 vpump sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 um gate loads the previous node
xn1 r1 r3 n1 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 um gate loads the previous node
xn1s n1 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow edge, sets the high phase of r3
xp2s p2 pb vpump vpump sky130_fd_pr__pfet_01v8_lvt w=1 l=2.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow edge
xp2 r2 r1 p2 vpump sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xp1
xn2 r2 r1 n2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xn1
xn2s n2 nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 4 x the bias, as xp1s
xp3s p3 pb vpump vpump sky130_fd_pr__pfet_01v8_lvt w=2 l=1.6 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast edge
xp3 r3 r2 p3 vpump sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xp1
xn3 r3 r2 n3 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xn1
xn3s n3 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow edge, 136 kHz at tt and 1.2 V

* stop
* Stop pulls r3 down through a starved device, so r3 falls at the pace of a ring edge. A fast edge
* on r3 pushed r1 below ground (design notes, Ring node undershoot).
xnss r3 nb ns vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 x the bias against the 1.25 x of xp3s
xns ns stop vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch below the limiter, so ns shares no charge with r3

* start-up hold
* Until the bias copy can hold ok above the logic threshold, r3 is held low. Otherwise the
* ring can stall with r3 high and the gate high at low vpump.
xpok ok pb vpump vpump sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the bias, so ok sits near vpump and xpoi is off
xrok ok ok_drift vss sky130_fd_pr__res_xhigh_po w=0.35 l=7000 $ 52 Mohm against the copy
vdrift2 ok_drift vss 0
bdrift2 ok vss i=i(vdrift2)*(1/(1 - 2.5e-3*(temper - 27)) - 1)
xpoi okn ok vpump vpump sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt, so okn is high even at 0.3 V
xnoi okn ok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, ok moves slowly
xnh r3 okn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, still strong at 0.3 V
xnh2 d1 okn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ beats xpd1 at any vpump

* ring output
xpa an r3 vpump vpump sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, limits crowbar on the slow edge
xna an r3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, limits crowbar on the slow edge
xpb a an vpump vpump sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
xnb a an vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic

* one-shot
* x charges during the pulse alone and then rests just above the trip. Charged on to vpump, xnd
* released its channel charge into dn at the reset and put 2.09 V across xpg2 at slow_cold.
xpo1 xs pb vpump vpump sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 copy of the bias
xpo2 x gn xs vpump sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt switch, on for the pulse alone, so x still charges at the copy's rate with vpump near 0.9 V
xno x an vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ reset while r3 is low
xcx x vss sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5 $ 185 fF, 3.8 us at tt, lx under 1.95 V at slow_cold and 200 mV, bottom plate on vss shorts its 15% estimate
xpd dn pb vpump vpump sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ detector load, 1:1
xnd dn x vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.68 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 1/16 of xm1 and a small gate, trips about 0.1 V above vr, a larger share where vr is low (ff, 70 C)

* pulse
xpg1 gn a vpump vpump sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
xpg2 gn dn vpump vpump sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
xng1 gn a ng vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
xng2 ng dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic

* gate driver
xpd1 d1 gn vpump vpump sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ taper of 4
xnd1 d1 gn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ taper of 4
xpd2 d2 d1 vpump vpump sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ taper of 4
xnd2 d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taper of 4
xpd3 gate d2 vpump vpump sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ 0.6 pF switch gate in about 10 ns
xnd3 gate d2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ holds the gate against the lx edge

* wire estimates
cw1 nb vss 5f
cw2 pb vss 5f
cw3 r1 vss 2f
cw4 r2 vss 2f
cw5 r3 vss 3f
cw6 x vss 2f
cw7 dn vss 1f
cw8 gn vss 1f
cw9 d2 vss 3f
cw10 gate vss 20f
cw11 ok vss 2f
cw12 okn vss 1f
cw13 nw vss 2f
cw14 vr vss 3f
cw15 ns vss 1f
.ends csro
