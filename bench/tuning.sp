antil tuning, free-running ends of the bank in calibration state

.include $ROOT/bench/fixture.sp
.param code=0 osc=1 inj=0 pa=0 ps=1
vrfoff srf 0 0
rrf srf rfin 50
xdut vdd 0 vpd vdr ibias rfin out b5 b4 b3 b2 b1 b0 osc_en inj_en pa_en ps_en psclk antil
rload out 0 50
xpsload psclk_in psclk dvdd 0 sg13g2_buf_1
* a small tank offset at the operating point leaves a coil current that starts the oscillation
.ic v(xdut.tp)={vdd+0.01} v(xdut.tn)={vdd-0.01}

* klu is about a fifth faster on this netlist and gives the same frequencies
.options klu
.control
set filetype=binary
tran 10p 20n
write tuning_code0.raw
alterparam code=63
reset
tran 10p 20n
write tuning_code63.raw
.endc
.end
