antil startup, driver from rest kicked only by its own seeded thermal noise

.include $ROOT/bench/fixture.sp
.param code=32 osc=1 inj=0 pa=0 ps=1 noise_sigma=0 noise_step=20p
vrfoff srf 0 0
rrf srf rfin 50

* driver with its real loads, tank nets at the top level for the noise source
xcore tp tn rfin ibias b5 b4 b3 b2 b1 b0 osc_en inj_en vdd 0 antil_core
xlp tp vdd coil l=1.6n q=12
xln tn vdd coil l=1.6n q=12
xpdp tp drive_p tapp osc_en run_hv park_hv enable_hv vdd vpd 0 predriver
xpdn tn drive_n tapn osc_en run_hv park_hv enable_hv vdd vpd 0 predriver
xen tapp tapn osc_en pa_en enable_hv enable_hv_b run_hv park_hv vdd vpd 0 pa_enable
xps tapp psclk ps_en vdd 0 prescaler
xpl tapn vdd 0 prescaler_load
xgb drive_p drive_n gp gn gate_mid enable_hv_b vpd 0 gate_bias
xlgp gp gate_mid coil l=5.5n q=15
xlgn gn gate_mid coil l=5.5n q=15
xpa gp gn dp dn enable_hv enable_hv_b vdd 0 pa_stage
xon dp dn out vdr 0 output_network
rload out 0 50

* tank noise current, white to 25 GHz, density taken from .noise below
inoise tp tn dc 0 ac 1 trrandom(2 {noise_step} 0 {noise_sigma} 0)

.control
noise v(tp,tn) inoise dec 100 1.5g 2.5g
setplot noise1
let resonance = onoise_spectrum eq vecmax(onoise_spectrum)
let density = vecmax(resonance * inoise_spectrum)
let sigma = density / sqrt(2 * 20e-12)
let density_pa = density * 1e12
echo "noise_density_pa = $&density_pa"
alterparam noise_sigma = $&sigma
reset
set filetype=binary
save v(tp) v(tn) v(xpdp.stage1) v(xpdp.stage4)
tran 10p 120n
write startup.raw
.endc
.end
