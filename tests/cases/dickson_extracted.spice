* cut from a Magic extraction of the pump: the stage1 units, two diodes and one output unit
.subckt dickson vin phi phib vpump vss
X42 stage1 vin vin vin sky130_fd_pr__nfet_01v8_lvt ad=0.231 pd=1.94 as=0.231 ps=1.94 w=0.42 l=2
X55 stage1 phi sky130_fd_pr__cap_mim_m3_1 l=22.3 w=22.3
X64 stage1 phi sky130_fd_pr__cap_mim_m3_1 l=22.3 w=22.3
X65 stage2 stage1 stage1 stage1 sky130_fd_pr__nfet_01v8_lvt ad=0.231 pd=1.94 as=0.231 ps=1.94 w=0.42 l=2
X69 stage1 phi sky130_fd_pr__cap_mim_m3_1 l=22.3 w=22.3
X78 stage1 phi sky130_fd_pr__cap_mim_m3_1 l=22.3 w=22.3
Cw5 phi stage1 1.8619e-13
Cw21 stage1 stage2 3.3613e-15
X1 vpump vss sky130_fd_pr__cap_mim_m3_1 l=25 w=25
.ends
