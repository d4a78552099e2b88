pocketwave model parameters: cell Y-parameters at 10 GHz

.include header.spice
.include cells.spice
.include model_in.spice

xdut b c mid emit vcas rng rngn 0 pw_cell

* port 1 and base bias tees
vin in 0 dc 0 ac 1 portnum 1 z0 50
cin in b 1u
lbase b bias 1m
vbb bias 0 dc 0.95

* port 2 and collector bias tees
vout out 0 dc 0 ac 0 portnum 2 z0 50
cout out c 1u
lcoll c line 1m
vcc line 0 dc {min(2.5, vdd - 1.1)}

* cascode bases through chokes, so each cell's own bypass carries the AC
lcas vcas cascode 1m
vcas cascode 0 dc 2.0
vrng rng 0 dc {gate_hi}
vrngn rngn 0 dc 0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option numdgt=10

let vline = @vcc[dc]
let gate_hi = @vrng[dc]
let failed = 0
let pass = 0
let low = 0
let high = 0
let vb = 0
let vcasv = 0
let ic = 0
let ve = 0
let vbe = 0

dowhile pass < 2
  if pass = 0
    alter vrng dc = $&gate_hi
    alter vrngn dc = 0
  else
    alter vrng dc = 0
    alter vrngn dc = $&gate_hi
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
  alter vcas dc = $&vcasv
  op
  let ic = -i(vcc)
  if abs(ic - 3m) > 15u
    let failed = failed + 1
    echo "bias trim missed 3 mA: ic = $&ic"
  end

  * Y-parameters at 10 GHz
  sp lin 1 10e9 10e9
  let den = (1 + s_1_1)*(1 + s_2_2) - s_1_2*s_2_1
  let y11 = ((1 - s_1_1)*(1 + s_2_2) + s_1_2*s_2_1)/den/50
  let y12 = -2*s_1_2/den/50
  let y21 = -2*s_2_1/den/50
  let y22 = ((1 + s_1_1)*(1 - s_2_2) + s_1_2*s_2_1)/den/50
  if pass = 0
    wrdata cell_y_hi.txt y11 y12 y21 y22
    set vbb_hi = "$&vb"
    set vcas_hi = "$&vcasv"
  else
    wrdata cell_y_lo.txt y11 y12 y21 y22
    set vbb_lo = "$&vb"
    set vcas_lo = "$&vcasv"
  end

  let pass = pass + 1
end

if failed > 0
  echo "cell run failed"
  quit 1
end
echo "cell_vbb_hi_v = $vbb_hi"
echo "cell_vcas_hi_v = $vcas_hi"
echo "cell_vbb_lo_v = $vbb_lo"
echo "cell_vcas_lo_v = $vcas_lo"
.endc
.end
