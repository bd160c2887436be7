* dickson
.subckt dickson vin phi phib vpump vss

* diode cells
* Each p-well sits at the diode's anode and its deep n-well at the cathode, so the
* well junctions conduct only in the diode's own forward direction.
xd1 vin vin stage1 vin sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um keeps the 13 drops near 0.4 V at 1 uA
xpw1 vin stage1 sky130_fd_pr__model__parasitic__diode_pw2dn area=35 perim=24 $ p-well about 7 x 5 um
xdnw1 vss stage1 sky130_fd_pr__model__parasitic__diode_ps2dn area=80 perim=36 $ deep n-well about 10 x 8 um
xd2 stage1 stage1 stage2 stage1 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpw2 stage1 stage2 sky130_fd_pr__model__parasitic__diode_pw2dn area=35 perim=24
xdnw2 vss stage2 sky130_fd_pr__model__parasitic__diode_ps2dn area=80 perim=36
xd3 stage2 stage2 stage3 stage2 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpw3 stage2 stage3 sky130_fd_pr__model__parasitic__diode_pw2dn area=35 perim=24
xdnw3 vss stage3 sky130_fd_pr__model__parasitic__diode_ps2dn area=80 perim=36
xd4 stage3 stage3 stage4 stage3 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpw4 stage3 stage4 sky130_fd_pr__model__parasitic__diode_pw2dn area=35 perim=24
xdnw4 vss stage4 sky130_fd_pr__model__parasitic__diode_ps2dn area=80 perim=36
xd5 stage4 stage4 stage5 stage4 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpw5 stage4 stage5 sky130_fd_pr__model__parasitic__diode_pw2dn area=35 perim=24
xdnw5 vss stage5 sky130_fd_pr__model__parasitic__diode_ps2dn area=80 perim=36
xd6 stage5 stage5 stage6 stage5 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpw6 stage5 stage6 sky130_fd_pr__model__parasitic__diode_pw2dn area=35 perim=24
xdnw6 vss stage6 sky130_fd_pr__model__parasitic__diode_ps2dn area=80 perim=36
xd7 stage6 stage6 stage7 stage6 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpw7 stage6 stage7 sky130_fd_pr__model__parasitic__diode_pw2dn area=35 perim=24
xdnw7 vss stage7 sky130_fd_pr__model__parasitic__diode_ps2dn area=80 perim=36
xd8 stage7 stage7 stage8 stage7 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpw8 stage7 stage8 sky130_fd_pr__model__parasitic__diode_pw2dn area=35 perim=24
xdnw8 vss stage8 sky130_fd_pr__model__parasitic__diode_ps2dn area=80 perim=36
xd9 stage8 stage8 stage9 stage8 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpw9 stage8 stage9 sky130_fd_pr__model__parasitic__diode_pw2dn area=35 perim=24
xdnw9 vss stage9 sky130_fd_pr__model__parasitic__diode_ps2dn area=80 perim=36
xd10 stage9 stage9 stage10 stage9 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpw10 stage9 stage10 sky130_fd_pr__model__parasitic__diode_pw2dn area=35 perim=24
xdnw10 vss stage10 sky130_fd_pr__model__parasitic__diode_ps2dn area=80 perim=36
xd11 stage10 stage10 stage11 stage10 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpw11 stage10 stage11 sky130_fd_pr__model__parasitic__diode_pw2dn area=35 perim=24
xdnw11 vss stage11 sky130_fd_pr__model__parasitic__diode_ps2dn area=80 perim=36
xd12 stage11 stage11 stage12 stage11 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpw12 stage11 stage12 sky130_fd_pr__model__parasitic__diode_pw2dn area=35 perim=24
xdnw12 vss stage12 sky130_fd_pr__model__parasitic__diode_ps2dn area=80 perim=36
xd13 stage12 stage12 vpump stage12 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpw13 stage12 vpump sky130_fd_pr__model__parasitic__diode_pw2dn area=35 perim=24
xdnw13 vss vpump sky130_fd_pr__model__parasitic__diode_ps2dn area=80 perim=36

* stage capacitors
* The bottom plate faces the phase line, so its parasitic only retunes the ESRO tank.
xc1 stage1 phi sky130_fd_pr__cap_mim_m3_1 w=89.5 l=89.5 $ 16 pF keeps 12/(C f) under 2 Mohm near 390 kHz
cbot1 phi vss 2.4p $ bottom plate, 15% of the MIM
xc2 stage2 phib sky130_fd_pr__cap_mim_m3_1 w=89.5 l=89.5
cbot2 phib vss 2.4p
xc3 stage3 phi sky130_fd_pr__cap_mim_m3_1 w=89.5 l=89.5
cbot3 phi vss 2.4p
xc4 stage4 phib sky130_fd_pr__cap_mim_m3_1 w=89.5 l=89.5
cbot4 phib vss 2.4p
xc5 stage5 phi sky130_fd_pr__cap_mim_m3_1 w=89.5 l=89.5
cbot5 phi vss 2.4p
xc6 stage6 phib sky130_fd_pr__cap_mim_m3_1 w=89.5 l=89.5
cbot6 phib vss 2.4p
xc7 stage7 phi sky130_fd_pr__cap_mim_m3_1 w=89.5 l=89.5
cbot7 phi vss 2.4p
xc8 stage8 phib sky130_fd_pr__cap_mim_m3_1 w=89.5 l=89.5
cbot8 phib vss 2.4p
xc9 stage9 phi sky130_fd_pr__cap_mim_m3_1 w=89.5 l=89.5
cbot9 phi vss 2.4p
xc10 stage10 phib sky130_fd_pr__cap_mim_m3_1 w=89.5 l=89.5
cbot10 phib vss 2.4p
xc11 stage11 phi sky130_fd_pr__cap_mim_m3_1 w=89.5 l=89.5
cbot11 phi vss 2.4p
xc12 stage12 phib sky130_fd_pr__cap_mim_m3_1 w=89.5 l=89.5
cbot12 phib vss 2.4p

* output capacitor
xcout vpump vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pF, 40 mV ripple at 0.3 uA

* clamp
* The stack diodes never see reverse bias, so their wells and deep n-wells sit at the
* source and the well junctions drop out.
xk1 vpump vpump clamp1 clamp1 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three drops and the shunt gate put the knee near 1.55 V at typical
xkdnw1 vss clamp1 sky130_fd_pr__model__parasitic__diode_ps2dn area=56 perim=30 $ deep n-well about 8 x 7 um
xk2 clamp1 clamp1 clamp2 clamp2 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkdnw2 vss clamp2 sky130_fd_pr__model__parasitic__diode_ps2dn area=56 perim=30
xk3 clamp2 clamp2 sense sense sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkdnw3 vss sense sky130_fd_pr__model__parasitic__diode_ps2dn area=56 perim=30
xkr sense vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=1500 $ 11 Mohm, shunt gate at 0.4 V from 36 nA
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
