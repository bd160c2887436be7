* Piekick top level
.subckt piekick vin d1 d2 g1 g2 lx rail vss

* front end
xesro d1 d2 g1 g2 vss esro
xdickson vin g1 g2 vpump vss dickson

* starter
vsense_pump vpump vpump_csro 0
xcsro vpump_csro stop gate vss csro
xaux lx gate rail vss aux

* rail monitor
vsense_rail rail rail_monitor 0
xmonitor rail_monitor stop vss monitor

.ends piekick
