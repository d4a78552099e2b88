# pocketwave gain array for Magic (ihp-sg13g2); the Makefile sets npn_gds and gds_out and sources this file

# device sizes (pw_cell)
set input_nx 4
set cascode_nx 3
set r1_w 14.3
set r1_l 0.5
set r1_m 2
set r2_w 5.3
set r2_l 0.5
set switch_w 150
set switch_l 0.13
set switch_ng 30
set damp_w 4
set damp_l 0.13
set rl_w 8
set rl_l 0.5
set cl_side 5.2
set rg_w 0.5
set rg_l 20
set rd_w 20
set rd_l 0.5
set rd_m 5
set cb_side 45
set rs_w 1
set rs_l 1.5
set cs_w 63.25
set cs_l 18

# A 5 um wide TopMetal2 strip has about 230 pH over 250 um (straight-bar formula, return path far away),
# so a drawn base or collector line section would span 250 um. The inductors are lumped models outside
# this core, but the cells keep that pitch so their feeds are as long as on a drawn line.
set pitch 250
set cells 6

# strap rows (y, um), Metal4
set gnd_strap {0 8}
set rng_strap {10 12}
set vcas_strap {14 16}
set rngn_strap {18 20}

# rppd rows repeat every 1.88 um when m > 1
set res_row 1.88

set contacts {}

proc rect {layer x1 y1 x2 y2} {
    global ox
    box [expr {$ox + $x1}]um ${y1}um [expr {$ox + $x2}]um ${y2}um
    paint $layer
}

# Contacts are painted last, because metal painted over a contact in the same cell would replace it.
proc cut {layer x1 y1 x2 y2} {
    global ox contacts
    lappend contacts [list $layer [expr {$ox + $x1}] $y1 [expr {$ox + $x2}] $y2]
}

proc tag {name layer x y} {
    global ox
    box [expr {$ox + $x}]um ${y}um [expr {$ox + $x}]um ${y}um
    label $name c $layer
}

proc place {generator name x y args} {
    global ox
    box [expr {$ox + $x}]um ${y}um [expr {$ox + $x}]um ${y}um
    magic::gencell $generator $name {*}$args
}

# the kit's npn, with its own origin at (x, y)
proc npn {cellname name x y} {
    global ox
    box [expr {$ox + $x}]um ${y}um [expr {$ox + $x}]um ${y}um
    getcell $cellname child 0 0
    identify $name
}

