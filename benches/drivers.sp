* drivers: the IF input and the clock as the receiver drives them

* IF input: the receiver's IF buffer a side, as its Thevenin equivalent, and the route to the pins
* sp, sn: the buffer's open-circuit outputs (a deck's ideal sources, between sp/sn and cm)
* cm: its output CM, the IP's vcm pin buffered
* outp, outn: to the IP's inp, inn
.subckt ifdriver sp sn cm vcm outp outn vss
Ecm cm vss vcm vss 1
* op-amp buffer's closed-loop output impedance at 16 MHz (~20 dB of loop gain left there): 300 ohm,
* 0.8 % of R_in. Noiseless: the source's noise is the receiver's, not the IP's (.noise estimates)
Rsp sp outp 300 noisy=0
Rsn sn outn 300 noisy=0
* buffer output and ~0.5 mm of route, a side: a pole at 2.7 GHz with the 300 ohm
Xcp outp vss cparasitic c=200f
Xcn outn vss cparasitic c=200f
.ends ifdriver

* Clock: the clock tree's last buffer, sg13g2_buf_4's devices, from an ideal square wave on in
* Into the clk pin (clockgen's input and 60 fF): 10-90 % edges 0.06-0.19 ns and 0.08-0.18 ns of
* delay over the corners. croute: ~0.3 mm of route to the clk pin; a block bench that drives an
* internal clock (clkc, clkd) sets it so that its edge matches the clockgen's there.
.subckt clkdriver in out vdd vss croute=60f
XM1p mid in vdd vdd sg13_lv_pmos w=1.68u l=0.13u ng=2
XM1n mid in vss vss sg13_lv_nmos w=0.74u l=0.13u
XM2p out mid vdd vdd sg13_lv_pmos w=4.48u l=0.13u ng=4
XM2n out mid vss vss sg13_lv_nmos w=2.96u l=0.13u ng=4
Xcr out vss cparasitic c={croute}
.ends clkdriver
