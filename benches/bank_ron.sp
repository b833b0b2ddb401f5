bank_ron -- R_on of the bank MSBs at the virtual ground, and the off-state load on Y
* the bank and its bit, which the configuration does not list as leaves
.include cells/capbank_bit.sp
.include cells/capbank.sp

* C_p bank at code 128: a at X, b at Y (0.6 V); C_p bit 1.93 x its C_n bit (rb, cells/resonet.sp)
vdd vddd 0 {vddd}
va  a 0 dc 0.72 ac 1
vb  b 0 dc 0.6 ac 0
xp  a b vddd 0 0 0 0 0 0 0 0 vddd vddd vddd vddd vddd vddd vddd vddd 0 capbank cu={2.35*1.93} wpu=0.06u wdu=0.03u
* C_n bank at code 128: b at V_o
vna an 0 dc 0.72 ac 1
vnb bn 0 dc 0.6 ac 0
xn  an bn vddd 0 0 0 0 0 0 0 0 vddd vddd vddd vddd vddd vddd vddd vddd 0 capbank cu=2.35 wpu=0.1u wdu=0
* C_p bank at code 0, a and b driven together: the current into b is its load from Y to ground
vc  ac0 0 dc 0.72 ac 1
vcb bc0 0 dc 0.6 ac 1
xc  ac0 bc0 0 0 0 0 0 0 0 0 vddd vddd vddd vddd vddd vddd vddd vddd vddd 0 capbank cu={2.35*1.93} wpu=0.06u wdu=0.03u
.option method=gear reltol=1e-4
.control
let w0 = 2*pi*16e6
let xlist = vector(5)*0.05 + 0.62
let rmax = 0
let wrcmax = 0
let rnmax = 0
let wrcn = 0
let lmax = 0
* C_p(0) for the off load in %: 39 units and the 50 fF fine term
let cp0 = 1.3175e-12
* sweep X's CM over 0.62-0.82 V; R_on = Re(Z_ab), w0RC = Re(Z)/|Im(Z)| at 16 MHz
let k = 0
while k < 5
  let v = xlist[k]
  alter va dc = v
  alter vna dc = v
  alter vc dc = v
  ac lin 1 16meg 16meg
  let z = 1/i(vb)
  let r0 = real(z)
  let wrc0 = real(z)/abs(imag(z))
  echo "cp_msb  va = $&v  ron_ohm = $&r0  w0RC = $&wrc0"
  if r0 > rmax
    let rmax = r0
    let wrcmax = wrc0
  end
  let zn = 1/i(vnb)
  let rn0 = real(zn)
  let wrcn0 = real(zn)/abs(imag(zn))
  echo "cn_msb  va = $&v  ron_ohm = $&rn0  w0RC = $&wrcn0"
  if rn0 > rnmax
    let rnmax = rn0
    let wrcn = wrcn0
  end
  let cl = abs(imag(-i(vcb)))/w0
  if cl > lmax
    let lmax = cl
  end
  let k = k + 1
end
let offpct = 100*lmax/cp0
let lmaxf = lmax*1e15
echo "ron_max_ohm = $&rmax"
echo "w0_ron_cmsb = $&wrcmax"
echo "cn_ron_max_ohm = $&rnmax"
echo "cn_w0_ron_cmsb = $&wrcn"
echo "off_load_ff = $&lmaxf"
echo "off_load_pct = $&offpct"
.endc
.end
