antil system, calibration logic from a warm start through injection to lock

.include $ROOT/bench/supplies.sp
.include $ROOT/bench/carrier.sp

* reference and reset through kit buffers
vref sref 0 pulse(0 {vdd} 5n 0.5n 0.5n 18.73n 38.4615n)
rref sref iref 50
xbufref clk_ref iref dvdd 0 sg13g2_buf_2
vrst srst 0 pwl(0 0 20n 0 20.5n {vdd})
rrst srst irst 1k
xbufrst rst_n irst dvdd 0 sg13g2_buf_2
xbufps psclk_logic psclk dvdd 0 sg13g2_buf_2

* static inputs: target of the carrier, short window, warm start from the stored code
.param target={floor(fc*256/(16*26e6)+0.5)}
.param t0={floor(target/1)-2*floor(target/2)} t1={floor(target/2)-2*floor(target/4)}
.param t2={floor(target/4)-2*floor(target/8)} t3={floor(target/8)-2*floor(target/16)}
.param t4={floor(target/16)-2*floor(target/32)} t5={floor(target/32)-2*floor(target/64)}
.param t6={floor(target/64)-2*floor(target/128)} t7={floor(target/128)-2*floor(target/256)}
.param t8={floor(target/256)-2*floor(target/512)} t9={floor(target/512)-2*floor(target/1024)}
.param t10={floor(target/1024)-2*floor(target/2048)}
.param s1={floor(stored/2)-2*floor(stored/4)} s2={floor(stored/4)-2*floor(stored/8)}
.param s3={floor(stored/8)-2*floor(stored/16)} s4={floor(stored/16)-2*floor(stored/32)}
.param s5={floor(stored/32)-2*floor(stored/64)}
vt0 lt0 0 {vdd*t0}
vt1 lt1 0 {vdd*t1}
vt2 lt2 0 {vdd*t2}
vt3 lt3 0 {vdd*t3}
vt4 lt4 0 {vdd*t4}
vt5 lt5 0 {vdd*t5}
vt6 lt6 0 {vdd*t6}
vt7 lt7 0 {vdd*t7}
vt8 lt8 0 {vdd*t8}
vt9 lt9 0 {vdd*t9}
vt10 lt10 0 {vdd*t10}
vs1 ls1 0 {vdd*s1}
vs2 ls2 0 {vdd*s2}
vs3 ls3 0 {vdd*s3}
vs4 ls4 0 {vdd*s4}
vs5 ls5 0 {vdd*s5}

* logic through d_cosim, one input and one output vector in port order
* in_low equals in_high, because an unknown between thresholds reads as an extra clock edge
* system.py writes the model calibration, naming the logic by its copy in the run folder
aref [clk_ref rst_n psclk_logic lt10 lt9 lt8 lt7 lt6 lt5 lt4 lt3 lt2 lt1 lt0 dvdd dvdd ls5 ls4 ls3 ls2 ls1 0 0]
+ [d_clk d_rst d_ps d_t10 d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_short d_warm d_s5 d_s4 d_s3 d_s2 d_s1 d_s0 d_recal] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
acal [d_clk d_rst d_ps d_t10 d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_short d_warm d_s5 d_s4 d_s3 d_s2 d_s1 d_s0 d_recal]
+ [d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 d_osc d_ps_en d_inj d_pa d_done d_fail] calibration
aout [d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 d_osc d_ps_en d_inj d_pa d_done d_fail]
+ [lb5 lb4 lb3 lb2 lb1 lb0 losc lps lin lpa ldone lfail] to_pins
.model to_pins dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* kit buffers onto the analog pins
xbufb5 b5 lb5 dvdd 0 sg13g2_buf_2
xbufb4 b4 lb4 dvdd 0 sg13g2_buf_2
xbufb3 b3 lb3 dvdd 0 sg13g2_buf_2
xbufb2 b2 lb2 dvdd 0 sg13g2_buf_2
xbufb1 b1 lb1 dvdd 0 sg13g2_buf_2
xbufb0 b0 lb0 dvdd 0 sg13g2_buf_2
xbufosc osc_en losc dvdd 0 sg13g2_buf_2
xbufps_en ps_en lps dvdd 0 sg13g2_buf_2
xbufinj inj_en lin dvdd 0 sg13g2_buf_2
xbufpa pa_en lpa dvdd 0 sg13g2_buf_2
xbufdone done ldone dvdd 0 sg13g2_buf_1
xbuffail fail lfail dvdd 0 sg13g2_buf_1

xdut vdd 0 vpd vdr ibias rfin out b5 b4 b3 b2 b1 b0 osc_en inj_en pa_en ps_en psclk antil
rload out 0 50
