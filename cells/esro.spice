* esro
.subckt esro d1 d2 g1 g2 vss
xm1 d1 g1 vss vss sky130_fd_pr__nfet_03v3_nvt w=16 l=0.6 nf=2 ad=2.32 as=4.64 pd=8.58 ps=17.16 $ gmd near 0.5 mS at 100 mV, DC draw under 0.3 mA at fast_hot
xm2 d2 g2 vss vss sky130_fd_pr__nfet_03v3_nvt w=16 l=0.6 nf=2 ad=2.32 as=4.64 pd=8.58 ps=17.16 $ L 0.6 um keeps gms/gmd at 1.5 at 60 mV, fast_hot

* pad and wire estimates
cwd1 d1 vss 1p
cwd2 d2 vss 1p
cwg1 g1 vss 1p
cwg2 g2 vss 1p
.ends esro
