Clamp loop: the ESRO and pump at the corner's input, vpump in the clamp's regulation, a load step on vpump
.include $ROOT/benches/board.spice
.param i_step=0.3u t_on=0.3m t_off=0.4m t_end=0.5m
.csparam t_end={t_end}

xesro d1 d2 g1 g2 0 esro
xpump vin g1 g2 vpump 0 dickson

* load step, about a running starter's draw
iload vpump 0 pwl(0 0 {t_on} 0 {t_on+100n} {i_step} {t_off} {i_step} {t_off+100n} 0)
vstep step 0 pwl(0 0 {t_on} 0 {t_on+100n} 1 {t_off} 1 {t_off+100n} 0)

* differential seed, 20 mV between the phases
.ic v(g1)=10m v(g2)=-10m

.control
save v(g1) v(vpump) v(step)
tran 20n $&t_end 0 20n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata clamp_step.txt v(g1) v(vpump) v(step)
.endc
.end
