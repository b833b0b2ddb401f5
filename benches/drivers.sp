* IF and clock drivers

* IF input: the receiver's IF buffer a side as a Thevenin source, and the route to the pins
* sp, sn: the buffer's open-circuit outputs, driven by ideal sources against cm
* cm: the buffer's output CM, vcm buffered
* outp, outn: to inp, inn
.subckt ifdriver sp sn cm vcm outp outn vss
Ecm cm vss vcm vss 1
* buffer's closed-loop output impedance at 16 MHz, 0.8 % of R_in
* Noiseless, since the source's noise belongs to the receiver, not to this IP.
Rsp sp outp 300 noisy=0
Rsn sn outn 300 noisy=0
* buffer output and ~0.5 mm of route a side: a pole at 2.7 GHz
Xcp outp vss cparasitic c=200f
Xcn outn vss cparasitic c=200f
.ends ifdriver

* Clock: the clock tree's last buffer (sg13g2_buf_4's devices), from an ideal square wave on in
* croute: ~0.3 mm of route to clk; a bench that drives clkc or clkd sets it to match clockgen's edge
.subckt clkdriver in out vdd vss croute=60f
XM1p mid in vdd vdd sg13_lv_pmos w=1.68u l=0.13u ng=2
XM1n mid in vss vss sg13_lv_nmos w=0.74u l=0.13u
XM2p out mid vdd vdd sg13_lv_pmos w=4.48u l=0.13u ng=4
XM2n out mid vss vss sg13_lv_nmos w=2.96u l=0.13u ng=4
Xcr out vss cparasitic c={croute}
.ends clkdriver
