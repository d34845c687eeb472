* antil top level of the analog blocks, included by the benches
.subckt antil vdd vss vpd vdr ibias rfin out b5 b4 b3 b2 b1 b0 osc_en inj_en pa_en ps_en psclk

* driver core and tank
xcore tp tn rfin ibias b5 b4 b3 b2 b1 b0 osc_en inj_en vdd vss antil_core
xlp tp vdd coil l=1.6n q=12
xln tn vdd coil l=1.6n q=12

* pre-driver chains and their enables
xpdp tp drive_p tapp osc_en run_hv park_hv enable_hv vdd vpd vss predriver
xpdn tn drive_n tapn osc_en run_hv park_hv enable_hv vdd vpd vss predriver
xen tapp tapn osc_en pa_en enable_hv enable_hv_b run_hv park_hv vdd vpd vss pa_enable

* prescaler on one side, its equal load on the other
xps tapp psclk ps_en vdd vss prescaler
xpl tapn vdd vss prescaler_load

* resonant gate drive, a coil from each switch gate to the biased mid node
xgb drive_p drive_n gp gn gate_mid enable_hv_b vpd vss gate_bias
xlgp gp gate_mid coil l=5.5n q=15
xlgn gn gate_mid coil l=5.5n q=15

* output stage and network
xpa gp gn dp dn enable_hv enable_hv_b vdd vss pa_stage
xon dp dn out vdr vss output_network

* supply decoupling
xdec vdd vpd vdr vss decoupling
.ends antil
