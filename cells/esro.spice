* esro
.subckt esro d1 d2 g1 g2 vss

* native pair
xm1 d1 g1 vss vss sky130_fd_pr__nfet_03v3_nvt w=32 l=0.6 nf=4 ad=4.64 as=6.96 pd=17.16 ps=25.74 $ 4 x 8 um, more drive lifts the loaded swing, 92 uA from 100 mV
xm2 d2 g2 vss vss sky130_fd_pr__nfet_03v3_nvt w=32 l=0.6 nf=4 ad=4.64 as=6.96 pd=17.16 ps=25.74 $ L 0.6 um keeps gms/gmd at 1.5 at 60 mV, fast_hot

* tank capacitors
* The pump's own load on the phases is small, so C2 is set here. 30 pF lowers the tank
* impedance against the pump's loss and raises the loaded swing and vpump.
* Magic's MIM generator stops at 30 x 30 um, so each 122 x 122 um plate is drawn as 25 units.
xcg1 g1 vss sky130_fd_pr__cap_mim_m3_1 w=24.4 l=24.4 m=25 $ 30 pF, ESRO near 440 kHz; bottom plate on vss shorts its parasitic
xcg2 g2 vss sky130_fd_pr__cap_mim_m3_1 w=24.4 l=24.4 m=25
.ends esro
