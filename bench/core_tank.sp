antil_core free-running at code 0 with its coils and the pre-driver chains as load

.include $ROOT/spice/coil.sp
.include $ROOT/spice/predriver.sp
.include $ROOT/spice/pa_enable.sp
.include $ROOT/spice/gate_bias.sp
.include $ROOT/spice/pa_stage.sp
.include $ROOT/spice/prescaler.sp

vvdd vdd 0 {vdd}
vvpd vpd 0 {vpd}
vvdr vdr 0 {vdr}
iib vdd ibias 100u

* static pins through 1 kohm, injection off and the output stage disabled
vlow low 0 0
vhigh high 0 {vdd}
rb5 low b5 1k
rb4 low b4 1k
rb3 low b3 1k
rb2 low b2 1k
rb1 low b1 1k
rb0 low b0 1k
rosc high osc_en 1k
rinj low inj_en 1k
rpa low pa_en 1k
rrf rfin 0 50

xcore tp tn rfin ibias b5 b4 b3 b2 b1 b0 osc_en inj_en vdd 0 antil_core
xlp tp vdd coil l=1.6n q=12
xln tn vdd coil l=1.6n q=12

* next stages
xpdp tp drive_p tapp osc_en run_hv park_hv enable_hv vdd vpd 0 predriver
xpdn tn drive_n tapn osc_en run_hv park_hv enable_hv vdd vpd 0 predriver
xen tapp tapn osc_en pa_en enable_hv enable_hv_b run_hv park_hv vdd vpd 0 pa_enable
xplp tapp vdd 0 prescaler_load
xpln tapn vdd 0 prescaler_load
xgb drive_p drive_n gp gn gate_mid enable_hv_b vpd 0 gate_bias
xlgp gp gate_mid coil l=5.5n q=15
xlgn gn gate_mid coil l=5.5n q=15
xpa gp gn vdr vdr enable_hv enable_hv_b vdd 0 pa_stage

* a small tank offset at the operating point leaves a coil current that starts the oscillation
.ic v(tp)={vdd+0.01} v(tn)={vdd-0.01}

.control
save tp tn
tran 10p 20n
let tank = v(tp) - v(tn)
meas tran swing pp tank from=14n to=20n
meas tran first when tank=0 rise=1 td=8n
meas tran last when tank=0 rise=21 td=8n
if swing > 0.2
  let f_high_ghz = 20 / (last - first) / 1e9
  echo "f_high_ghz = $&f_high_ghz"
  echo "swing_v = $&swing"
end
.endc
.end