# via stack from Metal1 up to TopMetal1, centred on (x, y)
proc stack {x y} {
    foreach layer {m1 m2 m3 m4 m5} {
        rect $layer [expr {$x - 1.3}] [expr {$y - 1.3}] [expr {$x + 1.3}] [expr {$y + 1.3}]
    }
    rect m6 [expr {$x - 1.5}] [expr {$y - 1.5}] [expr {$x + 1.5}] [expr {$y + 1.5}]
    foreach layer {via1 via2 via3 via4 via5} {
        cut $layer [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
    }
}

# via stack from a lower metal up to TopMetal1, centred on (x, y); bottom 1 starts on Metal1, 2 on Metal2
proc drop {x y bottom} {
    set layers {via1 via2 via3 via4}
    foreach layer [lrange $layers [expr {$bottom - 1}] end] {
        cut $layer [expr {$x - 0.4}] [expr {$y - 0.31}] [expr {$x + 0.4}] [expr {$y + 0.31}]
    }
    rect m5 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    cut via5 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    rect m6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
}

# Feed from a terminal straight up to a TopMetal2 landing, the port of a line tap. Every level is
# kept to the smallest that its via allows, because the feed's capacitance adds to the line section's.
proc feed {name x y bottom} {
    drop $x $y $bottom
    cut via6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
    rect m7 [expr {$x - 1.5}] [expr {$y - 1.5}] [expr {$x + 1.5}] [expr {$y + 1.5}]
    tag $name m7 $x $y
}

# via2 on the end of each terminal bar of an m > 1 rppd: rows 0 (R2 side) or 1 (R1 side)
proc bar_cuts {x1 x2 y m side} {
    global res_row
    for {set row 0} {$row < $m} {incr row} {
        set bottom [expr {$y + $row * $res_row + $side * 0.98 + 0.005}]
        cut via2 $x1 $bottom $x2 [expr {$bottom + 0.37}]
    }
}

proc draw_cell {k} {
    global ox pitch input_nx cascode_nx r1_w r1_l r1_m r2_w r2_l switch_w switch_l switch_ng
    global damp_w damp_l rl_w rl_l cl_side
    global rg_w rg_l rd_w rd_l rd_m cb_side rs_w rs_l cs_w cs_l res_row gnd_strap rng_strap vcas_strap rngn_strap
    set ox [expr {($k - 1) * $pitch}]

    # cascode-base bypass and its damping resistor
    place sg13g2::cap_cmim xcb$k 2 24 w $cb_side l $cb_side wmax 75 lmax 75
    rect m5 10 1 40 24.5
    cut via4 10.5 1.5 39.5 6.5
    set plate [expr {2 + $cb_side + 1.2}]
    set bypass_x [expr {$plate + 4.1}]
    set bypass_y [expr {24 + min(22.3, $cb_side / 2.0)}]
    rect m6 [expr {$plate - 2.2}] [expr {$bypass_y - 1.6}] [expr {$bypass_x + 1.6}] [expr {$bypass_y + 1.6}]
    stack $bypass_x $bypass_y
    set rd_x [expr {$plate + 7.8}]
    set rd_end [expr {$rd_x + $rd_w}]
    place sg13g2::rppd xrd$k $rd_x 24 w $rd_w l $rd_l m $rd_m b 0 bar 0 guard 0
    set rd_top [expr {24 + ($rd_m - 1) * $res_row + 1.355}]
    rect m3 [expr {$rd_x + 0.2}] 24.005 [expr {$rd_x + 0.57}] [expr {$bypass_y + 1.3}]
    rect m3 [expr {$bypass_x + 1.0}] [expr {$bypass_y - 1.3}] [expr {$rd_x + 0.57}] [expr {$bypass_y + 1.3}]
    bar_cuts [expr {$rd_x + 0.2}] [expr {$rd_x + 0.57}] 24 $rd_m 0
    rect m3 [expr {$rd_end - 0.57}] 24 [expr {$rd_end - 0.2}] $rd_top
    rect m3 [expr {$rd_end - 0.8}] 14 $rd_end 24.2
    bar_cuts [expr {$rd_end - 0.57}] [expr {$rd_end - 0.2}] 24 $rd_m 1
    cut via3 [expr {$rd_end - 0.8}] 14.2 $rd_end 15.8

    # input HBT, with the base feed standing on its base bar under the B landing
    set q1_x 90
    set centre [expr {$q1_x + 1.85 * ($input_nx - 1) / 2.0}]
    npn npn13G2_nx$input_nx xq1_$k $q1_x 44
    set base_y 42.6
    feed B$k $centre $base_y 1

    # Low-range damping branch under the base: RL from the base, CL, then the damping switch to GND.
    # The switch sits at the ground end, so the base tap carries no well or drain junction, and
    # CL's lower plate faces the switch.
    set rl_y 38.0
    cut via2 [expr {$centre - 0.3}] [expr {$rl_y + 0.31}] [expr {$centre + 0.3}] [expr {$rl_y + 0.675}]
    rect m3 [expr {$centre - 0.3}] [expr {$rl_y + 0.31}] [expr {$centre + 0.3}] [expr {$base_y + 0.31}]
    set rl_x [expr {$centre - $rl_w / 2.0}]
    place sg13g2::rppd xrl$k $rl_x [expr {$rl_y - 0.68}] w $rl_w l $rl_l b 0 bar 0 guard 0
    set cl_y [expr {$rl_y - 2.4}]
    set cl_x [expr {$centre - 1.45 - $cl_side / 2.0}]
    rect m2 [expr {$centre - 0.4}] $cl_y [expr {$centre + 0.4}] [expr {$rl_y - 0.4}]
    drop $centre $cl_y 2
    place sg13g2::cap_cmim xcl$k [expr {$cl_x - $cl_side / 2.0 - 0.6}] [expr {$cl_y - $cl_side / 2.0 - 0.6}] \
        w $cl_side l $cl_side
    rect m6 $cl_x [expr {$cl_y - 1.0}] [expr {$centre + 1.0}] [expr {$cl_y + 1.0}]

    # Damping switch, one finger: the left strip (drain, upper vias) takes CL's lower plate on a
    # Metal5 column, the right strip (source, lower vias) goes to GND, the gate to the RNGN strap.
    set damp_x 88.0
    set damp_y 22.0
    set plate_left [expr {$cl_x - $cl_side / 2.0 - 0.6}]
    place sg13g2::sg13_lv_nmos xm2_$k $damp_x $damp_y w $damp_w l $damp_l nf 1 \
        guard 0 conn_gates 1 botc 0 viadrn -40 viasrc +40
    set drain_bottom [expr {$damp_y + 0.6 * $damp_w + 0.1}]
    set drain_top [expr {$damp_y + $damp_w - 0.1}]
    set drain_mid [expr {($drain_bottom + $drain_top) / 2.0}]
    rect m2 [expr {$damp_x - 1.0}] $drain_bottom [expr {$damp_x + 0.25}] $drain_top
    foreach layer {via2 via3 via4} {
        cut $layer [expr {$damp_x - 0.9}] [expr {$drain_mid - 0.31}] [expr {$damp_x - 0.1}] [expr {$drain_mid + 0.31}]
    }
    rect m5 $plate_left [expr {$drain_mid - 0.5}] [expr {$damp_x}] [expr {$cl_y - $cl_side / 2.0}]

    # source and its substrate tie, down to the GND strap
    set source_top [expr {$damp_y + 0.5 * $damp_w - 0.1}]
    rect m2 [expr {$damp_x + 0.56}] [expr {$damp_y + 0.5}] [expr {$damp_x + 3.6}] $source_top
    rect ptap [expr {$damp_x + 1.6}] [expr {$damp_y + 0.3}] [expr {$damp_x + 2.8}] [expr {$source_top + 0.2}]
    rect m1 [expr {$damp_x + 1.6}] [expr {$damp_y + 0.5}] [expr {$damp_x + 3.6}] $source_top
    cut ptapc [expr {$damp_x + 1.8}] [expr {$damp_y + 0.5}] [expr {$damp_x + 2.6}] $source_top
    cut via1 [expr {$damp_x + 2.8}] [expr {$damp_y + 0.5}] [expr {$damp_x + 3.6}] $source_top
    cut via2 [expr {$damp_x + 2.8}] [expr {$damp_y + 0.5}] [expr {$damp_x + 3.6}] $source_top
    rect m3 [expr {$damp_x + 2.8}] 1 [expr {$damp_x + 3.6}] $source_top
    cut via3 [expr {$damp_x + 2.8}] 1.5 [expr {$damp_x + 3.6}] 6.5

    # gate over and down to the RNGN strap
    set gate_y [expr {$damp_y + $damp_w + 0.3}]
    rect m2 [expr {$damp_x - 2.1}] $gate_y [expr {$damp_x + 0.66}] [expr {$gate_y + 0.3}]
    rect m2 [expr {$damp_x - 2.1}] [expr {[lindex $rngn_strap 0] + 0.2}] [expr {$damp_x - 1.4}] [expr {$gate_y + 0.3}]
    cut via2 [expr {$damp_x - 2.1}] [expr {[lindex $rngn_strap 0] + 0.3}] [expr {$damp_x - 1.4}] [expr {[lindex $rngn_strap 1] - 0.1}]
    cut via3 [expr {$damp_x - 2.1}] [expr {[lindex $rngn_strap 0] + 0.3}] [expr {$damp_x - 1.4}] [expr {[lindex $rngn_strap 1] - 0.1}]

    # cascode HBT and the middle node
    set q2_x [expr {$centre - 1.85 * ($cascode_nx - 1) / 2.0}]
    npn npn13G2_nx$cascode_nx xq2_$k $q2_x 54
    rect m1 89.075 45.02 90.3 49.5
    rect m1 84.0 48.3 90.3 49.5
    rect m2 84.0 48.3 85.2 54.77
    rect m2 84.0 53.215 [expr {$q2_x - 0.4}] 54.77
    cut via1 84.0 48.3 85.2 49.5
    tag M$k m2 84.6 51

    # cascode base to the VCAS strap
    rect m1 80.0 52.74 [expr {$q2_x - 0.4}] 52.98
    rect m1 80.0 52.0 81.2 53.2
    cut via1 80.0 52.0 81.2 53.2
    cut via2 80.0 52.0 81.2 53.2
    rect m3 80.0 14.0 81.2 53.2
    cut via3 80.0 14.2 81.2 15.8

    # collector feed under the C landing, and the collector shunt
    feed C$k $centre 55.41 1
    set rs_x 102
    set rs_end [expr {$rs_x + $rs_w}]
    place sg13g2::rppd xrs$k $rs_x 55.0 w $rs_w l $rs_l b 0 bar 0 guard 0
    rect m3 [expr {$centre + 0.4}] 55.1 [expr {$rs_end - 0.07}] 55.5
    cut via2 [expr {$rs_x + 0.07}] 55.005 [expr {$rs_end - 0.07}] 55.375
    set rs_top [expr {55.0 + $rs_l + 0.485}]
    rect m2 [expr {$rs_x + 0.07}] $rs_top [expr {$rs_end - 0.07}] 63.0
    stack [expr {$rs_x + 0.5}] 63.8
    place sg13g2::cap_cmim xcs$k 106 60 w $cs_w l $cs_l wmax 75 lmax 75
    rect m6 [expr {$rs_x - 1.0}] 62.3 107.0 65.3

    # CS returns to GND right of the range switch. Metal5 over the switch and the TAP wiring put 1.9 fF
    # more on TAP, which bypasses R2 in the low range.
    set return_x [expr {max(106 + $cs_w + 1.2, 112.36 + 0.51 * $switch_ng + 0.3) + 1.0}]
    rect m5 [expr {106 + $cs_w}] 60.5 [expr {$return_x + 4}] 64.5
    rect m5 $return_x 1 [expr {$return_x + 4}] 64.5
    cut via4 [expr {$return_x + 0.5}] 1.5 [expr {$return_x + 3.5}] 6.5

    # emitter to R1
    rect m2 96.0 43.215 101.2 44.77
    cut via2 100.0 43.4 101.2 44.6
    rect m3 100.0 43.4 102.57 44.6
    place sg13g2::rppd xr1$k 102 41.5 w $r1_w l $r1_l m $r1_m b 0 bar 0 guard 0
    set r1_top [expr {41.5 + ($r1_m - 1) * $res_row + 1.355}]
    rect m3 102.2 42.485 102.57 $r1_top
    bar_cuts 102.2 102.57 41.5 $r1_m 1
    tag E$k m3 100.6 44.0

    # TAP: R1, R2 and the range switch drain
    set tap_x [expr {102 + $r1_w - 0.57}]
    rect m3 $tap_x 41.505 [expr {$tap_x + 0.37}] [expr {41.5 + ($r1_m - 1) * $res_row + 0.375}]
    bar_cuts $tap_x [expr {$tap_x + 0.37}] 41.5 $r1_m 0
    rect m3 [expr {$tap_x - 0.23}] 24.985 [expr {$tap_x + 0.57}] 41.6
    # outer strips (the generator's drains, vias on top) to GND, inner strips (bottom vias) to TAP
    set finger [expr {double($switch_w) / $switch_ng}]
    place sg13g2::sg13_lv_nmos xm$k 112.36 28.22 w $finger l $switch_l nf $switch_ng \
        guard 0 conn_gates 1 botc 0 viadrn -40 viasrc +40
    rect m2 112.41 29.0 [expr {max($tap_x + 0.57, 112.36 + 0.51 * $switch_ng + 0.25)}] 30.2
    cut via2 [expr {$tap_x - 0.23}] 29.0 [expr {$tap_x + 0.57}] 30.2
    set r2_x [expr {$tap_x + 3.07}]
    place sg13g2::rppd xr2$k $r2_x 24 w $r2_w l $r2_l b 0 bar 0 guard 0
    set r2_tap [expr {24 + $r2_l + 0.485}]
    rect m3 [expr {$tap_x - 0.23}] $r2_tap [expr {$r2_x + 0.8}] [expr {$r2_tap + 0.37}]
    cut via2 [expr {$r2_x + 0.2}] $r2_tap [expr {$r2_x + 0.8}] [expr {$r2_tap + 0.37}]

    # GND: R2, switch source and its substrate tie
    set r2_end [expr {$r2_x + $r2_w}]
    rect m3 [expr {$r2_end - 0.77}] 1 [expr {$r2_end - 0.07}] 24.375
    cut via2 [expr {$r2_end - 0.67}] 24.005 [expr {$r2_end - 0.1}] 24.375
    cut via3 [expr {$r2_end - 0.77}] 1.5 [expr {$r2_end - 0.07}] 6.5
    set source [expr {28.22 + $finger - 1.84}]
    rect m2 108.2 $source [expr {112.36 + 0.51 * $switch_ng + 0.25}] [expr {$source + 1.2}]
    rect ptap 109.6 28.0 111.1 [expr {29.0 + $finger}]
    rect m1 108.2 $source 111.1 [expr {$source + 1.2}]
    cut ptapc 109.8 28.3 110.9 [expr {28.7 + $finger}]
    cut via1 108.2 $source 109.4 [expr {$source + 1.2}]
    cut via2 108.2 $source 109.4 [expr {$source + 1.2}]
    rect m3 108.2 1 109.4 [expr {$source + 1.2}]
    cut via3 108.2 1.5 109.4 6.5

    # switch gate resistor from the RNG strap
    set gate [expr {28.22 + $finger + 0.255}]
    rect m2 105.0 $gate [expr {112.36 + 0.51 * $switch_ng + 0.15}] [expr {$gate + 0.29}]
    set rg_bottom [expr {$gate + 0.29 - $rg_l - 0.86}]
    place sg13g2::rppd xrg$k 105 $rg_bottom w $rg_w l $rg_l b 0 bar 0 guard 0
    rect m2 104.9 11.0 105.6 [expr {$rg_bottom + 0.375}]
    rect m3 104.9 10.2 105.6 11.9
    cut via2 104.9 11.0 105.6 11.9
    cut via3 104.9 10.2 105.6 11.8

    # substrate tie and GND stacks
    foreach x {60 130} {
        cut via1 $x 2 [expr {$x + 8}] 6
        cut via2 $x 2 [expr {$x + 8}] 6
        cut via3 $x 2 [expr {$x + 8}] 6
    }
}

# the kit's npn13G2 cells, kept as read
gds readonly true
gds read $npn_gds
load pw_array -silent
box 0 0 0 0

for {set k 1} {$k <= $cells} {incr k} {
    draw_cell $k
}

# straps along the array
set ox 0
set cell_width [expr {max(140, 102 + $r1_w + 2.5 + $r2_w + 2, 106 + $cs_w + 7.2, 112.36 + 0.51 * $switch_ng + 7.3)}]
set right [expr {($cells - 1) * $pitch + $cell_width}]
rect m1 -2 [lindex $gnd_strap 0] $right [lindex $gnd_strap 1]
rect m4 -2 [lindex $gnd_strap 0] $right [lindex $gnd_strap 1]
rect m4 -2 [lindex $rng_strap 0] $right [lindex $rng_strap 1]
rect m4 -2 [lindex $vcas_strap 0] $right [lindex $vcas_strap 1]
rect m4 -2 [lindex $rngn_strap 0] $right [lindex $rngn_strap 1]
rect ptap -1.5 2.5 [expr {$right - 0.5}] 5.5
cut ptapc -1 3 [expr {$right - 1}] 5
tag GND m4 0 4
tag RNG m4 0 11
tag VCAS m4 0 15
tag RNGN m4 0 19

foreach item $contacts {
    lassign $item layer x1 y1 x2 y2
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

gds write $gds_out
quit -noprompt
