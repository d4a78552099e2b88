pocketwave cell S-parameters, both ranges

* The line sits at VCC less the drop of the largest termination, clamped at 2.5 V.
xdut b c mid emit vcas rng rngn 0 pw_cell

* port 1 and base bias tee
vin in 0 dc 0 ac 1 portnum 1 z0 50
cin in b 1u
lbase b bias 1m
vbb bias 0 dc 0.95

* port 2 and collector bias tee
vout out 0 dc 0 ac 0 portnum 2 z0 50
cout out c 1u
lcoll c line 1m
vcc line 0 dc {min(2.5, vdd - 1.1)}

* cascode base fed through a choke so the cell's own bypass carries the AC
lcas vcas cascode 1m
vcas cascode 0 dc 2.0
vrng rng 0 dc 1.2
vrngn rngn 0 dc 0

.control
set num_threads=1

* The switch's gate sits at 1.2 V in the high range, the level the bias generator makes from VCC.
* A third pass at 1.1 V, the low end of that level, shows how far the gain follows it.
let vgate = 1.2
let vgate_low = 1.1
let vline = @vcc[dc]
let failed = 0
let pass = 0
let low = 0
let high = 0
let vb = 0
let vcasv = 0
let ic = 0
let ve = 0
let vbe = 0
let ie = 0
let r1 = 0
let vce_upper = 0
let vce_lower = 0
let kmin = 0
let mumin = 0
let rinmin = 0
let gm = 0
let cin_ff = 0
let cout_ff = 0
let ze = 0
let ic_ma = 0
let vce_max = 0
let k_hi = 0
let mu_hi = 0
let rin_hi = 0
let gm_hi = 0
let cin_hi = 0
let cout_hi = 0
let ze_hi = 0
let ic_hi = 0
let vce_hi = 0
let k_lo = 0
let mu_lo = 0
let rin_lo = 0
let gm_lo = 0
let cin_lo = 0
let cout_lo = 0
let ze_lo = 0
let ic_lo = 0
let vce_lo = 0
let gm_hi_low_gate = 0

* passes: high range, low range, high range at the low gate level
dowhile pass < 3
  if pass = 0
    alter vrng dc = $&vgate
    alter vrngn dc = 0
  end
  if pass = 1
    alter vrng dc = 0
    alter vrngn dc = $&vgate
  end
  if pass = 2
    alter vrng dc = $&vgate_low
    alter vrngn dc = 0
  end

  * trim VBB for 3.0 mA by bisection, and VCAS for a 0.1 V lower Vce on the upper HBT
  let low = 0.6
  let high = 1.5
  let vcasv = 2.0
  repeat 26
    let vb = (low + high)/2
    alter vbb dc = $&vb
    alter vcas dc = $&vcasv
    op
    let ic = -i(vcc)
    let ve = v(emit)
    let vbe = v(vcas) - v(mid)
    let vcasv = ve + (vline - ve)/2 + 0.05 + vbe
    if ic > 3m
      let high = vb
    else
      let low = vb
    end
  end

  * bias check
  alter vcas dc = $&vcasv
  op
  let ic = -i(vcc)
  let ie = -i(vcc) - i(vcas) - i(vbb)
  let r1 = (v(emit) - v(xdut.tap))/ie
  let vce_upper = v(c) - v(mid)
  let vce_lower = v(mid) - v(emit)
  let ic_ma = ic*1000
  let vce_max = vce_upper
  if vce_lower > vce_upper
    let vce_max = vce_lower
  end
  if abs(ic - 3m) > 15u
    let failed = failed + 1
    echo "bias trim missed 3 mA: ic = $&ic"
  end

  * two-port figures
  sp dec 20 1e9 100e9
  if abs(frequency[20] - 10e9) > 1e3
    let failed = failed + 1
  end
  let delta = s_1_1*s_2_2 - s_1_2*s_2_1
  let k = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2)/(2*mag(s_1_2*s_2_1))
  let mu = (1 - mag(s_1_1)^2)/(mag(s_2_2 - conj(s_1_1)*delta) + mag(s_1_2*s_2_1))
  let zin = 50*(1 + s_1_1)/(1 - s_1_1)
  let den = (1 + s_1_1)*(1 + s_2_2) - s_1_2*s_2_1
  let y11 = ((1 - s_1_1)*(1 + s_2_2) + s_1_2*s_2_1)/den/50
  let y21 = -2*s_2_1/den/50
  let y22 = ((1 + s_1_1)*(1 - s_2_2) + s_1_2*s_2_1)/den/50
  let kmin = vecmin(k)
  let mumin = vecmin(mu)
  let rinmin = vecmin(real(zin))
  let gm = mag(y21[20])*1000
  let cin_ff = imag(y11[20])/(2*pi*frequency[20])*1e15
  let cout_ff = imag(y22[20])/(2*pi*frequency[20])*1e15

  * emitter impedance from the drop across R1
  ac lin 1 10e9 10e9
  let ze = r1*mag(v(emit)/(v(emit) - v(xdut.tap)))

  if pass = 0
    let k_hi = kmin
    let mu_hi = mumin
    let rin_hi = rinmin
    let gm_hi = gm
    let cin_hi = cin_ff
    let cout_hi = cout_ff
    let ze_hi = ze
    let ic_hi = ic_ma
    let vce_hi = vce_max
  end
  if pass = 1
    let k_lo = kmin
    let mu_lo = mumin
    let rin_lo = rinmin
    let gm_lo = gm
    let cin_lo = cin_ff
    let cout_lo = cout_ff
    let ze_lo = ze
    let ic_lo = ic_ma
    let vce_lo = vce_max
  end
  if pass = 2
    let gm_hi_low_gate = gm
    if kmin < k_hi
      let k_hi = kmin
    end
    if mumin < mu_hi
      let mu_hi = mumin
    end
    if rinmin < rin_hi
      let rin_hi = rinmin
    end
  end
  let pass = pass + 1
end

if failed > 0
  echo "cell bench failed"
  quit 1
end

* worst of both ranges
let kmin = min(k_hi, k_lo)
let mumin = min(mu_hi, mu_lo)
let rinmin = min(rin_hi, rin_lo)
let vce_max = max(vce_hi, vce_lo)
let s21_hi = 20*log10(150*gm_hi/1000) - 0.5
let s21_lo = 20*log10(150*gm_lo/1000) - 0.5
let gate_step = 20*log10(gm_hi/gm_hi_low_gate)

echo "k_min = $&kmin"
echo "mu_min = $&mumin"
echo "k_hi_min = $&k_hi"
echo "k_lo_min = $&k_lo"
echo "mu_hi_min = $&mu_hi"
echo "mu_lo_min = $&mu_lo"
echo "rin_min_ohm = $&rinmin"
echo "rin_hi_min_ohm = $&rin_hi"
echo "rin_lo_min_ohm = $&rin_lo"
echo "gm_hi_ms = $&gm_hi"
echo "gm_lo_ms = $&gm_lo"
echo "ze_hi_ohm = $&ze_hi"
echo "ze_lo_ohm = $&ze_lo"
echo "cin_hi_ff = $&cin_hi"
echo "cin_lo_ff = $&cin_lo"
echo "cout_hi_ff = $&cout_hi"
echo "cout_lo_ff = $&cout_lo"
echo "ic_hi_ma = $&ic_hi"
echo "ic_lo_ma = $&ic_lo"
echo "vce_cell_max_v = $&vce_max"
echo "s21_hi_est_db = $&s21_hi"
echo "s21_lo_est_db = $&s21_lo"
echo "gain_hi_gate_1v2_over_1v1_db = $&gate_step"
.endc
.end
