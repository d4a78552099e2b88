pocketwave gain array transadmittance at 10 GHz, high range

xdut b1 b2 b3 b4 b5 b6 c1 c2 c3 c4 c5 c6 m1 m2 m3 m4 m5 m6 e1 e2 e3 e4 e5 e6 vcas rng rngn 0 pw_array

* all six landings driven together from one base source
vbb bb 0 dc 0.95 ac 1
rb1 bb b1 1m
rb2 bb b2 1m
rb3 bb b3 1m
rb4 bb b4 1m
rb5 bb b5 1m
rb6 bb b6 1m

* each collector landing held at the collector line's DC level, AC ground
vc1 c1 0 dc {min(2.5, vdd - 1.1)}
vc2 c2 0 dc {min(2.5, vdd - 1.1)}
vc3 c3 0 dc {min(2.5, vdd - 1.1)}
vc4 c4 0 dc {min(2.5, vdd - 1.1)}
vc5 c5 0 dc {min(2.5, vdd - 1.1)}
vc6 c6 0 dc {min(2.5, vdd - 1.1)}

* cascode bases fed through a choke so the cells' own bypass carries the AC
lcas vcas cascode 1m
vcas cascode 0 dc 2.0
vrng rng 0 dc 1.2
vrngn rngn 0 dc 0

.control
set num_threads=1

let vline = @vc1[dc]
let failed = 0
let low = 0.6
let high = 1.5
let vb = 0
let vcasv = 2.0
let icell = 0
let ve = 0
let vbe = 0

* trim VBB for 3 mA per cell by bisection, and VCAS to the midpoint of each stack
repeat 26
  let vb = (low + high)/2
  alter vbb dc = $&vb
  alter vcas dc = $&vcasv
  op
  let icell = -(i(vc1) + i(vc2) + i(vc3) + i(vc4) + i(vc5) + i(vc6))/6
  let ve = (v(e1) + v(e2) + v(e3) + v(e4) + v(e5) + v(e6))/6
  let vbe = v(vcas) - (v(m1) + v(m2) + v(m3) + v(m4) + v(m5) + v(m6))/6
  let vcasv = ve + (vline - ve)/2 + 0.05 + vbe
  if icell > 3m
    let high = vb
  else
    let low = vb
  end
end

* bias check
alter vcas dc = $&vcasv
op
let icell = -(i(vc1) + i(vc2) + i(vc3) + i(vc4) + i(vc5) + i(vc6))/6
let ic_min = -i(vc1)
let ic_max = -i(vc1)
let vce_max = 0
let k = 1
repeat 6
  let ic = -i(vc{$&k})
  if ic < ic_min
    let ic_min = ic
  end
  if ic > ic_max
    let ic_max = ic
  end
  let vce_upper = v(c{$&k}) - v(m{$&k})
  let vce_lower = v(m{$&k}) - v(e{$&k})
  if vce_upper > vce_max
    let vce_max = vce_upper
  end
  if vce_lower > vce_max
    let vce_max = vce_lower
  end
  let k = k + 1
end
if abs(icell - 3m) > 15u
  let failed = failed + 1
  echo "bias trim missed 3 mA per cell: $&icell"
end
let icell = icell*1000
let ic_min = ic_min*1000
let ic_max = ic_max*1000
* the op plot's vectors are gone once ac runs, so keep them as variables
set ic_mean_ma = $&icell
set ic_min_ma = $&ic_min
set ic_max_ma = $&ic_max
set vce_cell_max_v = $&vce_max
set vbb_v = $&vb
set vcas_v = $&vcasv

* summed collector current per volt of base drive; the sources' currents flow into the collectors
ac lin 1 10e9 10e9
let isum = i(vc1) + i(vc2) + i(vc3) + i(vc4) + i(vc5) + i(vc6)
let gm = mag(isum/v(bb))
let gm_hi_ms = gm*1000
let ibase = (v(bb) - v(b1))/1m + (v(bb) - v(b2))/1m + (v(bb) - v(b3))/1m + (v(bb) - v(b4))/1m + (v(bb) - v(b5))/1m + (v(bb) - v(b6))/1m
let cin_tap_ff = imag(ibase/v(bb))/(2*pi*frequency)/6*1e15
let gm_re_ms = real(-isum/v(bb))*1000

if gm_hi_ms < 1
  let failed = failed + 1
  echo "no transadmittance: $&gm_hi_ms mS"
end
if failed > 0
  echo "array bench failed"
  quit 1
end

echo "gm_hi_ms = $&gm_hi_ms"
echo "gm_hi_real_ms = $&gm_re_ms"
echo "cin_tap_hi_ff = $&cin_tap_ff"
echo "ic_mean_ma = $ic_mean_ma"
echo "ic_min_ma = $ic_min_ma"
echo "ic_max_ma = $ic_max_ma"
echo "vce_cell_max_v = $vce_cell_max_v"
echo "vbb_v = $vbb_v"
echo "vcas_v = $vcas_v"
.endc
.end
