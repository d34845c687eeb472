.subckt output_network dp dn out vdr vss
* drain feeds
xl_choke_p vdr dp coil l=2n q=15    ; 2 nH, its loss resistance also carries the dc current
xl_choke_n vdr dn coil l=2n q=15

* lumped hybrid balun, 50 ohm across the drains into 50 ohm, equal arm reactances
xl_balun_p dp port coil l=4.23n q=15
xc_balun_n dn port cap_cmim w=33.6u l=33.6u     ; 1.69 pF against the 4.23 nH arm
xc_balun_p dp vss cap_cmim w=33.6u l=33.6u
* Return this arm to vdr, not vss, so that the drain dc does not flow to ground through it.
xl_balun_n dn vdr coil l=4.23n q=15

* output dc block
xc_block port out cap_cmim w=120u l=120u        ; 21.6 pF
xw_port port vss cparasitic c=40f
.ends output_network
