f0_ideal -- f0 and Q of the resonator against the same network around an ideal amplifier
* levels above the leaf cells; the ideal copy's network is the schematic's, with its bank bit
.include cells/capbank_bit.sp
.include cells/capbank.sp
.include cells/resonet.sp
.include cells/resonator.sp
.include benches/drivers.sp

* two copies, each on its own bias cell and IF driver, tap loaded by 0.10 pF a side
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
* --- real
xbr idr ilr iota vcm vocm vcmq vdda 0 bias
vidr idr 0 0
vilr ilr 0 0
vip  sp cm dc 0 ac 0.5
vin  sn cm dc 0 ac -0.5
xin  sp sn cm vcm inp inn 0 ifdriver
xres inp inn xp xn qp qn t7 t6 t5 t4 t3 t2 t1 t0 vocm vcmq iota vdda vddd 0 resonator
cinp qp 0 0.1p
cinn qn 0 0.1p
* --- ideal: resonet around a VCVS pair, 100 dB a side, no pole
xbi idi ili iotai vcmi vocmi vcmqi vdda 0 bias
vidi idi 0 0
vili ili 0 0
xdi iotai iotai 0 0 sg13_lv_nmos w=2u l=1u ng=1
evo vob 0 vocmi 0 1
eop outpi vob xni xpi 5e4
eon outni vob xpi xni 5e4
vipi spi cmi dc 0 ac 0.5
vini sni cmi dc 0 ac -0.5
xini spi sni cmi vcmi inpi inni 0 ifdriver
xnet inpi inni xpi xni outpi outni ypi yni qpi qni t7 t6 t5 t4 t3 t2 t1 t0 vcmqi iotai vdda vddd 0 resonet
cinpi qpi 0 0.1p
cinni qni 0 0.1p
* --- code (altered in the control block)
vt7 t7 0 0
vt6 t6 0 0
vt5 t5 0 0
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
.option method=gear reltol=1e-4
.nodeset v(xres.outp)=0.6 v(xres.outn)=0.6 v(xp)=0.72 v(xn)=0.72
.control
* the code's high level is vddd, read from the operating point
op
let vbv = v(vddd)
let xcm = (v(xp)+v(xn))/2
let ocm = (v(xres.outp)+v(xres.outn))/2
echo "op_x_cm = $&xcm"
echo "op_vo_cm = $&ocm"
set vb = "$&vbv"
foreach c 0 128 255
  if $c = 0
    alter vt7 dc = 0
    alter vt6 dc = 0
    alter vt5 dc = 0
    alter vt4 dc = 0
    alter vt3 dc = 0
    alter vt2 dc = 0
    alter vt1 dc = 0
    alter vt0 dc = 0
  end
  if $c = 128
    alter vt7 dc = $vb
  end
  if $c = 255
    alter vt6 dc = $vb
    alter vt5 dc = $vb
    alter vt4 dc = $vb
    alter vt3 dc = $vb
    alter vt2 dc = $vb
    alter vt1 dc = $vb
    alter vt0 dc = $vb
  end
* f0 at the peak of |Y'|, signed Q = -(w0/2) dphi/dw there; pull = (f0_real - f0_ideal)/f0_ideal
  ac lin 3001 6meg 36meg
  let hr = v(qp) - v(qn)
  let hi = v(qpi) - v(qni)
  let mr = abs(hr)
  let mi = abs(hi)
  let dr = deriv(mr)
  let di = deriv(mi)
  meas ac fr when dr=0 fall=1
  meas ac fi when di=0 fall=1
  let w = 2*pi*frequency
  let sr = deriv(unwrap(cph(hr)))/deriv(w)
  let si = deriv(unwrap(cph(hi)))/deriv(w)
  meas ac sr0 find sr at=fr
  meas ac si0 find si at=fi
  let qr = -(2*pi*fr/2)*sr0
  let qi = -(2*pi*fi/2)*si0
  let fr_mhz = fr/1e6
  let fi_mhz = fi/1e6
  let pull = 100*(fr - fi)/fi
  echo "f0_real_mhz_code$c = $&fr_mhz"
  echo "f0_ideal_mhz_code$c = $&fi_mhz"
  echo "pull_pct_code$c = $&pull"
  echo "q_real_code$c = $&qr"
  echo "q_ideal_code$c = $&qi"
* the same, under one name for the row q_ratio (judged at each of the three codes)
  echo "q_ratio = $&qi"
end
.endc
.end
