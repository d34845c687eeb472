.subckt pa_stage gp gn dp dn vss
* driven switches
xm_switch_p dp gp vss vss sg13_hv_nmos w=600u l=0.45u ng=120   ; best driven width of the scratch studies
xm_switch_n dn gn vss vss sg13_hv_nmos w=600u l=0.45u ng=120

* assisting pair, gates from the opposite drains
xm_assist_p dp assist_p vss vss sg13_hv_nmos w=450u l=0.45u ng=90  ; gain in power saturates above 600 um
xm_assist_n dn assist_n vss vss sg13_hv_nmos w=450u l=0.45u ng=90
xc_couple_p dn assist_p cap_cmim w=50u l=50u       ; 3.8 pF, about four times the assisting gate
xc_couple_n dp assist_n cap_cmim w=50u l=50u
xr_bias_p assist_p bias vss rppd w=1u l=4u b=0       ; 1 kohm
xr_bias_n assist_n bias vss rppd w=1u l=4u b=0

* assisting bias from the mean of the switch gates
* The pair is biased only while the switches are driven, so with PA_EN low or the tank stopped it has no
* loop gain and cannot oscillate on its own.
xr_mean_p gp bias vss rppd w=1u l=8u b=0           ; 2.1 kohm, 0.5 mW from each gate
xr_mean_n gn bias vss rppd w=1u l=8u b=0
xr_mean_bottom bias vss vss rppd w=1u l=16u b=0     ; 0.8 of the mean, 1.2 V at typical
xc_bias bias vss cap_cmim w=10u l=10u               ; 150 fF, the two gates' ripple cancels here

* wire loads
xw_gp gp vss cparasitic c=60f
xw_gn gn vss cparasitic c=60f
xw_dp dp vss cparasitic c=120f
xw_dn dn vss cparasitic c=120f
.ends pa_stage
