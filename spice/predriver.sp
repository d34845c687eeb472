.subckt predriver in out tap osc_en run_hv park_hv enable_hv vdd vpd vss
* input coupling and self bias
xc_in in gate1 cap_cmim w=10u l=10u                   ; 150 fF, four times the first gate so the tank sees little
xr_bias1 gate1 return1 vss rppd w=0.5u l=40u b=0      ; 21 kohm holds the gate at the trip point
xw_in in vss cparasitic c=3f

* lv park, gate at VSS and the feedback open
* Parked this way stage3 ends high, so the hv stage's output falls and the final inverter's
* output stays at VSS while the enable is still high.
xm_park1 gate1 osc_en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm_return1_n return1 osc_en stage1 vss sg13_lv_nmos w=1u l=0.13u ng=1
xm_return1_p return1 osc_en_b stage1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm_osc_n osc_en_b osc_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm_osc_p osc_en_b osc_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* lv chain
xm_n1 stage1 gate1 vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2
xm_p1 stage1 gate1 vdd vdd sg13_lv_pmos w=7u l=0.13u ng=4     ; gain at slow_hot with a 0.45 V input
xm_n2 tap stage1 vss vss sg13_lv_nmos w=5u l=0.13u ng=3
xm_p2 tap stage1 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=6
xw_tap tap vss cparasitic c=5f
xm_n3 stage3 tap vss vss sg13_lv_nmos w=18u l=0.13u ng=10
xm_p3 stage3 tap vdd vdd sg13_lv_pmos w=36u l=0.13u ng=20      ; drives the 2.5 pF coupling into the hv gate

* hv stage, ac coupled and self biased
xc_hv stage3 gate4 cap_cmim w=41u l=41u               ; 2.5 pF, ten times the hv gate
xr_bias4 gate4 return4 vss rppd w=0.5u l=5u b=0       ; 2.6 kohm with 2.5 pF settles in about 7 ns
xm_n4 stage4 gate4 vss vss sg13_hv_nmos w=45u l=0.45u ng=12
xm_p4 stage4 gate4 vpd vpd sg13_hv_pmos w=120u l=0.45u ng=30  ; trip near mid-rail, so the duty stays near 50%

* hv park, gate at VPD and the feedback open
* The feedback path opens when parked, because the 2.6 kohm would otherwise sit across VPD (about 1 mA).
xm_park4 gate4 run_hv vpd vpd sg13_hv_pmos w=2u l=0.45u ng=1
xm_return4_n return4 run_hv stage4 vss sg13_hv_nmos w=4u l=0.45u ng=1
xm_return4_p return4 park_hv stage4 vpd sg13_hv_pmos w=8u l=0.45u ng=2

* nand2 gated by the enable
xm_n5a stage5 stage4 nand_mid vss sg13_hv_nmos w=45u l=0.45u ng=11
xm_n5b nand_mid enable_hv vss vss sg13_hv_nmos w=45u l=0.45u ng=11
xm_p5a stage5 stage4 vpd vpd sg13_hv_pmos w=90u l=0.45u ng=22   ; fast rise, it sets the switch turn-off
xm_p5b stage5 enable_hv vpd vpd sg13_hv_pmos w=2u l=0.45u ng=1   ; only holds the node high while disabled

* final inverter, into the gate coupling
xm_n6 out stage5 vss vss sg13_hv_nmos w=60u l=0.45u ng=15
xm_p6 out stage5 vpd vpd sg13_hv_pmos w=168u l=0.45u ng=42     ; the gate coil carries the switch gate's charge, so this drives only losses and harmonics
.ends predriver
