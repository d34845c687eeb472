* supplies and bias of antil
.include $ROOT/spice/antil.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies
vvdd vdd 0 {vdd}
vvpd vpd 0 {vpd}
vvdr vdr 0 {vdr}
vdig dvdd 0 {vdd}
iib vdd ibias 100u
