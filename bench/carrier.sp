* carrier from 50 ohm, available power pin_dbm
.param rf_emf={sqrt(0.4*pwr(10, pin_dbm/10))}
vrf srf 0 sin(0 {rf_emf} {fc})
rrf srf rfin 50
