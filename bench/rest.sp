antil rest, drain current with the output disabled and with the tank stopped

.include $ROOT/bench/fixture.sp
.param code=32 osc=1 inj=0 pa=0 ps=1
vrfoff srf 0 0
rrf srf rfin 50
xdut vdd 0 vpd vdr ibias rfin out b5 b4 b3 b2 b1 b0 osc_en inj_en pa_en ps_en psclk antil
rload out 0 50
xpsload psclk_in psclk dvdd 0 sg13g2_buf_1
.ic v(xdut.tp)={vdd+0.01} v(xdut.tn)={vdd-0.01}

* klu is about a fifth faster on this netlist and gives the same frequencies
.options klu
.control
set filetype=binary
save i(vvdr) v(xdut.gp) v(xdut.gn) v(xdut.tp) v(xdut.tn)

* calibration state, PA_EN low with the tank running
tran 10p 30n
write rest_disabled.raw

* PA_EN high with the tank stopped
alterparam osc=0
alterparam pa=1
alterparam ps=0
reset
tran 10p 30n
write rest_stopped.raw
.endc
.end
