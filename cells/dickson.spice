* dickson
.subckt dickson vin phi phib vpump vss

* diode cells
* Each p-well sits at the diode's anode and its deep n-well at the cathode, so the
* well junctions conduct only in the diode's own forward direction. They are kept as
* capacitance only: the kit's pw2dn model steps from nothing to 0.37 mA between 0.6 and
* 0.7 V and stalled the transient, and in forward bias the MOS diode conducts first.
xd1 vin vin stage1 vin sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ narrow and long, so the pump clamps the phases higher and loads the ESRO less
cdnw1 stage1 vss 25f $ deep n-well to substrate, about 10 x 8 um
xd2 stage1 stage1 stage2 stage1 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
cdnw2 stage2 vss 25f
xd3 stage2 stage2 stage3 stage2 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
cdnw3 stage3 vss 25f
xd4 stage3 stage3 stage4 stage3 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
cdnw4 stage4 vss 25f
xd5 stage4 stage4 stage5 stage4 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
cdnw5 stage5 vss 25f
xd6 stage5 stage5 stage6 stage5 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
cdnw6 stage6 vss 25f
xd7 stage6 stage6 stage7 stage6 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
cdnw7 stage7 vss 25f
xd8 stage7 stage7 stage8 stage7 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
cdnw8 stage8 vss 25f
xd9 stage8 stage8 stage9 stage8 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
cdnw9 stage9 vss 25f
xd10 stage9 stage9 stage10 stage9 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
cdnw10 stage10 vss 25f
xd11 stage10 stage10 stage11 stage10 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
cdnw11 stage11 vss 25f
xd12 stage11 stage11 stage12 stage11 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
cdnw12 stage12 vss 25f
xd13 stage12 stage12 vpump stage12 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
cdnw13 vpump vss 25f

* stage capacitors
* The bottom plate faces the phase line, so its parasitic only retunes the ESRO tank.
xc1 stage1 phi sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6 $ 4 pF, kept small because each stage's droop I/(f C) lifts the phase swing
cbot1 phi vss 0.6p $ bottom plate, 15% of the MIM
xc2 stage2 phib sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6
cbot2 phib vss 0.6p
xc3 stage3 phi sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6
cbot3 phi vss 0.6p
xc4 stage4 phib sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6
cbot4 phib vss 0.6p
xc5 stage5 phi sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6
cbot5 phi vss 0.6p
xc6 stage6 phib sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6
cbot6 phib vss 0.6p
xc7 stage7 phi sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6
cbot7 phi vss 0.6p
xc8 stage8 phib sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6
cbot8 phib vss 0.6p
xc9 stage9 phi sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6
cbot9 phi vss 0.6p
xc10 stage10 phib sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6
cbot10 phib vss 0.6p
xc11 stage11 phi sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6
cbot11 phi vss 0.6p
xc12 stage12 phib sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6
cbot12 phib vss 0.6p

* output capacitor
xcout vpump vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pF, about 35 mV ripple at 0.3 uA

* clamp
* The stack diodes never see reverse bias, so their wells and deep n-wells sit at the
* source and the well junctions drop out.
xk1 vpump vpump clamp1 clamp1 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three drops and the shunt gate put the knee near 1.55 V at typical
ckdnw1 clamp1 vss 20f $ deep n-well to substrate, about 8 x 7 um
xk2 clamp1 clamp1 clamp2 clamp2 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
ckdnw2 clamp2 vss 20f
xk3 clamp2 clamp2 sense sense sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
ckdnw3 sense vss 20f

* resistor drift, which ngspice drops for res_xhigh_po
* A source across the resistor, driven by its own current, scales it by 1 - 2.5e-3 (T - 27).
xkr vss sense_drift vss sky130_fd_pr__res_xhigh_po w=0.35 l=1500 $ 11 Mohm, shunt gate at 0.4 V from 36 nA
vdrift1 sense_drift sense 0
bdrift1 vss sense i=i(vdrift1)*(1/(1 - 2.5e-3*(temper - 27)) - 1)
xks vpump sense vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA at 1.9 V at slow_cold, 26 nA at 1.0 V at fast_hot

* wire estimates
cw1 stage1 vss 20f
cw2 stage2 vss 20f
cw3 stage3 vss 20f
cw4 stage4 vss 20f
cw5 stage5 vss 20f
cw6 stage6 vss 20f
cw7 stage7 vss 20f
cw8 stage8 vss 20f
cw9 stage9 vss 20f
cw10 stage10 vss 20f
cw11 stage11 vss 20f
cw12 stage12 vss 20f
cwphi phi vss 0.3p
cwphib phib vss 0.3p
cwout vpump vss 50f
cwsense sense vss 10f
cwclamp1 clamp1 vss 5f
cwclamp2 clamp2 vss 5f
.ends dickson
