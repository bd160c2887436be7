* Piekick board: generator, coils and hold capacitor
.param l_esro1=470u l_esro2=2.2m l_aux=330u q_coil=20
* operating frequencies measured at tt (esro bench with the core extracted, 533 kHz at 60 mV; aux bench, 124 kHz at 100 mV)
.param f_esro=530k f_aux=125k

* generator, 5 ohm
* vin_first and t_vin_step give a second step, from vin_first to vdd; the defaults give one step to vdd.
.param vin_first={vdd} t_vin_step=2u
vgen gen 0 pwl(0 0 1u {vin_first} {t_vin_step} {vin_first} {t_vin_step+1u} {vdd})
rgen gen vin 5
vmeter vin vesro 0

* ESRO coils, L with R = 2 pi f L / Q
l1a vesro d1a {l_esro1}
r1a d1a d1 {6.2831853*f_esro*l_esro1/q_coil}
l1b vesro d2a {l_esro1}
r1b d2a d2 {6.2831853*f_esro*l_esro1/q_coil}
l2a d1 g2a {l_esro2}
r2a g2a g2 {6.2831853*f_esro*l_esro2/q_coil}
l2b d2 g1a {l_esro2}
r2b g1a g1 {6.2831853*f_esro*l_esro2/q_coil}

* auxiliary coil
vlx vin lxa 0
laux lxa lxb {l_aux}
raux lxb lx {6.2831853*f_aux*l_aux/q_coil}

* hold capacitor, 0.1 ohm ESR, 1 Gohm leakage
chold rail hold_esr 1n
resr hold_esr 0 0.1
rleak rail 0 1g

