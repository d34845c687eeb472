.subckt antil_core tp tn rfin ibias b5 b4 b3 b2 b1 b0 osc_en inj_en vdd vss
* bias mirror
xmd ibias ibias diode_src vss sg13_lv_nmos w=4u l=0.5u ng=1       ; unit of both tails, 100 uA
xmds diode_src vdd vss vss sg13_lv_nmos w=2u l=0.13u ng=1        ; copies the enable switch drop
* the filter keeps the tail's 2f ripple off the mirror gates
xrf ibias nbias vss rppd w=0.5u l=19.2u b=0
xcf nbias vss cap_cmim w=25.8u l=25.8u

* cross-coupled pair
* the pair sits in its own p-well over deep n-well, so its drains never see VSS across a junction
xm1 tp tn tail pwell sg13_lv_nmos w=60u l=0.13u ng=12        ; gm well above 2/Rp at slow_cold
xm2 tn tp tail pwell sg13_lv_nmos w=60u l=0.13u ng=12
xmt tail nbias tail_src vss sg13_lv_nmos w=120u l=0.5u ng=30   ; 30 units of the diode, 3 mA
xmte tail_src osc_en vss vss sg13_lv_nmos w=60u l=0.13u ng=6  ; about 30 mV at 3 mA

* injection pair
* a well of its own, because a locked injection source falls 0.3 V below the pair's well at slow_cold
xmi1 tp inj_p inj_tail pwell_inj sg13_lv_nmos w=30u l=0.13u ng=6   ; steers the whole tail at 0.32 V peak
xmi2 tn inj_n inj_tail pwell_inj sg13_lv_nmos w=30u l=0.13u ng=6
xmit inj_tail nbias inj_src vss sg13_lv_nmos w=60u l=0.5u ng=15  ; 15 units, 1.5 mA
xmie inj_src inj_en vss vss sg13_lv_nmos w=30u l=0.13u ng=3
xcin rfin inj_p cap_cmim w=25.8u l=25.8u                     ; 1 pF
xrinp inj_p vinj vss rppd w=0.5u l=19.2u b=0                  ; 10 kohm
xrinn inj_n vinj vss rppd w=0.5u l=19.2u b=0
xcig inj_n vss cap_cmim w=25.8u l=25.8u

* bias string, 1.05 V for the injection gates, 0.7 V for the bank, 0.49 and 0.4 VDD for the wells
* the injection gates sit at 1.05 V rather than 0.95 V: a locked tank swings 0.56 V a side
* at fast_cold, and the higher source keeps the injection drain-source under 1.5 V
xrs1 vdd vinj vss rppd w=0.5u l=14.4u b=0
xrs2 vinj vbank vss rppd w=0.5u l=16.6u b=1
xrs3 vbank pwell vss rppd w=0.5u l=10.9u b=0
xrs4 pwell pwell_inj vss rppd w=0.5u l=10.6u b=0
xrs5 pwell_inj vss vss rppd w=0.5u l=23.1u b=1
xcvi vinj vss cap_cmim w=20u l=20u
xcvb vbank vss cap_cmim w=20u l=20u
xcvw pwell vss cap_cmim w=25.8u l=25.8u                  ; holds the well against the tail's 2f swing
xcvwi pwell_inj vss cap_cmim w=25.8u l=25.8u

* fixed tank capacitance
* two halves, because the kit's generator stops at 30 um a side
xcfix_0 tp tn cap_cmim w=20.8u l=20.8u                  ; code 0 at 2.1 GHz at typical, extracted
xcfix_1 tp tn cap_cmim w=20.8u l=20.8u

