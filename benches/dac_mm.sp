dac_mm -- the seven DAC cells' currents in one mismatch sample, against their mean
* levels above the leaf cells
.include cells/dac.sp
.include benches/drivers.sp

* DAC with outputs held at 0.72 V and an ideal 10 uA iref: a common bias error is a gain error
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vxp xp 0 0.72
vxn xn 0 0.72
vop xp outp 0
von xn outn 0
iref vdda iref 10u
* thermometer codes n = 0..7, one a period: q_k rises at (k+1) T - 3 ns, while clkd is low
vq0 q0 0 pwl(0 0 12.575n 0 12.625n {vddd})
vq1 q1 0 pwl(0 0 28.200n 0 28.250n {vddd})
vq2 q2 0 pwl(0 0 43.825n 0 43.875n {vddd})
vq3 q3 0 pwl(0 0 59.450n 0 59.500n {vddd})
vq4 q4 0 pwl(0 0 75.075n 0 75.125n {vddd})
vq5 q5 0 pwl(0 0 90.700n 0 90.750n {vddd})
vq6 q6 0 pwl(0 0 106.325n 0 106.375n {vddd})
xd outp outn q6 q5 q4 q3 q2 q1 q0 qr6 qr5 qr4 qr3 qr2 qr1 qr0 clkd iref vddd vdda 0 dac

* clkd through the clock driver, after the DAC so that its cells keep their draws of a given seed
vck clks 0 pulse(0 {vddd} 2n 50p 50p 7.7625n 15.625n)
vddk vddk 0 {vddd}
xdrv clks clkd vddk 0 clkdriver croute=30f
.option method=gear reltol=1e-4 rshunt=1e12
.save i(vop) i(von) v(clkd) v(vddd)
.control
* settled currents only: 100 ps steps read them as 20 ps steps do
tran 50p 128n 0 100p
let id = i(vop) - i(von)
* id with n cells on, 6 ns after the clkd rise of period n: (2n - 7) I_u and the cancelling offset
let vcd = v(clkd)/v(vddd)
foreach n 0 1 2 3 4 5 6 7
  let k = $n + 1
  meas tran tck$n when vcd=0.5 rise=$&k
  let tr = tck$n + 6n
  meas tran i$n find id at=$&tr
end
* cell k: (id(k + 1) - id(k))/2, the offset dropping out
let iu = vector(7)
let iu[0] = (i1 - i0)/2
let iu[1] = (i2 - i1)/2
let iu[2] = (i3 - i2)/2
let iu[3] = (i4 - i3)/2
let iu[4] = (i5 - i4)/2
let iu[5] = (i6 - i5)/2
let iu[6] = (i7 - i6)/2
let iu = abs(iu)*1e6
let m = mean(iu)
let dev = iu - m
let s = sqrt(mean(dev*dev)*7/6)
let iu_mean_ua = m
let iu_sigma_pct = 100*s/m
let iu_maxerr_pct = 100*vecmax(abs(dev))/m
let iu0_ua = iu[0]
let iu1_ua = iu[1]
let iu2_ua = iu[2]
let iu3_ua = iu[3]
let iu4_ua = iu[4]
let iu5_ua = iu[5]
let iu6_ua = iu[6]
echo "iu0_ua = $&iu0_ua"
echo "iu1_ua = $&iu1_ua"
echo "iu2_ua = $&iu2_ua"
echo "iu3_ua = $&iu3_ua"
echo "iu4_ua = $&iu4_ua"
echo "iu5_ua = $&iu5_ua"
echo "iu6_ua = $&iu6_ua"
echo "iu_mean_ua = $&iu_mean_ua"
echo "iu_sigma_pct = $&iu_sigma_pct"
echo "iu_maxerr_pct = $&iu_maxerr_pct"
* the spread over c4(7) = 0.9594, so that its mean over mismatch samples is unbiased
let iu_sigma_u_pct = iu_sigma_pct/0.9594
echo "iu_sigma_u_pct = $&iu_sigma_u_pct"
.endc
.end
