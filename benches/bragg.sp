pocketwave base line Bragg frequency and image impedance, both ranges

* base line with the array on its taps
.include netlist/pw_array.spice
xline in t1 t2 t3 t4 t5 t6 vbb 0 pw_base_line
xarray t1 t2 t3 t4 t5 t6 c1 c2 c3 c4 c5 c6 m1 m2 m3 m4 m5 m6 e1 e2 e3 e4 e5 e6
+ vcas rng rngn 0 pw_array

* port through the bench DC block
vin src 0 dc 0 ac 1
rin src blk 50
cblk blk in 100p

* bias, collectors straight to a line held where the collector line sits
vbb vbb 0 dc 0.95
vcc line 0 dc {min(2.5, vdd - 1.1)}
vcas vcas 0 dc {0.5*min(2.5, vdd - 1.1) + 0.65}
* range switch gate at 1.2 V, the upper bound of the level that pw_rngs makes from VCC
vrng rng 0 dc 1.2
* damping switch gate, the inverse level: low in the high range, 1.2 V in the low range
vrngn rngn 0 dc 0
rc1 c1 line 1m
rc2 c2 line 1m
rc3 c3 line 1m
rc4 c4 line 1m
rc5 c5 line 1m
rc6 c6 line 1m

* 20 um feed, zero for the near-zero feed pass
cfeed1 t1 0 0
cfeed2 t2 0 0
cfeed3 t3 0 0
cfeed4 t4 0 0
cfeed5 t5 0 0
cfeed6 t6 0 0

* reference inductor for L at 10 GHz
iref 0 lref dc 0 ac 1
xlref lref 0 pw_line_ind l=230p

.control
set num_threads=1

let vhigh = @vrng[dc]
let failed = 0
let range = 0
let feed = 0
let low = 0
let high = 0
let vb = 0
let icell = 0
let cfeed = 0
let lsec = 0
let costheta = 0
let fbragg = 0
let csec = 0
let zimage = 0
let c_sec_hi_ff = 0
let f_bragg_hi_ghz = 0
let z_image_hi_ohm = 0
let c_sec_lo_ff = 0
let f_bragg_lo_ghz = 0
let z_image_lo_ohm = 0
let c_sec_feed20_hi_ff = 0
let f_bragg_feed20_hi_ghz = 0
let z_image_feed20_hi_ohm = 0
let c_sec_feed20_lo_ff = 0
let f_bragg_feed20_lo_ghz = 0
let z_image_feed20_lo_ohm = 0

* Extra capacitance of a 20 um base feed, drawn 1 um wide on Metal3 over the field.
* From the SG13G2 typical interconnect technology file (ITF): Metal3 is 0.49 um thick
* and sits h = 3.94 um over the field oxide (ox2 1.03 + Metal2 0.49 + ox1 0.92
* + Metal1 0.42 + dummyOx 0.64 + nitride 0.04 + fox 0.40), er = 4.1.
* Sakurai-Tamaru to the substrate: C/len = e0 er (1.15 w/h + 2.80 (t/h)^0.222)
* = 36.3 aF/um (0.292 + 1.762) = 74.6 aF/um, so 20 um adds 1.49 fF per tap.
let cfeed20 = 20*74.6e-18

dowhile range < 2
  if range = 0
    alter vrng dc = $&vhigh
    alter vrngn dc = 0
  else
    alter vrng dc = 0
    alter vrngn dc = $&vhigh
  end

  * trim VBB for 3 mA per cell, 43 uV resolution after 14 halvings
  let low = 0.6
  let high = 1.3
  repeat 14
    let vb = (low + high)/2
    alter vbb dc = $&vb
    op
    let icell = -i(vcc)/6
    if icell > 3m
      let high = vb
    else
      let low = vb
    end
  end
  op
  let icell = -i(vcc)/6
  if abs(icell - 3m) > 30u
    let failed = failed + 1
    echo "bias trim missed 3 mA per cell: $&icell"
  end

  let feed = 0
  dowhile feed < 2
    let cfeed = feed*cfeed20
    alter cfeed1 = $&cfeed
    alter cfeed2 = $&cfeed
    alter cfeed3 = $&cfeed
    alter cfeed4 = $&cfeed
    alter cfeed5 = $&cfeed
    alter cfeed6 = $&cfeed

    * V(T2) + V(T4) = 2 cos(theta) V(T3) on a uniform line, whatever the reflections
    ac lin 1 10e9 10e9
    let lsec = imag(v(lref))/(2*pi*frequency)
    let costheta = real((v(t2) + v(t4))/(2*v(t3)))
    if costheta > 0.999
      let failed = failed + 1
      echo "no phase shift across the section: $&costheta"
      let costheta = 0
    end
    if costheta < -0.999
      let failed = failed + 1
      echo "section phase past the Bragg point: $&costheta"
      let costheta = 0
    end
    let fbragg = frequency/sqrt((1 - costheta)/2)
    let csec = 1/(pi^2*fbragg^2*lsec)
    let zimage = sqrt(lsec/csec)
    if feed = 0
      if range = 0
        let c_sec_hi_ff = csec*1e15
        let f_bragg_hi_ghz = fbragg/1e9
        let z_image_hi_ohm = zimage
      else
        let c_sec_lo_ff = csec*1e15
        let f_bragg_lo_ghz = fbragg/1e9
        let z_image_lo_ohm = zimage
      end
    else
      if range = 0
        let c_sec_feed20_hi_ff = csec*1e15
        let f_bragg_feed20_hi_ghz = fbragg/1e9
        let z_image_feed20_hi_ohm = zimage
      else
        let c_sec_feed20_lo_ff = csec*1e15
        let f_bragg_feed20_lo_ghz = fbragg/1e9
        let z_image_feed20_lo_ohm = zimage
      end
    end
    let feed = feed + 1
  end
  let range = range + 1
end

if failed > 0
  echo "bragg bench failed"
  quit 1
end

echo "c_sec_hi_ff = $&c_sec_hi_ff"
echo "f_bragg_hi_ghz = $&f_bragg_hi_ghz"
echo "z_image_hi_ohm = $&z_image_hi_ohm"
echo "c_sec_lo_ff = $&c_sec_lo_ff"
echo "f_bragg_lo_ghz = $&f_bragg_lo_ghz"
echo "z_image_lo_ohm = $&z_image_lo_ohm"
echo "c_sec_feed20_hi_ff = $&c_sec_feed20_hi_ff"
echo "f_bragg_feed20_hi_ghz = $&f_bragg_feed20_hi_ghz"
echo "z_image_feed20_hi_ohm = $&z_image_feed20_hi_ohm"
echo "c_sec_feed20_lo_ff = $&c_sec_feed20_lo_ff"
echo "f_bragg_feed20_lo_ghz = $&f_bragg_feed20_lo_ghz"
echo "z_image_feed20_lo_ohm = $&z_image_feed20_lo_ohm"
.endc
.end
