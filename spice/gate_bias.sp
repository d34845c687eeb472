.subckt gate_bias drive_p drive_n gp gn gate_mid enable_hv_b vpd vss
* coupling from the final inverters
xc_couple_p drive_p gp cap_cmim w=90u l=90u        ; 12 pF, about ten times the switch gate
xc_couple_n drive_n gn cap_cmim w=90u l=90u

* mid-node bias
* The gate coils tie both switch gates to this node, so it sets their dc level. A diode run near
* 40 uA/um puts it near 1.2 V, where slow_hot still reaches 1.8 V on the gate peak.
xm_feed feed enable_hv_b vpd vpd sg13_hv_pmos w=4u l=0.45u ng=1
xr_feed feed gate_mid vss rppd w=0.5u l=10u b=0        ; about 6 kohm, 0.12 mA at slow_hot
xm_diode gate_mid gate_mid vss vss sg13_hv_nmos w=3u l=0.45u ng=1   ; follows the hv threshold
xc_mid gate_mid vss cap_cmim w=26u l=26u            ; 1 pF, small against the 24 pF of couplings, so their step at enable lands the node near its bias

* pulled to vss whenever the output stage is disabled
xm_mid_off gate_mid enable_hv_b vss vss sg13_hv_nmos w=4u l=0.45u ng=1

* wire loads
xw_mid gate_mid vss cparasitic c=40f
xw_dp drive_p vss cparasitic c=30f
xw_dn drive_n vss cparasitic c=30f
.ends gate_bias
