pocketwave model parameters: base and collector lines loaded by the cells at 10 GHz

.include header.spice
.include cells.spice
.include model_in.spice

* Each tap carries the cell's input or output admittance at 10 GHz as a parallel R and C.
* VBB and VCS are fed through 1k, because the lines' own bypasses hold them at 10 GHz.

* base line from a 50 ohm source of 2 V, so 1 V incident, with the 100 pF DC block
.subckt loaded_base IN T1 T2 T3 T4 T5 T6 g=1m c=30f
vsource source 0 dc 0 ac 2
rsource source port 50
cblock port IN 100p
cwin IN 0 15f
xline IN T1 T2 T3 T4 T5 T6 VBB 0 pw_base_line
cwvbb VBB 0 20f
rfeed VBB feed 1k
vfeed feed 0 dc 0.9
r1 T1 0 {1/g}
c1 T1 0 {c}
r2 T2 0 {1/g}
c2 T2 0 {c}
r3 T3 0 {1/g}
c3 T3 0 {c}
r4 T4 0 {1/g}
c4 T4 0 {c}
r5 T5 0 {1/g}
c5 T5 0 {c}
r6 T6 0 {1/g}
c6 T6 0 {c}
.ends

* collector line into the 50 ohm load, with 1 A into the one tap chosen by tap
.subckt loaded_coll OUT g=1m c=10f tap=1
xline OUT T1 T2 T3 T4 T5 T6 VCS 0 pw_coll_line
cwout OUT 0 15f
rload OUT 0 50
cwvcs VCS 0 30f
rfeed VCS feed 1k
vfeed feed 0 dc 2.9
i1 0 T1 dc 0 ac {tap == 1}
i2 0 T2 dc 0 ac {tap == 2}
i3 0 T3 dc 0 ac {tap == 3}
i4 0 T4 dc 0 ac {tap == 4}
i5 0 T5 dc 0 ac {tap == 5}
i6 0 T6 dc 0 ac {tap == 6}
i7 0 OUT dc 0 ac {tap == 7}
r1 T1 0 {1/g}
c1 T1 0 {c}
r2 T2 0 {1/g}
c2 T2 0 {c}
r3 T3 0 {1/g}
c3 T3 0 {c}
r4 T4 0 {1/g}
c4 T4 0 {c}
r5 T5 0 {1/g}
c5 T5 0 {c}
r6 T6 0 {1/g}
c6 T6 0 {c}
.ends

* both ranges; tap 7 drives the output node itself, for the line's output impedance
xbasehi inhi bhi1 bhi2 bhi3 bhi4 bhi5 bhi6 loaded_base g={gin_hi} c={cin_hi}
xbaselo inlo blo1 blo2 blo3 blo4 blo5 blo6 loaded_base g={gin_lo} c={cin_lo}
xchi1 chi1 loaded_coll g={gout_hi} c={cout_hi} tap=1
xchi2 chi2 loaded_coll g={gout_hi} c={cout_hi} tap=2
xchi3 chi3 loaded_coll g={gout_hi} c={cout_hi} tap=3
xchi4 chi4 loaded_coll g={gout_hi} c={cout_hi} tap=4
xchi5 chi5 loaded_coll g={gout_hi} c={cout_hi} tap=5
xchi6 chi6 loaded_coll g={gout_hi} c={cout_hi} tap=6
xchi7 chi7 loaded_coll g={gout_hi} c={cout_hi} tap=7
xclo1 clo1 loaded_coll g={gout_lo} c={cout_lo} tap=1
xclo2 clo2 loaded_coll g={gout_lo} c={cout_lo} tap=2
xclo3 clo3 loaded_coll g={gout_lo} c={cout_lo} tap=3
xclo4 clo4 loaded_coll g={gout_lo} c={cout_lo} tap=4
xclo5 clo5 loaded_coll g={gout_lo} c={cout_lo} tap=5
xclo6 clo6 loaded_coll g={gout_lo} c={cout_lo} tap=6
xclo7 clo7 loaded_coll g={gout_lo} c={cout_lo} tap=7

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option numdgt=10

ac lin 1 10e9 10e9
wrdata lines_hi.txt v(inhi) v(bhi1) v(bhi2) v(bhi3) v(bhi4) v(bhi5) v(bhi6) v(chi1) v(chi2) v(chi3) v(chi4) v(chi5) v(chi6) v(chi7)
wrdata lines_lo.txt v(inlo) v(blo1) v(blo2) v(blo3) v(blo4) v(blo5) v(blo6) v(clo1) v(clo2) v(clo3) v(clo4) v(clo5) v(clo6) v(clo7)
.endc
.end
