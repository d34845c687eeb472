.subckt output_network dp dn out vdr vss
* drain feeds
xl_choke_p vdr dp coil l=2.6n q=15     ; finite feed, resonates part of the shunt capacitance
xl_choke_n vdr dn coil l=2.6n q=15

* lumped lattice balun, 50 ohm reactances for 25 ohm a drain
xl_balun_p dp port coil l=4.23n q=15
xc_balun_n dn port cap_cmim w=33.5u l=33.5u     ; 1.69 pF
xc_balun_p dp vss cap_cmim w=33.5u l=33.5u
* Return this arm to vdr, not vss, so that the drain dc does not flow to ground through it.
xl_balun_n dn vdr coil l=4.23n q=15

* output dc block
xc_block port out cap_cmim w=120u l=120u        ; 21.6 pF
xw_port port vss cparasitic c=40f
.ends output_network
