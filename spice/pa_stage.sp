.subckt pa_stage gp gn dp dn enable_hv enable_hv_b vdd vss
* driven switches
xm_switch_p dp gp vss vss sg13_hv_nmos w=700u l=0.45u ng=175    ; 2.7 ohm at typical, wider lost PAE at slow_hot in the sweep
xm_switch_n dn gn vss vss sg13_hv_nmos w=700u l=0.45u ng=175

* assisting pair, gates from the opposite drains
xm_assist_p dp assist_p vss vss sg13_hv_nmos w=400u l=0.45u ng=100  ; wider lost efficiency in the sweep
xm_assist_n dn assist_n vss vss sg13_hv_nmos w=400u l=0.45u ng=100
xc_couple_p dn assist_p cap_cmim w=82u l=82u       ; 10 pF, ten times the assisting gate
xc_couple_n dp assist_n cap_cmim w=82u l=82u
xr_bias_p assist_p bias vss rppd w=1u l=4u b=0       ; 1 kohm, 10 ns settling for 0.25 mW a side
xr_bias_n assist_n bias vss rppd w=1u l=4u b=0

* assisting bias, vss while disabled
* The bias is VDD, not a divided level, because the drains swing only to about 2 VDR and the assisting gates need all of it.
* It is passed from VDD by the hv enable, so it falls with either supply.
xm_bias_pass vdd enable_hv bias vss sg13_hv_nmos w=40u l=0.45u ng=10    ; it follows near cutoff, so it is wide to charge the 20 pF of assisting gates in about 40 ns
xm_bias_off bias enable_hv_b vss vss sg13_hv_nmos w=10u l=0.45u ng=3
xr_bias_rest bias vss vss rppd w=0.5u l=96u b=0       ; 50 kohm holds it at VSS with VPD absent

* shunt trim
xc_trim_p dp vss cap_cmim w=20u l=20u     ; 0.6 pF a side
xc_trim_n dn vss cap_cmim w=20u l=20u

* wire loads
xw_gp gp vss cparasitic c=60f
xw_gn gn vss cparasitic c=60f
xw_dp dp vss cparasitic c=120f
xw_dn dn vss cparasitic c=120f
.ends pa_stage
