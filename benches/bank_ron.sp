bank_ron -- R_on of the bank MSB over the V_o swing, and the off-state load on Y
* levels above the leaf cells (the harness supplies the leaves)
.include cells/capbank.sp
* C_p bank (a = V_o, b = Y): code 128 (MSB only), a swept 0.30..0.90 V, b at 0.72 V DC.
*   Z_ab at f0 = 16 MHz: R_on = Re(Z), w0_ron_cmsb = Re(Z)/|Im(Z)| (= omega0*R_on*C_MSB).
* C_n bank (a = X, b = V_o): code 128, a swept 0.62..0.82 V (X CM +-0.1 V).
* Off load: C_p bank at code 0, a and b driven together (AC 1): the current into b is what
*   the bank loads Y with to ground; printed in % of C_p(0) = 41 x 32.5 fF.
vdd vddd 0 {vddd}
va  a 0 dc 0.6 ac 1
vb  b 0 dc 0.72 ac 0
xp  a b vddd 0 0 0 0 0 0 0 0 vddd vddd vddd vddd vddd vddd vddd vddd 0 capbank n0=2 n1=4 n2=8 n3=16 n4=32 n5=64 n6=128 n7=256
vna an 0 dc 0.72 ac 1
vnb bn 0 dc 0.6 ac 0
xn  an bn vddd 0 0 0 0 0 0 0 0 vddd vddd vddd vddd vddd vddd vddd vddd 0 capbank wpu=0.16u wnu=0.04u
vc  ac0 0 dc 0.6 ac 1
vcb bc0 0 dc 0.72 ac 1
xc  ac0 bc0 0 0 0 0 0 0 0 0 vddd vddd vddd vddd vddd vddd vddd vddd vddd 0 capbank n0=2 n1=4 n2=8 n3=16 n4=32 n5=64 n6=128 n7=256
.option method=gear reltol=1e-4
.control
let w0 = 2*pi*16e6
let vlist = vector(13)*0.05 + 0.3
let rmax = 0
let wrcmax = 0
let xlist = vector(5)*0.05 + 0.62
let rnmax = 0
let wrcn = 0
let lmax = 0
let cp0 = 1.33e-12
let k = 0
while k < 13
  let v = vlist[k]
  alter va dc = v
  ac lin 1 16meg 16meg
  let z = 1/i(vb)
  let r = real(z)
  let wrc = real(z)/abs(imag(z))
  let r0 = r
  let wrc0 = wrc
  echo "cp_msb  va = $&v  ron_ohm = $&r0  w0RC = $&wrc0"
  if r0 > rmax
    let rmax = r0
    let wrcmax = wrc0
  end
  let k = k + 1
end
echo "ron_max_ohm = $&rmax"
echo "w0_ron_cmsb = $&wrcmax"
let k = 0
while k < 5
  let v = xlist[k]
  alter vna dc = v
  ac lin 1 16meg 16meg
  let z = 1/i(vnb)
  let r0 = real(z)
  let wrc0 = real(z)/abs(imag(z))
  echo "cn_msb  va = $&v  ron_ohm = $&r0  w0RC = $&wrc0"
  if r0 > rnmax
    let rnmax = r0
    let wrcn = wrc0
  end
  let k = k + 1
end
echo "cn_ron_max_ohm = $&rnmax"
echo "cn_w0_ron_cmsb = $&wrcn"
let k = 0
while k < 13
  let v = vlist[k]
  alter vc dc = v
  ac lin 1 16meg 16meg
  let cl = abs(imag(-i(vcb)))/w0
  let c0 = cl
  if c0 > lmax
    let lmax = c0
  end
  let k = k + 1
end
let offpct = 100*lmax/cp0
let lmaxf = lmax*1e15
echo "off_load_ff = $&lmaxf"
echo "off_load_pct = $&offpct"
.endc
.end