* an off bit holds its switch terminals at 0.7 V rather than VDD, so the swing coupled
* through its units leaves every terminal under 1.5 V at 1.32 V
* each bit node carries about the same fixed parasitic on the extraction (wiring, bias
* resistors, switch junctions), so the units grow toward bit 0 to keep on minus off binary
* bank bit 5
xms5 bank5p b5 bank5n vss sg13_lv_nmos w=176u l=0.13u ng=16
xmbp5 bias5 b5 vbank vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmbn5 bias5 b5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xrbp5 bank5p bias5 vss rppd w=0.5u l=48u b=1
xrbn5 bank5n bias5 vss rppd w=0.5u l=48u b=1
xcp5_0 tp bank5p cap_cmim w=5.1u l=5.1u
xcp5_1 tp bank5p cap_cmim w=5.1u l=5.1u
xcp5_2 tp bank5p cap_cmim w=5.1u l=5.1u
xcp5_3 tp bank5p cap_cmim w=5.1u l=5.1u
xcp5_4 tp bank5p cap_cmim w=5.1u l=5.1u
xcp5_5 tp bank5p cap_cmim w=5.1u l=5.1u
xcp5_6 tp bank5p cap_cmim w=5.1u l=5.1u
xcp5_7 tp bank5p cap_cmim w=5.1u l=5.1u
xcp5_8 tp bank5p cap_cmim w=5.1u l=5.1u
xcp5_9 tp bank5p cap_cmim w=5.1u l=5.1u
xcp5_10 tp bank5p cap_cmim w=5.1u l=5.1u
xcp5_11 tp bank5p cap_cmim w=5.1u l=5.1u
xcp5_12 tp bank5p cap_cmim w=5.1u l=5.1u
xcp5_13 tp bank5p cap_cmim w=5.1u l=5.1u
xcp5_14 tp bank5p cap_cmim w=5.1u l=5.1u
xcp5_15 tp bank5p cap_cmim w=5.1u l=5.1u
xcp5_16 tp bank5p cap_cmim w=5.1u l=5.1u
xcp5_17 tp bank5p cap_cmim w=5.1u l=5.1u
xcp5_18 tp bank5p cap_cmim w=5.1u l=5.1u
xcp5_19 tp bank5p cap_cmim w=5.1u l=5.1u
xcp5_20 tp bank5p cap_cmim w=5.1u l=5.1u
xcp5_21 tp bank5p cap_cmim w=5.1u l=5.1u
xcp5_22 tp bank5p cap_cmim w=5.1u l=5.1u
xcp5_23 tp bank5p cap_cmim w=5.1u l=5.1u
xcp5_24 tp bank5p cap_cmim w=5.1u l=5.1u
xcp5_25 tp bank5p cap_cmim w=5.1u l=5.1u
xcp5_26 tp bank5p cap_cmim w=5.1u l=5.1u
xcp5_27 tp bank5p cap_cmim w=5.1u l=5.1u
xcp5_28 tp bank5p cap_cmim w=5.1u l=5.1u
xcp5_29 tp bank5p cap_cmim w=5.1u l=5.1u
xcp5_30 tp bank5p cap_cmim w=5.1u l=5.1u
xcp5_31 tp bank5p cap_cmim w=5.1u l=5.1u
xcn5_0 tn bank5n cap_cmim w=5.1u l=5.1u
xcn5_1 tn bank5n cap_cmim w=5.1u l=5.1u
xcn5_2 tn bank5n cap_cmim w=5.1u l=5.1u
xcn5_3 tn bank5n cap_cmim w=5.1u l=5.1u
xcn5_4 tn bank5n cap_cmim w=5.1u l=5.1u
xcn5_5 tn bank5n cap_cmim w=5.1u l=5.1u
xcn5_6 tn bank5n cap_cmim w=5.1u l=5.1u
xcn5_7 tn bank5n cap_cmim w=5.1u l=5.1u
xcn5_8 tn bank5n cap_cmim w=5.1u l=5.1u
xcn5_9 tn bank5n cap_cmim w=5.1u l=5.1u
xcn5_10 tn bank5n cap_cmim w=5.1u l=5.1u
xcn5_11 tn bank5n cap_cmim w=5.1u l=5.1u
xcn5_12 tn bank5n cap_cmim w=5.1u l=5.1u
xcn5_13 tn bank5n cap_cmim w=5.1u l=5.1u
xcn5_14 tn bank5n cap_cmim w=5.1u l=5.1u
xcn5_15 tn bank5n cap_cmim w=5.1u l=5.1u
xcn5_16 tn bank5n cap_cmim w=5.1u l=5.1u
xcn5_17 tn bank5n cap_cmim w=5.1u l=5.1u
xcn5_18 tn bank5n cap_cmim w=5.1u l=5.1u
xcn5_19 tn bank5n cap_cmim w=5.1u l=5.1u
xcn5_20 tn bank5n cap_cmim w=5.1u l=5.1u
xcn5_21 tn bank5n cap_cmim w=5.1u l=5.1u
xcn5_22 tn bank5n cap_cmim w=5.1u l=5.1u
xcn5_23 tn bank5n cap_cmim w=5.1u l=5.1u
xcn5_24 tn bank5n cap_cmim w=5.1u l=5.1u
xcn5_25 tn bank5n cap_cmim w=5.1u l=5.1u
xcn5_26 tn bank5n cap_cmim w=5.1u l=5.1u
xcn5_27 tn bank5n cap_cmim w=5.1u l=5.1u
xcn5_28 tn bank5n cap_cmim w=5.1u l=5.1u
xcn5_29 tn bank5n cap_cmim w=5.1u l=5.1u
xcn5_30 tn bank5n cap_cmim w=5.1u l=5.1u
xcn5_31 tn bank5n cap_cmim w=5.1u l=5.1u

