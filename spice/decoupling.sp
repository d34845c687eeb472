.subckt decoupling vdd vpd vdr vss
* drain node, 150 pF against the balun's return current behind the 1 nH pin
xc_vdr1 vdr vss cap_cmim w=130u l=130u
xc_vdr2 vdr vss cap_cmim w=130u l=130u
xc_vdr3 vdr vss cap_cmim w=130u l=130u
xc_vdr4 vdr vss cap_cmim w=130u l=130u
xc_vdr5 vdr vss cap_cmim w=130u l=130u
xc_vdr6 vdr vss cap_cmim w=130u l=130u

* pre-driver rail, 25 pF for the final inverters' charging current
xc_vpd1 vpd vss cap_cmim w=130u l=130u

* core rail, 25 pF, because the tank's centre tap bouncing on the pin pulls its frequency
xc_vdd1 vdd vss cap_cmim w=130u l=130u

* damping of both rails
* A bare decoupling capacitor and the 1 nH pin ring near 700 MHz with a Q of about 45, and a
* pre-driver chain left at its trip point by a stopped tank rings with them. 50 pF behind about
* 4 ohm, near the rail's characteristic impedance, brings the Q near 1.
xr_vpd_damp vpd vpd_damp vss rsil w=10u l=5u b=0       ; 3.5 ohm of film and 0.9 ohm of contacts
xc_vpd2 vpd_damp vss cap_cmim w=130u l=130u
xc_vpd3 vpd_damp vss cap_cmim w=130u l=130u
xr_vdd_damp vdd vdd_damp vss rsil w=10u l=5u b=0
xc_vdd2 vdd_damp vss cap_cmim w=130u l=130u
xc_vdd3 vdd_damp vss cap_cmim w=130u l=130u
.ends decoupling
