* supplies, bias and control pins of antil
.include $ROOT/bench/supplies.sp

* static control pins from their levels through 1 kohm
.param bit0={floor(code/1)-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)} bit5={floor(code/32)-2*floor(code/64)}
vpin0 sb0 0 {vdd*bit0}
vpin1 sb1 0 {vdd*bit1}
vpin2 sb2 0 {vdd*bit2}
vpin3 sb3 0 {vdd*bit3}
vpin4 sb4 0 {vdd*bit4}
vpin5 sb5 0 {vdd*bit5}
vpin6 sosc 0 {vdd*osc}
vpin7 sinj 0 {vdd*inj}
vpin8 spa 0 {vdd*pa}
rpin0 sb0 b0 1k
rpin1 sb1 b1 1k
rpin2 sb2 b2 1k
rpin3 sb3 b3 1k
rpin4 sb4 b4 1k
rpin5 sb5 b5 1k
rpin6 sosc osc_en 1k
rpin7 sinj inj_en 1k
rpin8 spa pa_en 1k

* the prescaler enable toggles, so it comes through a kit buffer
* it rises after the operating point, which a running TSPC chain lacks
vpin9 sps 0 pwl(0 0 0.5n 0 0.55n {vdd*ps})
rpin9 sps ips 1k
xbuf9 ps_en ips dvdd 0 sg13g2_buf_2