* bank bit 4
xms4 bank4p b4 bank4n vss sg13_lv_nmos w=88u l=0.13u ng=8
xmbp4 bias4 b4 vbank vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmbn4 bias4 b4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xrbp4 bank4p bias4 vss rppd w=0.5u l=48u b=1
xrbn4 bank4n bias4 vss rppd w=0.5u l=48u b=1
xcp4_0 tp bank4p cap_cmim w=5.15u l=5.15u
xcp4_1 tp bank4p cap_cmim w=5.15u l=5.15u
xcp4_2 tp bank4p cap_cmim w=5.15u l=5.15u
xcp4_3 tp bank4p cap_cmim w=5.15u l=5.15u
xcp4_4 tp bank4p cap_cmim w=5.15u l=5.15u
xcp4_5 tp bank4p cap_cmim w=5.15u l=5.15u
xcp4_6 tp bank4p cap_cmim w=5.15u l=5.15u
xcp4_7 tp bank4p cap_cmim w=5.15u l=5.15u
xcp4_8 tp bank4p cap_cmim w=5.15u l=5.15u
xcp4_9 tp bank4p cap_cmim w=5.15u l=5.15u
xcp4_10 tp bank4p cap_cmim w=5.15u l=5.15u
xcp4_11 tp bank4p cap_cmim w=5.15u l=5.15u
xcp4_12 tp bank4p cap_cmim w=5.15u l=5.15u
xcp4_13 tp bank4p cap_cmim w=5.15u l=5.15u
xcp4_14 tp bank4p cap_cmim w=5.15u l=5.15u
xcp4_15 tp bank4p cap_cmim w=5.15u l=5.15u
xcn4_0 tn bank4n cap_cmim w=5.15u l=5.15u
xcn4_1 tn bank4n cap_cmim w=5.15u l=5.15u
xcn4_2 tn bank4n cap_cmim w=5.15u l=5.15u
xcn4_3 tn bank4n cap_cmim w=5.15u l=5.15u
xcn4_4 tn bank4n cap_cmim w=5.15u l=5.15u
xcn4_5 tn bank4n cap_cmim w=5.15u l=5.15u
xcn4_6 tn bank4n cap_cmim w=5.15u l=5.15u
xcn4_7 tn bank4n cap_cmim w=5.15u l=5.15u
xcn4_8 tn bank4n cap_cmim w=5.15u l=5.15u
xcn4_9 tn bank4n cap_cmim w=5.15u l=5.15u
xcn4_10 tn bank4n cap_cmim w=5.15u l=5.15u
xcn4_11 tn bank4n cap_cmim w=5.15u l=5.15u
xcn4_12 tn bank4n cap_cmim w=5.15u l=5.15u
xcn4_13 tn bank4n cap_cmim w=5.15u l=5.15u
xcn4_14 tn bank4n cap_cmim w=5.15u l=5.15u
xcn4_15 tn bank4n cap_cmim w=5.15u l=5.15u

