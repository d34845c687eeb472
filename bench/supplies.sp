* supplies and bias of antil, each supply through its package pin
.include $ROOT/spice/antil.sp
.include $ROOT/bench/package.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies
vvdd vdd_board 0 {vdd}
vvpd vpd_board 0 {vpd}
vvdr vdr_board 0 {vdr}
xpkg_vdd vdd_board vdd package
xpkg_vpd vpd_board vpd package
xpkg_vdr vdr_board vdr package

* logic supply and bias current, not through the IP's pins
vdig dvdd 0 {vdd}
iib dvdd ibias 100u
