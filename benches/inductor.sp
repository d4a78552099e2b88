pocketwave line inductor Q and inductance

xind a 0 pw_line_ind l=230p
iin 0 a dc 0 ac 1

.control
set num_threads=1

ac dec 100 1e9 100e9

* impedance is v(a) for a 1 A drive
let z = v(a)
let q = imag(z)/real(z)
let lh = imag(z)/(2*pi*frequency)

* point 100 of the sweep is 10 GHz
let failed = 0
if length(q) < 201
  let failed = 1
end
if abs(frequency[100] - 10e9) > 1e3
  let failed = 1
end
if failed > 0
  echo "inductor bench failed"
  quit 1
end

let q_min = vecmin(q)
let q_max = vecmax(q)
let l_10g_ph = lh[100]*1e12
echo "q_min = $&q_min"
echo "q_max = $&q_max"
echo "l_10g_ph = $&l_10g_ph"
.endc
.end
