* true-single-phase divide-by-2, output fed back as its own data
* a high stop pulls q low, and with its clock held low every node of the
* stage is then driven, so a stopped chain holds no floating node
.subckt prescaler_toggle clk q stop vdd vss wn=1u wp=1.5u wc=1u
xmp1 a q vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xmp2 x clk a vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xmn1 x q vss vss sg13_lv_nmos w={wn} l=0.13u ng=1

xmp3 y clk vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xmn2 y x b vss sg13_lv_nmos w={wn} l=0.13u ng=1
xmn3 b clk vss vss sg13_lv_nmos w={wc} l=0.13u ng=1

xmp4 q y vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xmn4 q clk c vss sg13_lv_nmos w={wc} l=0.13u ng=1
xmn5 c y vss vss sg13_lv_nmos w={wn} l=0.13u ng=1

xmn6 q stop vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1    ; only holds q, kept small for the q load

* dynamic nodes
* Clock feedthrough pushed these nodes 0.3 V past the rails at fast_cold, 1.6 V across a device.
* About 5 fF each holds them to 1.45 V and still divides 2.4 GHz at slow_hot.
xc_a a vss cap_cmim w=1.8u l=1.8u
xc_x x vss cap_cmim w=1.8u l=1.8u
xc_y y vss cap_cmim w=1.8u l=1.8u
xc_b b vss cap_cmim w=1.8u l=1.8u
.ends prescaler_toggle

* input buffer and enable gate, shared with the load copy
.subckt prescaler_input in clock stop vdd vss
xmn1 inverse in vss vss sg13_lv_nmos w=1u l=0.13u ng=1    ; small, it is the tap's load
xmp1 inverse in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xw1 inverse vss cparasitic c=3f

* nor with the switching input next to the output
xmn2 clock inverse vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmn3 clock stop vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp2 d stop vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2    ; series pair, four times n for a fast clock rise
xmp3 clock inverse d vdd sg13_lv_pmos w=4u l=0.13u ng=2
.ends prescaler_input

.subckt prescaler in psclk ps_en vdd vss
xw1 in vss cparasitic c=5f
xinput in clock stop vdd vss prescaler_input
xw2 clock vss cparasitic c=2f

* stop
xmn1 stop ps_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmp1 stop ps_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xw3 stop vss cparasitic c=4f

* divide by 16
xstage1 clock q1 stop vdd vss prescaler_toggle wn=1u wp=1.5u wc=1u    ; full input rate
xw4 q1 vss cparasitic c=1f
xstage2 q1 q2 stop vdd vss prescaler_toggle wn=0.6u wp=1u wc=0.6u    ; half rate, lighter load on q1
xw5 q2 vss cparasitic c=1f
xstage3 q2 q3 stop vdd vss prescaler_toggle wn=0.5u wp=0.8u wc=0.5u
xw6 q3 vss cparasitic c=1f
xstage4 q3 q4 stop vdd vss prescaler_toggle wn=0.5u wp=0.8u wc=0.5u
xw7 q4 vss cparasitic c=1f

* output buffer
xmn2 p q4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmp2 p q4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmn3 psclk p vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1   ; drives the route to the logic
xmp3 psclk p vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xw8 psclk vss cparasitic c=20f
.ends prescaler

* same input load as prescaler, gate held as in operation
.subckt prescaler_load in vdd vss
xw1 in vss cparasitic c=5f
xinput in clock vdd vdd vss prescaler_input
xw2 clock vss cparasitic c=2f
.ends prescaler_load
