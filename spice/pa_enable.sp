.subckt pa_enable tapp tapn osc_en pa_en enable_hv enable_hv_b run_hv park_hv vdd vpd vss
* activity detector
* Each pull-down conducts only while its gate's tap is above the other tap by a threshold, so
* the sense node falls only on a differential swing. Taps that rest, are parked at one rail or
* move together (supply bounce through the package) leave both off and the sense node at VDD.
xm_sense_p sense tapp tapn vss sg13_lv_nmos w=2u l=0.13u ng=1      ; 150 fF to VSS in under 1 ns at full tap swing
xm_sense_n sense tapn tapp vss sg13_lv_nmos w=2u l=0.13u ng=1
xr_hold sense vdd vss rhigh w=0.5u l=85u b=0               ; 250 kohm with 150 fF, released in about 30 ns
xc_hold sense vss cap_cmim w=10u l=10u
xm_active_n active sense vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm_active_p active sense vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xw_sense sense vss cparasitic c=3f

* fail-safe enable
* The pull toward disabled is the weak pmos on VPD. Only the nmos stack, whose top gate is
* VDD itself, can override it, so without VDD the output stage reads disabled.
xm_enable_hold enable_x vss vpd vpd sg13_hv_pmos w=0.5u l=3u ng=1
xm_enable_vdd enable_x vdd enable_1 vss sg13_hv_nmos w=3u l=0.45u ng=1
xm_enable_pa enable_1 pa_en enable_2 vss sg13_hv_nmos w=3u l=0.45u ng=1
xm_enable_active enable_2 active vss vss sg13_hv_nmos w=3u l=0.45u ng=1
xm_enable_run enable_x run_hv vpd vpd sg13_hv_pmos w=4u l=0.45u ng=1     ; disables within a few ns of OSC_EN falling, long before the detector releases
xm_enable_n1 enable_hv enable_x vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xm_enable_p1 enable_hv enable_x vpd vpd sg13_hv_pmos w=6u l=0.45u ng=2      ; drives both nand footers and the bias pass
xm_enable_n2 enable_hv_b enable_hv vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xm_enable_p2 enable_hv_b enable_hv vpd vpd sg13_hv_pmos w=2u l=0.45u ng=1
xw_enable enable_hv vss cparasitic c=20f

* fail-safe run
xm_run_hold run_x vss vpd vpd sg13_hv_pmos w=0.5u l=3u ng=1
xm_run_vdd run_x vdd run_1 vss sg13_hv_nmos w=2u l=0.45u ng=1
xm_run_osc run_1 osc_en vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xm_run_n1 run_hv run_x vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xm_run_p1 run_hv run_x vpd vpd sg13_hv_pmos w=2u l=0.45u ng=1
xm_run_n2 park_hv run_hv vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xm_run_p2 park_hv run_hv vpd vpd sg13_hv_pmos w=2u l=0.45u ng=1
xw_run run_hv vss cparasitic c=20f
.ends pa_enable
