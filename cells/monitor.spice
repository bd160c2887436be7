* rail monitor
.subckt monitor rail stop vss

* reference
* The native stack conducts at zero gate-source voltage, so the reference starts from any rail ramp without a start-up circuit.
xnative1 rail vref stack1 vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 in series, 18 um2 for 2% at 3 sigma and about 7 nA at typical
xnative2 stack1 vref stack2 vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnative3 stack2 vref stack3 vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnative4 stack3 vref stack4 vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnative5 stack4 vref stack5 vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnative6 stack5 vref stack6 vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnative7 stack6 vref stack7 vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnative8 stack7 vref stack8 vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnative9 stack8 vref stack9 vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnative10 stack9 vref vref vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode vref vref vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ W/L = 1 cancels the drift of vref over 0 to 70 C

* resistor drift
* ngspice drops the temperature coefficient of res_xhigh_po (about -2.5e-3/K), and temper cannot be passed
* into the kit subcircuit. A source across each string, driven by the string's own current, scales its
* conductance by 1/(1 - 2.5e-3 (T - 27)). A series resistor of the same drift went negative above 27 C and
* made the node between it and the string unstable.

* divider with hysteresis tap
xdivider1 rail div1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=150 $ unit of about 1.1 Mohm, 17 units draw 40 nA at 760 mV
xdivider2 div1 div2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=150
xdivider3 div2 hyst_drift vss sky130_fd_pr__res_xhigh_po w=0.35 l=150
xdivider4 hyst div4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=150 $ hysteresis units shorted while stop is high, 20/17 sets the 100 mV
xdivider5 div4 div5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=150
xdivider6 div5 div6 vss sky130_fd_pr__res_xhigh_po w=0.35 l=150
xdivider7 div6 div7 vss sky130_fd_pr__res_xhigh_po w=0.35 l=150
xdivider8 div7 tap_drift vss sky130_fd_pr__res_xhigh_po w=0.35 l=150
xdivider9 tap div9 vss sky130_fd_pr__res_xhigh_po w=0.35 l=150 $ tap ratio 12/20 puts the rising trip at vref/0.6
xdivider10 div9 div10 vss sky130_fd_pr__res_xhigh_po w=0.35 l=150
xdivider11 div10 div11 vss sky130_fd_pr__res_xhigh_po w=0.35 l=150
xdivider12 div11 div12 vss sky130_fd_pr__res_xhigh_po w=0.35 l=150
xdivider13 div12 div13 vss sky130_fd_pr__res_xhigh_po w=0.35 l=150
xdivider14 div13 div14 vss sky130_fd_pr__res_xhigh_po w=0.35 l=150
xdivider15 div14 div15 vss sky130_fd_pr__res_xhigh_po w=0.35 l=150
xdivider16 div15 div16 vss sky130_fd_pr__res_xhigh_po w=0.35 l=150
xdivider17 div16 div17 vss sky130_fd_pr__res_xhigh_po w=0.35 l=150
xdivider18 div17 div18 vss sky130_fd_pr__res_xhigh_po w=0.35 l=150
xdivider19 div18 div19 vss sky130_fd_pr__res_xhigh_po w=0.35 l=150
xdivider20 div19 bottom_drift vss sky130_fd_pr__res_xhigh_po w=0.35 l=150
vdrift1 hyst_drift hyst 0
bdrift1 rail hyst i=i(vdrift1)*(1/(1 - 2.5e-3*(temper - 27)) - 1)
vdrift2 tap_drift tap 0
bdrift2 hyst tap i=i(vdrift2)*(1/(1 - 2.5e-3*(temper - 27)) - 1)
vdrift3 bottom_drift vss 0
bdrift3 tap vss i=i(vdrift3)*(1/(1 - 2.5e-3*(temper - 27)) - 1)
xshort rail back hyst rail sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L = 1 keeps ff 70 C leakage below 2% of the shorted units

* comparator
xtail1 tail tail1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=150 $ resistor tail keeps the bias within 4x over corners
xtail2 tail1 tail2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=150
xtail3 tail2 tail3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=150
xtail4 tail3 tail4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=150
xtail5 tail4 tail5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=150
xtail6 tail5 tail_drift vss sky130_fd_pr__res_xhigh_po w=0.35 l=150
vdrift4 tail_drift vss 0
bdrift4 tail vss i=i(vdrift4)*(1/(1 - 2.5e-3*(temper - 27)) - 1)
xinput1 mirror tap tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 um2 pair for offset, lvt leaves tail headroom
xinput2 out vref tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload1 mirror mirror rail rail sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long mirror for offset and gain
xload2 out mirror rail rail sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output
* The stop inverter is skewed toward stop low with an svt pull-up, so stop stays low while the rail is
* too low to bias the comparator. The lvt pull-up it had leaked past the pull-down at fs, 70 C.
xinvn1 back out vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balanced, so out trips mid-rail where the comparator still has gain
xinvp1 back out rail rail sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balanced
xinvn2 stop back vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong pull-down
xinvp2 stop back rail rail sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak svt pull-up, loaded only by the stop gate of the starter

* wire estimates
cwire1 vref vss 5f
cwire2 tap vss 5f
cwire3 hyst vss 5f
cwire4 tail vss 2f
cwire5 mirror vss 2f
cwire6 out vss 2f
cwire7 back vss 2f
cwire8 stop vss 2f
.ends monitor
