.subckt predriver in out tap pa_en vdd vpd vss
* input coupling and self bias
xc_in in gate1 cap_cmim w=10u l=10u                   ; 150 fF, four times the first gate so the tank sees little
xr_bias1 gate1 stage1 vss rppd w=0.5u l=40u b=0       ; 21 kohm holds the gate at the trip point
xw_in in vss cparasitic c=3f

* lv chain
xm_n1 stage1 gate1 vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2
xm_p1 stage1 gate1 vdd vdd sg13_lv_pmos w=7u l=0.13u ng=4     ; gain at slow_hot with a 0.45 V input
xm_n2 tap stage1 vss vss sg13_lv_nmos w=5u l=0.13u ng=3
xm_p2 tap stage1 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=6
xw_tap tap vss cparasitic c=5f

* enable nand
* The enable sits after the tap, so the tank and the prescaler see the same load while disabled.
xm_n3a stage3 tap nand_mid vss sg13_lv_nmos w=16u l=0.13u ng=8     ; series pair, as strong as an 8 um inverter
xm_n3b nand_mid pa_en vss vss sg13_lv_nmos w=16u l=0.13u ng=8
xm_p3a stage3 tap vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8         ; 32 um on the tap, twice its driver
xm_p3b stage3 pa_en vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
xm_n4 stage4 stage3 vss vss sg13_lv_nmos w=24u l=0.13u ng=12   ; fan-out of three from here on
xm_p4 stage4 stage3 vdd vdd sg13_lv_pmos w=48u l=0.13u ng=24
xm_n5 stage5 stage4 vss vss sg13_lv_nmos w=72u l=0.13u ng=36
xm_p5 stage5 stage4 vdd vdd sg13_lv_pmos w=144u l=0.13u ng=72  ; about 1 pF of coupled level-shift gates
xw_stage5 stage5 vss cparasitic c=20f

* hv level shift, each gate coupled and biased near its threshold
xc_shift_n stage5 shift_gn cap_cmim w=40u l=40u       ; 2.4 pF, four times the gate, so 0.8 of the lv swing arrives
xc_shift_p stage5 shift_gp cap_cmim w=40u l=40u
xr_shift_n shift_gn bias_n vss rppd w=0.5u l=4u b=0   ; 2.1 kohm
xr_shift_p shift_gp bias_p vss rppd w=0.5u l=4u b=0
xm_shift_n shift shift_gn vss vss sg13_hv_nmos w=250u l=0.45u ng=50
xm_shift_p shift shift_gp vpd vpd sg13_hv_pmos w=400u l=0.40u ng=80   ; the hv pmos has a third of the nmos current
xw_shift shift vss cparasitic c=40f

* threshold references
* The duty of the shift follows the balance of these two references exponentially. The pmos side is set
* slightly stronger, so with its input stopped the shift rests at vpd and the final inverter holds the switch off.
xr_ref_n vpd bias_n vss rppd w=0.5u l=95u b=0         ; 48 kohm
xm_ref_n bias_n bias_n vss vss sg13_hv_nmos w=60u l=0.45u ng=12    ; about 0.5 uA/um
xr_ref_p bias_p vss vss rppd w=0.5u l=95u b=0
xm_ref_p bias_p bias_p vpd vpd sg13_hv_pmos w=8u l=0.40u ng=2      ; about 4 uA/um
xc_ref_n bias_n vss cap_cmim w=20u l=20u           ; 0.6 pF against supply noise
xc_ref_p bias_p vpd cap_cmim w=20u l=20u

* enable level shift, dc
xm_enable_n enable_b pa_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; static, minimum size
xm_enable_p enable_b pa_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm_en_n1 disable_hv pa_en vss vss sg13_hv_nmos w=2u l=0.45u ng=1      ; four times the pmos, so the latch flips at 1.08 V
xm_en_n2 enable_hv enable_b vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xm_en_p1 disable_hv enable_hv vpd vpd sg13_hv_pmos w=0.5u l=0.45u ng=1
xm_en_p2 enable_hv disable_hv vpd vpd sg13_hv_pmos w=0.5u l=0.45u ng=1

* disable clamps after the coupling
xm_clamp_n shift_gn disable_hv vss vss sg13_hv_nmos w=2u l=0.45u ng=1  ; a few kohm, the gates hold no dc
xm_clamp_p shift_gp disable_hv vss vss sg13_hv_nmos w=2u l=0.45u ng=1

* final inverter
xm_n6 out shift vss vss sg13_hv_nmos w=90u l=0.45u ng=18      ; best of the final-inverter sizings in the scratch studies
xm_p6 out shift vpd vpd sg13_hv_pmos w=180u l=0.40u ng=36     ; hv pmos at L 0.40 um (rule Gat.a4)
xw_out out vss cparasitic c=60f
.ends predriver
