pocketwave model parameters: cell transconductance against a 10 GHz tone

.include header.spice
.include cells.spice
.include model_in.spice

* The cell runs at the trimmed bias of the Y-parameter run, both ranges.
* Its collector sees the load of the whole output swing, half the collector line times the six cells,
* and the feed is raised by the drop of the bias current in that load.
xdut b c mid emit cascode rng rngn 0 pw_cell
vtone b 0 dc {vbb_hi} sin({vbb_hi} 10m 10e9)
vcas cascode 0 dc {vcas_hi}
vrng rng 0 dc {gate_hi}
vrngn rngn 0 dc 0
vsense c load dc 0
rload load feed {load_ohm}
vfeed feed 0 dc {min(2.5, vdd - 1.1) + 3m*load_ohm}

* low-range bias, read by the control block
vbblo biaslo 0 dc {vbb_lo}
rbblo biaslo 0 1k
vcaslo cascodelo 0 dc {vcas_lo}
rcaslo cascodelo 0 1k

.options method=gear reltol=1e-4
.save i(vsense) v(b)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option numdgt=10

let amplitudes = vector(10)
let amplitudes[0] = 0.01
let amplitudes[1] = 0.02
let amplitudes[2] = 0.04
let amplitudes[3] = 0.07
let amplitudes[4] = 0.1
let amplitudes[5] = 0.14
let amplitudes[6] = 0.2
let amplitudes[7] = 0.28
let amplitudes[8] = 0.4
let amplitudes[9] = 0.56
let bias = @vtone[dc]
let gate_hi = @vrng[dc]
let level = 0
let step = 0
let pass = 0

* tone levels, 0.3 ns to settle and three periods to read
dowhile pass < 2
  if pass = 1
    alter vrng dc = 0
    alter vrngn dc = $&gate_hi
    let bias = @vcaslo[dc]
    alter vcas dc = $&bias
    let bias = @vbblo[dc]
  else
    let bias = @vtone[dc]
  end
  let step = 0
  dowhile step < 10
    let level = amplitudes[step]
    alter @vtone[sin] = [ $&bias $&level 10e9 ]
    alter vtone dc = $&bias
    tran 0.5p 0.6n 0 0.5p
    if pass = 0
      wrdata tone_hi_{$&step}.txt i(vsense) v(b)
    else
      wrdata tone_lo_{$&step}.txt i(vsense) v(b)
    end
    let step = step + 1
  end
  let pass = pass + 1
end
.endc
.end
