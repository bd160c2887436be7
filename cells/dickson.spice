* dickson
.subckt dickson vin phi phib vpump vss

* diode cells
* Each p-well sits at the diode's anode and its deep n-well at the cathode, so the
* well junctions conduct only in the diode's own forward direction. The junction diodes are
* left out: the kit's pw2dn model steps from nothing to 0.37 mA between 0.6 and 0.7 V and
* stalled the transient, and in forward bias the MOS diode conducts first.
xd1 vin vin stage1 vin sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ narrow and long, so the pump clamps the phases higher and loads the ESRO less
xd2 stage1 stage1 stage2 stage1 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd3 stage2 stage2 stage3 stage2 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd4 stage3 stage3 stage4 stage3 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd5 stage4 stage4 stage5 stage4 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd6 stage5 stage5 stage6 stage5 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd7 stage6 stage6 stage7 stage6 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd8 stage7 stage7 stage8 stage7 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd9 stage8 stage8 stage9 stage8 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd10 stage9 stage9 stage10 stage9 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd11 stage10 stage10 stage11 stage10 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd12 stage11 stage11 stage12 stage11 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd13 stage12 stage12 vpump stage12 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* stage capacitors
* The bottom plate faces the phase line, so its parasitic only retunes the ESRO tank.
* Magic's MIM generator stops at 30 x 30 um, so each 4 pF stage capacitor (44.6 um square) is
* drawn as 4 units and the 100 x 100 um output capacitor as 16.
xc1 stage1 phi sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 m=4 $ 4 pF, kept small because each stage's droop I/(f C) lifts the phase swing
xc2 stage2 phib sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 m=4
xc3 stage3 phi sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 m=4
xc4 stage4 phib sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 m=4
xc5 stage5 phi sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 m=4
xc6 stage6 phib sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 m=4
xc7 stage7 phi sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 m=4
xc8 stage8 phib sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 m=4
xc9 stage9 phi sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 m=4
xc10 stage10 phib sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 m=4
xc11 stage11 phi sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 m=4
xc12 stage12 phib sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 m=4

* output capacitor
xcout vpump vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=16 $ 20 pF, about 35 mV ripple at 0.3 uA

* clamp
* The stack diodes never see reverse bias, so their wells and deep n-wells sit at the
* source and the well junctions drop out.
xk1 vpump vpump clamp1 clamp1 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three drops and the shunt gate put the knee near 1.55 V at typical
xk2 clamp1 clamp1 clamp2 clamp2 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xk3 clamp2 clamp2 sense sense sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The pull-down keeps its 27 C value in every run, because ngspice drops the temperature
* coefficient of res_xhigh_po (design notes, Layout).
xkr vss sense vss sky130_fd_pr__res_xhigh_po w=0.35 l=1500 $ 11 Mohm, shunt gate at 0.4 V from 36 nA
xks vpump sense vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA at 1.9 V at slow_cold, 26 nA at 1.0 V at fast_hot
.ends dickson
