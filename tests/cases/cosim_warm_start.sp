calibration logic alone through d_cosim, warm start from stored code 42

* reference and reset
vref ref 0 pulse(0 1.2 5n 0.5n 0.5n 18.73n 38.4615n)
vrst rst 0 pwl(0 0 20n 0 20.5n 1.2)
vhigh high 0 1.2

* short window, warm start, stored code 101010, PSCLK held low
aref [ref rst 0 0 0 0 0 0 0 0 0 0 0 0 high high high 0 high 0 high 0 0]
+ [d_clk d_rst d_ps d_t10 d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_short d_warm d_s5 d_s4 d_s3 d_s2 d_s1 d_s0 d_recal] to_logic
.model to_logic adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p
acal [d_clk d_rst d_ps d_t10 d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_short d_warm d_s5 d_s4 d_s3 d_s2 d_s1 d_s0 d_recal]
+ [d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 d_osc d_ps_en d_inj d_pa d_done d_fail] calibration
aout [d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 d_osc d_ps_en d_inj d_pa d_done d_fail]
+ [b5 b4 b3 b2 b1 b0 osc_en ps_en inj_en pa_en done fail] to_pins
.model to_pins dac_bridge out_low=0 out_high=1.2 t_rise=100p t_fall=100p