* bank bit 3
xms3 bank3p b3 bank3n vss sg13_lv_nmos w=44u l=0.13u ng=4
xmbp3 bias3 b3 vbank vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmbn3 bias3 b3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xrbp3 bank3p bias3 vss rppd w=0.5u l=48u b=1
xrbn3 bank3n bias3 vss rppd w=0.5u l=48u b=1
xcp3_0 tp bank3p cap_cmim w=5.25u l=5.25u
xcp3_1 tp bank3p cap_cmim w=5.25u l=5.25u
xcp3_2 tp bank3p cap_cmim w=5.25u l=5.25u
xcp3_3 tp bank3p cap_cmim w=5.25u l=5.25u
xcp3_4 tp bank3p cap_cmim w=5.25u l=5.25u
xcp3_5 tp bank3p cap_cmim w=5.25u l=5.25u
xcp3_6 tp bank3p cap_cmim w=5.25u l=5.25u
xcp3_7 tp bank3p cap_cmim w=5.25u l=5.25u
xcn3_0 tn bank3n cap_cmim w=5.25u l=5.25u
xcn3_1 tn bank3n cap_cmim w=5.25u l=5.25u
xcn3_2 tn bank3n cap_cmim w=5.25u l=5.25u
xcn3_3 tn bank3n cap_cmim w=5.25u l=5.25u
xcn3_4 tn bank3n cap_cmim w=5.25u l=5.25u
xcn3_5 tn bank3n cap_cmim w=5.25u l=5.25u
xcn3_6 tn bank3n cap_cmim w=5.25u l=5.25u
xcn3_7 tn bank3n cap_cmim w=5.25u l=5.25u

* bank bit 2
xms2 bank2p b2 bank2n vss sg13_lv_nmos w=22u l=0.13u ng=2
xmbp2 bias2 b2 vbank vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmbn2 bias2 b2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xrbp2 bank2p bias2 vss rppd w=0.5u l=48u b=1
xrbn2 bank2n bias2 vss rppd w=0.5u l=48u b=1
xcp2_0 tp bank2p cap_cmim w=5.4u l=5.4u
xcp2_1 tp bank2p cap_cmim w=5.4u l=5.4u
xcp2_2 tp bank2p cap_cmim w=5.4u l=5.4u
xcp2_3 tp bank2p cap_cmim w=5.4u l=5.4u
xcn2_0 tn bank2n cap_cmim w=5.4u l=5.4u
xcn2_1 tn bank2n cap_cmim w=5.4u l=5.4u
xcn2_2 tn bank2n cap_cmim w=5.4u l=5.4u
xcn2_3 tn bank2n cap_cmim w=5.4u l=5.4u

* bank bit 1
xms1 bank1p b1 bank1n vss sg13_lv_nmos w=11u l=0.13u ng=1
xmbp1 bias1 b1 vbank vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmbn1 bias1 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xrbp1 bank1p bias1 vss rppd w=0.5u l=48u b=1
xrbn1 bank1n bias1 vss rppd w=0.5u l=48u b=1
xcp1_0 tp bank1p cap_cmim w=5.7u l=5.7u
xcp1_1 tp bank1p cap_cmim w=5.7u l=5.7u
xcn1_0 tn bank1n cap_cmim w=5.7u l=5.7u
xcn1_1 tn bank1n cap_cmim w=5.7u l=5.7u

* bank bit 0
xms0 bank0p b0 bank0n vss sg13_lv_nmos w=5.5u l=0.13u ng=1      ; 132 ohm on, branch Q 30 at slow_cold
xmbp0 bias0 b0 vbank vdd sg13_lv_pmos w=0.5u l=0.13u ng=1     ; no dc load, so 0.7 V is enough supply
xmbn0 bias0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xrbp0 bank0p bias0 vss rppd w=0.5u l=48u b=1    ; 50 kohm
xrbn0 bank0n bias0 vss rppd w=0.5u l=48u b=1
xcp0_0 tp bank0p cap_cmim w=6.15u l=6.15u
xcn0_0 tn bank0n cap_cmim w=6.15u l=6.15u

.ends antil_core
