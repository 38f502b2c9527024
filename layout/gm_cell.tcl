# Transconductor (gm_cell), kit device generators and explicit wiring

# Device sizes in um, as in the schematic xschem/gm_cell.sch
set tail_w   4    ; set tail_l   6     ;# MP20, MP21 tail fingers
set in_w     8    ; set in_l     1.5   ;# MP1, MP2, each two halves of W=4 (MP1_1, MP1_2)
set sink_w   2.5  ; set sink_l   20    ;# MN4, MN5 I4 sinks, two units a side
set cg_w     40   ; set cg_l     4     ;# MN8, MN9 common gates
set unit_w   1    ; set unit_l   16    ;# MN6, MN7, MN12, MN13, MN16, MN18 mirror units
set ncasc_w  1.25 ; set ncasc_l  1     ;# MN14, MN15 output cascodes
set load_w   1    ; set load_l   8     ;# MP16, MP17, MP22, MP24 loads and copy diodes
set pcasc_w  2    ; set pcasc_l  1     ;# MP18, MP19, MP23, MP25 load cascodes
set tri_w    6.4  ; set tri_l    2     ;# MN10, MN11 triode divider
set sw_w     1    ; set sw_l     0.15  ;# MN31, MP31, MN33, MP33 switches, MP30 inverter
set park_w   0.42                      ;# MN30, MN32, MP32
set rt_l     89.68                     ;# RT1, RT2 tail resistors, W=0.69
set r1_l     86.32                     ;# R1 segments, W=0.69

set half_w [expr {$in_w / 2.0}]

load gm_cell
cellname delete (UNNAMED)
units microns
snap internal

# Drawing helpers
proc um {v} { format %.3fum [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc pad {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc kind {type} { expr {[string match p* $type] ? "p" : "n"} }

# Generator geometry (nf 1, guard 1), from the device centre: gate contact and ring
# centre beyond W/2, ring centre beyond L/2, and the outer edge of tap or n-well
array set gate_y {n 0.275 p 0.320}
array set ring_y {n 0.785 p 0.830}
array set edge_y {n 0.870 p 1.095}
set ring_x 0.715
set strip_x 0.145

proc half_height {type w} {
    global edge_y
    expr {$w / 2.0 + $edge_y([kind $type])}
}

# Place the selected cell centred at (x, y)
proc centre_at {name x y} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [um [expr {$x - ($x2 - $x1) / 2.0}]] [um [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear
}

# One generated device centred at (x, y); rot 1 turns it by 90 degrees, so L runs vertically
proc device {name type w l x y {rot 0}} {
    global dev
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf 1 guard 1
    if {$rot} { select cell $name ; rotate 90 }
    centre_at $name $x $y
    set dev($name) [list $type $w $l $x $y $rot]
}

# One res_high_po segment of W=0.69, laid horizontally and centred at (x, y)
proc resistor {name l x y} {
    global res
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 $name w 0.69 l $l nx 1 guard 1
    select cell $name ; rotate 90
    centre_at $name $x $y
    set res($name) [list $l $x $y]
}

# Terminal positions: l and r diffusion strips, g and gb top and bottom gate contacts, each
# moved by offset along the strip or gate. A turned device has l at the bottom and g at the left.
proc pin {name which {offset 0}} {
    global dev gate_y strip_x
    lassign $dev($name) type w l x y rot
    set k [kind $type]
    set s [expr {$l / 2.0 + $strip_x}]
    set g [expr {$w / 2.0 + $gate_y($k) + 0.05}]
    if {$rot} {
        switch $which {
            l  { list [expr {$x + $offset}] [expr {$y - $s}] }
            r  { list [expr {$x + $offset}] [expr {$y + $s}] }
            g  { list [expr {$x - $g}] [expr {$y + $offset}] }
            gb { list [expr {$x + $g}] [expr {$y + $offset}] }
        }
    } else {
        switch $which {
            l  { list [expr {$x - $s}] [expr {$y + $offset}] }
            r  { list [expr {$x + $s}] [expr {$y + $offset}] }
            g  { list [expr {$x + $offset}] [expr {$y + $g}] }
            gb { list [expr {$x + $offset}] [expr {$y - $g}] }
        }
    }
}

# Each channel is an array of track heights by net; spans collects the extent of every track
proc reach {chan net x} {
    global spans
    upvar #0 $chan tracks
    set key $chan,$net
    if {[info exists spans($key)]} {
        lassign $spans($key) x1 x2
        set spans($key) [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
    } else {
        set spans($key) [list $x $x]
    }
    return $tracks($net)
}

# Metal2 from (x, y1) to (x, y2)
proc m2 {x y1 y2} {
    rect metal2 [expr {$x - 0.1}] [expr {min($y1, $y2)}] [expr {$x + 0.1}] [expr {max($y1, $y2)}]
}

# Via1 on a terminal, metal2 to a track, via2 on the track
proc stub {name which chan net {offset 0}} {
    lassign [pin $name $which $offset] x y
    set ty [reach $chan $net $x]
    pad via1 $x $y 0.16
    m2 $x $y $ty
    pad via2 $x $ty 0.2
}

# Metal1 from a diffusion strip to the device's own ring
proc strap {name side} {
    global dev ring_x strip_x
    lassign $dev($name) type w l x y
    set sign [expr {$side eq "l" ? -1 : 1}]
    set sx [expr {$x + $sign * ($l / 2.0 + $strip_x)}]
    set rx [expr {$x + $sign * ($l / 2.0 + $ring_x)}]
    if {$side eq "l"} {
        rect metal1 [expr {$rx - 0.16}] [expr {$y - 0.145}] [expr {$sx + 0.115}] [expr {$y + 0.145}]
    } else {
        rect metal1 [expr {$sx - 0.115}] [expr {$y - 0.145}] [expr {$rx + 0.16}] [expr {$y + 0.145}]
    }
    pad mcon $rx $y 0.085
}

# Gate of a dummy to the top bar of its ring
proc tie_gate {name} {
    global dev gate_y ring_y
    lassign $dev($name) type w l x y
    set k [kind $type]
    set ry [expr {$y + $w / 2.0 + $ring_y($k)}]
    rect metal1 [expr {$x - 0.2}] [expr {$y + $w / 2.0 + $gate_y($k) - 0.05}] \
                [expr {$x + 0.2}] [expr {$ry + 0.145}]
    pad mcon $x $ry 0.085
}

proc dummy {name} { strap $name l ; strap $name r ; tie_gate $name }

# Metal1 across a shared ring from the right strip of one device to the left strip of the next
proc bridge {left right} {
    lassign [pin $left r] x1 y
    lassign [pin $right l] x2
    rect metal1 [expr {$x1 - 0.115}] [expr {$y - 0.145}] [expr {$x2 + 0.115}] [expr {$y + 0.145}]
}

# Ring tap at a ring corner (rx, ry): metal1 outwards by side (-1 left, 1 right), via, metal2 to a track
proc ring_tap {rx ry side chan net} {
    pad mcon $rx $ry 0.085
    set vx [expr {$rx + $side * 0.45}]
    rect metal1 [expr {min($rx, $vx) - 0.16}] [expr {$ry - 0.145}] [expr {max($rx, $vx) + 0.16}] [expr {$ry + 0.145}]
    set ty [reach $chan $net $vx]
    pad via1 $vx $ry 0.16
    m2 $vx $ry $ty
    pad via2 $vx $ty 0.2
}

# Corner of an upright device's ring: corner is tl, tr, bl or br
proc tap {name corner chan net} {
    global dev ring_x ring_y
    lassign $dev($name) type w l x y
    set side [expr {[string index $corner 1] eq "l" ? -1 : 1}]
    set up [expr {[string index $corner 0] eq "t" ? 1 : -1}]
    set rx [expr {$x + $side * ($l / 2.0 + $ring_x)}]
    set ry [expr {$y + $up * ($w / 2.0 + $ring_y([kind $type]))}]
    ring_tap $rx $ry $side $chan $net
}

# Metal2 riser at x with a via2 on the named track of each channel
proc riser {x net chans} {
    set ys {}
    foreach chan $chans { lappend ys [reach $chan $net $x] }
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    rect metal2 [expr {$x - 0.15}] [expr {$y1 - 0.2}] [expr {$x + 0.15}] [expr {$y2 + 0.2}]
    foreach y $ys { pad via2 $x $y 0.2 }
}

proc port_label {net index layer x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net c $layer
    port make $index
}

# Devices in a row whose rings coincide, from the ring at x0 to the right; returns the last ring
proc chain {x0 y specs} {
    global ring_x
    set x $x0
    foreach {name type w l} $specs {
        set x [expr {$x + $l / 2.0 + $ring_x}]
        device $name $type $w $l $x $y
        set x [expr {$x + $l / 2.0 + $ring_x}]
    }
    return $x
}

# The same row mirrored about the centre line
proc mirror {names} {
    global dev
    foreach {left right} $names {
        lassign $dev($left) type w l x y
        device $right $type $w $l [expr {-$x}] $y
    }
}

set track_pitch 0.8
set group_gap   2.77

proc tracks {chan base nets} {
    global track_pitch
    upvar #0 $chan tracks
    set k 0
    foreach net $nets { set tracks($net) [expr {$base + $k * $track_pitch}] ; incr k }
    expr {$base + ($k - 1) * $track_pitch}
}

# Rows and channels from the bottom. The cell is symmetric about x = 0: the p side
# (MP1, MN8, outp) is on the left and the n side on the right.
set load_h  [half_height pfet_01v8_lvt $pcasc_w]
set ncas_h  [half_height nfet_01v8 $ncasc_w]
set unit_h  [half_height nfet_01v8 $unit_w]
set mid_h   [half_height nfet_01v8 $tri_w]
set pair_h  [half_height pfet_01v8_lvt $half_w]
set tail_h  [half_height pfet_01v8 $tail_w]

set top     [tracks c7 0.6 {VDD vbl vbcp vbcp_sw rng rng_b}]
set y_load  [expr {$top + 1.2 + $load_h}]
set top     [tracks c6 [expr {$y_load + $load_h + 1.0}] {outp outn rng rng_b}]
set y_ncas  [expr {$top + 1.2 + $ncas_h}]
set top     [tracks c5 [expr {$y_ncas + $ncas_h + 1.0}] {VSS vb8 vb8_sw rng rng_b}]
set y_ub    [expr {$top + 1.2 + $unit_h}]
set top     [tracks cu [expr {$y_ub + $unit_h + 1.0}] {dp xp cp1 cp2 cp3 cp4 vbl cn4 cn3 cn2 cn1 xn dn}]
set y_ua    [expr {$top + 1.2 + $unit_h}]
set top     [tracks c4 [expr {$y_ua + $unit_h + 1.0}] {VSS xp xn vtune}]
set y_mid   [expr {$top + 1.2 + $mid_h}]
set top     [tracks c3 [expr {$y_mid + $mid_h + 1.0}] {dp dn vbn vb8}]
set y_pair  [expr {$top + 1.2 + $pair_h}]
set top     [tracks c2 [expr {$y_pair + $pair_h + 1.0}] {sp sn inp inn}]
set y_tail  [expr {$top + 1.2 + $tail_h}]
set top     [tracks c1 [expr {$y_tail + $tail_h + 1.0}] {VSS VDD tp tn vbp}]
set y_res   [expr {$top + 1.2 + 1.0}]

# Resistor row: R1 in a stack of eight, RT1 and RT2 beside it on the stack's bottom line.
# The generator draws a body 0.16 um shorter than l, an end contact of 2.16 um at each end and
# the ring's centre 0.565 um beyond that.
set res_pitch 1.82
set r1_ring   [expr {$r1_l / 2.0 - 0.08 + 2.725}]
set rt_ring   [expr {$rt_l / 2.0 - 0.08 + 2.725}]
proc res_end {name side} {
    global res
    lassign $res($name) l x
    expr {$x + $side * ($l / 2.0 - 0.08 + 1.08)}
}

# From the top: dummy, R1_1 R1_6 R1_2 R1_5 R1_3 R1_4, dummy. The p half (R1_1 to R1_3) and
# the n half (R1_6 to R1_4) alternate, and each is the other's mirror image.
set k 0
foreach name {DR1 R1_1 R1_6 R1_2 R1_5 R1_3 R1_4 DR2} {
    set y_r($name) [expr {$y_res + (7 - $k) * $res_pitch}]
    resistor $name $r1_l 0 $y_r($name)
    incr k
}
resistor RT1 $rt_l [expr {-$r1_ring - $rt_ring}] $y_res
resistor RT2 $rt_l [expr {$r1_ring + $rt_ring}] $y_res

# Dummy segments, both ends to the ring
proc res_tie {name side} {
    global res r1_ring
    lassign $res($name) l x y
    set ex [res_end $name $side]
    set rx [expr {$x + $side * $r1_ring}]
    rect metal1 [expr {min($ex, $rx) - 0.16}] [expr {$y - 0.145}] [expr {max($ex, $rx) + 0.16}] [expr {$y + 0.145}]
    pad mcon $rx $y 0.085
}
foreach name {DR1 DR2} { res_tie $name -1 ; res_tie $name 1 }

# Lanes at the stack ends, each a metal2 line with a via1 on every end it joins
set lane_out 0.70   ;# from the end's centre, outwards
set lane_mid -0.15
set lane_in  -0.80
proc lane {side offset names} {
    global y_r
    set x [expr {[res_end [lindex $names 0] $side] + $side * $offset}]
    set ys {}
    foreach name $names { lappend ys $y_r($name) ; pad via1 $x $y_r($name) 0.16 }
    m2 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    return $x
}
lane -1 $lane_out {R1_6 R1_5}
lane -1 $lane_in  {R1_2 R1_3}
lane  1 $lane_out {R1_1 R1_2}
lane  1 $lane_out {R1_5 R1_4}

# r3 crosses the stack on metal3, from the right end of R1_3 to the left end of R1_4
set r3_y $y_r(R1_4)
set r3_right [lane 1 $lane_in {R1_3}]
m2 $r3_right $y_r(R1_3) $r3_y
pad via2 $r3_right $r3_y 0.2
set r3_left [expr {[res_end R1_4 -1] - $lane_in}]
pad via1 $r3_left $r3_y 0.16
pad via2 $r3_left $r3_y 0.2
rect metal3 [expr {$r3_left - 0.2}] [expr {$r3_y - 0.2}] [expr {$r3_right + 0.2}] [expr {$r3_y + 0.2}]

# sp and sn leave the stack down the middle lanes, to MN8 and MN9 in the middle row
set sp_x [expr {[res_end R1_1 -1] - $lane_mid}]
set sn_x [expr {-$sp_x}]

# Tail fingers: dummy, MP20_1 to MP20_7, MP21_7 to MP21_1, dummy, in one well
set tail_specs {}
foreach name {DT1 MP20_1 MP20_2 MP20_3 MP20_4 MP20_5 MP20_6 MP20_7} {
    lappend tail_specs $name pfet_01v8 $tail_w $tail_l
}
set tail_edge [expr {-8 * ($tail_l + 2 * $ring_x)}]
chain $tail_edge $y_tail $tail_specs
mirror {DT1 DT2 MP20_1 MP21_1 MP20_2 MP21_2 MP20_3 MP21_3 MP20_4 MP21_4 MP20_5 MP21_5 MP20_6 MP21_6 MP20_7 MP21_7}
dummy DT1 ; dummy DT2
foreach k {1 2 3 4 5 6 7} {
    stub MP20_$k l c2 sp ; stub MP20_$k r c1 tp ; stub MP20_$k g c1 vbp
    stub MP21_$k r c2 sn ; stub MP21_$k l c1 tn ; stub MP21_$k g c1 vbp
}
tap DT1 tl c1 VDD
tap DT2 tr c1 VDD

# Resistor ends down to channel 1
proc res_stub {name side offset chan net} {
    global res
    lassign $res($name) l x y
    set ex [expr {[res_end $name $side] + $side * $offset}]
    set ty [reach $chan $net $ex]
    pad via1 $ex $y 0.16
    m2 $ex $y $ty
    pad via2 $ex $ty 0.2
}
res_stub RT1 1 0.6 c1 tp
res_stub RT1 -1 0 c1 VDD
res_stub RT2 -1 0.6 c1 tn
res_stub RT2 1 0 c1 VDD
ring_tap -65.0 [expr {$y_res - $res_pitch / 2.0}] 1 c1 VSS
ring_tap 65.0 [expr {$y_res - $res_pitch / 2.0}] -1 c1 VSS

# Input pair: dummy MP1_1 | MP2_1 MP2_2 | MP1_2 dummy, in the sp, sn and sp wells
set in_pitch [expr {$in_l + 2 * $ring_x}]
chain [expr {-$in_pitch}] $y_pair [list MP2_1 pfet_01v8_lvt $half_w $in_l MP2_2 pfet_01v8_lvt $half_w $in_l]
chain [expr {-$in_pitch - $group_gap - 2 * $in_pitch}] $y_pair \
    [list DP1 pfet_01v8_lvt $half_w $in_l MP1_1 pfet_01v8_lvt $half_w $in_l]
mirror {DP1 DP2 MP1_1 MP1_2}
dummy DP1 ; dummy DP2
# MP1's gate vias sit outwards, clear of the outer tail fingers' drain stubs
strap MP1_1 r ; stub MP1_1 l c3 dp ; stub MP1_1 g c2 inp -0.3
strap MP1_2 l ; stub MP1_2 r c3 dp ; stub MP1_2 g c2 inp 0.3
strap MP2_1 l ; stub MP2_1 r c3 dn ; stub MP2_1 g c2 inn
strap MP2_2 r ; stub MP2_2 l c3 dn ; stub MP2_2 g c2 inn
tap DP1 tl c2 sp
tap DP2 tr c2 sp
tap MP2_1 tl c2 sn
tap MP2_2 tr c2 sn

# Middle row: MN4_1 MN4_2, MN8 (turned), MN10 MN11, MN9, MN5_2 MN5_1. Each sink pair shares a
# ring and has its drains on either side of the shared ring bar.
set tri_pitch [expr {$tri_l + 2 * $ring_x}]
chain [expr {-$tri_pitch}] $y_mid [list MN10 nfet_01v8 $tri_w $tri_l MN11 nfet_01v8 $tri_w $tri_l]
set cg_x   [expr {-$tri_pitch - $group_gap - $cg_w / 2.0 - $ring_y(n)}]
set sink_ring [expr {$cg_x - $cg_w / 2.0 - $ring_y(n) - $group_gap - 2 * ($sink_l + 2 * $ring_x)}]
device MN8 nfet_01v8 $cg_w $cg_l $cg_x $y_mid 1
device MN9 nfet_01v8 $cg_w $cg_l [expr {-$cg_x}] $y_mid 1
chain $sink_ring $y_mid [list MN4_1 nfet_01v8 $sink_w $sink_l MN4_2 nfet_01v8 $sink_w $sink_l]
mirror {MN4_1 MN5_1 MN4_2 MN5_2}

strap MN4_1 l ; stub MN4_1 r c3 dp ; stub MN4_1 g c3 vbn
strap MN4_2 r ; stub MN4_2 l c3 dp ; stub MN4_2 g c3 vbn
strap MN5_1 r ; stub MN5_1 l c3 dn ; stub MN5_1 g c3 vbn
strap MN5_2 l ; stub MN5_2 r c3 dn ; stub MN5_2 g c3 vbn
stub MN8 g c3 vb8 ; stub MN9 gb c3 vb8
set xp_x -23.0
stub MN8 l c4 xp [expr {$xp_x - $cg_x}]
stub MN9 l c4 xn [expr {$cg_x - $xp_x}]
stub MN10 l c4 xp ; stub MN10 gb c4 vtune
stub MN11 r c4 xn ; stub MN11 gb c4 vtune
bridge MN10 MN11
tap MN4_1 bl c4 VSS
tap MN5_1 br c4 VSS
tap MN10 bl c4 VSS
tap MN11 br c4 VSS
ring_tap [expr {$cg_x - $cg_w / 2.0 - $ring_y(n)}] [expr {$y_mid - $cg_l / 2.0 - $ring_x}] -1 c4 VSS
ring_tap [expr {-$cg_x + $cg_w / 2.0 + $ring_y(n)}] [expr {$y_mid - $cg_l / 2.0 - $ring_x}] 1 c4 VSS

# sp and sn: stack end, tail drain, MP1's well and MN8's drain on one lane
foreach {x name start net} [list $sp_x MN8 R1_1 sp $sn_x MN9 R1_6 sn] {
    set y_bot [lindex [pin $name r] 1]
    pad via1 $x $y_r($start) 0.16
    pad via1 $x $y_bot 0.16
    m2 $x $y_bot $y_r($start)
    pad via2 $x [reach c2 $net $x] 0.2
}

# Mirror units in two rows of fifteen, dummies at the ends. p and n units alternate, and the
# upper row turned by 180 degrees is the lower row with p and n exchanged, so both sides
# share one centroid. Loop units L, output units O1 to O4, copy C.
set unit_pitch [expr {$unit_l + 2 * $ring_x}]
set ua_order {D pL nL pO2 nL pL nC pO1 nO3 pL nL pO4 nL pL D}
set ub_order {D nL pL nO4 pL nL pO3 nO1 pC nL pL nO2 pL nL D}
array set unit_gate {p dp n dn}
array set unit_loop {p xp n xn}
array set unit_name {pL MN6 nL MN7 pO MN12 nO MN13 pC MN16 nC MN18}
set count(p) 0 ; set count(n) 0
foreach row {ua ub} {
    set y [set y_$row]
    set order [set ${row}_order]
    for {set i 0} {$i < 15} {incr i} {
        set x [expr {($i - 7) * $unit_pitch}]
        set role [lindex $order $i]
        if {$role eq "D"} {
            set name D[string toupper $row]$i
            device $name nfet_01v8 $unit_w $unit_l $x $y
            dummy $name
            continue
        }
        set s [string index $role 0]
        set r [string index $role 1]
        switch $r {
            L { set name $unit_name($s$r)_[incr count($s)] ; set drain $unit_loop($s) }
            O { set k [string index $role 2] ; set name $unit_name($s$r)_$k ; set drain c$s$k }
            C { set name $unit_name($s$r) ; set drain vbl }
        }
        # Upper row drains on the right and gates 3 um left of centre, lower row the reverse
        device $name nfet_01v8 $unit_w $unit_l $x $y
        if {$row eq "ua"} {
            strap $name l ; stub $name r cu $drain ; stub $name gb cu $unit_gate($s) -3.0
        } else {
            strap $name r ; stub $name l cu $drain ; stub $name g cu $unit_gate($s) 3.0
        }
    }
}
tap DUA0 tl c4 VSS
tap DUA14 tr c4 VSS
tap DUB0 bl c5 VSS
tap DUB14 br c5 VSS

# Output cascodes under columns of the lower unit row that hold no stub, so their sources rise
# straight to their tracks between the unit rows
set specs {}
foreach k {1 2 3 4} { lappend specs MN14_$k nfet_01v8 $ncasc_w $ncasc_l }
chain -60.86 $y_ncas $specs
set specs {}
foreach k {4 3 2 1} { lappend specs MN15_$k nfet_01v8 $ncasc_w $ncasc_l }
chain 44.83 $y_ncas $specs
foreach k {1 2 3 4} {
    set gate [expr {$k == 1 ? "vb8" : "vb8_sw"}]
    stub MN14_$k r cu cp$k ; stub MN14_$k l c6 outp ; stub MN14_$k g c5 $gate
    stub MN15_$k l cu cn$k ; stub MN15_$k r c6 outn ; stub MN15_$k g c5 $gate
}
tap MN14_1 tl c5 VSS
tap MN15_1 tr c5 VSS

# Parking switches of the switched units' cascode sources, in free columns of the lower unit row
set specs {}
foreach k {2 3 4} { lappend specs MN34_$k nfet_01v8 $park_w $sw_l }
chain -48.37 $y_ncas $specs
set specs {}
foreach k {2 3 4} { lappend specs MN35_$k nfet_01v8 $park_w $sw_l }
chain 31.86 $y_ncas $specs
foreach k {2 3 4} {
    strap MN34_$k l ; stub MN34_$k r cu cp$k ; stub MN34_$k gb c6 rng_b
    strap MN35_$k r ; stub MN35_$k l cu cn$k ; stub MN35_$k gb c6 rng_b
}
tap MN34_2 tl c5 VSS
tap MN35_4 tr c5 VSS

# Range switches, NMOS, in a free stretch of channel 6 between the load cascodes' drains.
# Min-length devices take their gate from the other channel than their strips, two strips of
# one device that both have vias get them 0.25 um off centre, and the widths are not mixed in
# one ring.
chain 20.0 $y_ncas [list MN31 nfet_01v8 $sw_w $sw_l MN33 nfet_01v8 $sw_w $sw_l]
chain [expr {20.0 + 2 * ($sw_l + 2 * $ring_x) + $group_gap}] $y_ncas \
    [list MN30 nfet_01v8 $park_w $sw_l MN32 nfet_01v8 $park_w $sw_l]
stub MN31 l c5 vb8_sw 0.25 ; stub MN31 r c5 vb8 -0.25 ; stub MN31 gb c6 rng
stub MN33 l c7 vbcp_sw 0.25 ; stub MN33 r c7 vbcp -0.25 ; stub MN33 g c5 rng
strap MN30 l ; stub MN30 r c5 rng_b ; stub MN30 gb c6 rng
strap MN32 l ; stub MN32 r c5 vb8_sw ; stub MN32 gb c6 rng_b
tap MN31 tl c5 VSS
tap MN30 tl c5 VSS

# Loads: each load unit shares a ring with its cascode and meets it across the ring
set specs {}
foreach k {1 2 3 4} {
    lappend specs MP16_$k pfet_01v8 $load_w $load_l MP18_$k pfet_01v8_lvt $pcasc_w $pcasc_l
}
lappend specs MP22 pfet_01v8 $load_w $load_l MP23 pfet_01v8_lvt $pcasc_w $pcasc_l
set logic_half [expr {2 * ($sw_l + 2 * $ring_x)}]
set load_width [expr {5 * ($load_l + $pcasc_l + 4 * $ring_x)}]
chain [expr {-$logic_half - $group_gap - $load_width}] $y_load $specs
mirror {MP16_1 MP17_1 MP18_1 MP19_1 MP16_2 MP17_2 MP18_2 MP19_2 MP16_3 MP17_3 MP18_3 MP19_3
        MP16_4 MP17_4 MP18_4 MP19_4 MP22 MP24 MP23 MP25}
foreach k {1 2 3 4} {
    set gate [expr {$k == 1 ? "vbcp" : "vbcp_sw"}]
    strap MP16_$k l ; bridge MP16_$k MP18_$k ; stub MP16_$k gb c7 vbl
    stub MP18_$k r c6 outp ; stub MP18_$k gb c7 $gate
    strap MP17_$k r ; bridge MP19_$k MP17_$k ; stub MP17_$k gb c7 vbl
    stub MP19_$k l c6 outn ; stub MP19_$k gb c7 $gate
}
strap MP22 l ; bridge MP22 MP23 ; stub MP22 gb c7 vbl
stub MP23 r c7 vbl ; stub MP23 gb c7 vbcp
strap MP24 r ; bridge MP25 MP24 ; stub MP24 gb c7 vbl
stub MP25 l c7 vbl ; stub MP25 gb c7 vbcp
tap MP16_1 bl c7 VDD
tap MP17_1 br c7 VDD

# Range inverter and switches, PMOS
chain [expr {-$logic_half}] $y_load [list MP30 pfet_01v8 $sw_w $sw_l MP32 pfet_01v8 $park_w $sw_l \
                                         MP31 pfet_01v8 $sw_w $sw_l MP33 pfet_01v8 $sw_w $sw_l]
strap MP30 l ; stub MP30 r c6 rng_b ; stub MP30 gb c7 rng
strap MP32 l ; stub MP32 r c7 vbcp_sw ; stub MP32 g c6 rng
stub MP31 l c5 vb8 0.25 ; stub MP31 r c5 vb8_sw -0.25 ; stub MP31 gb c7 rng_b
stub MP33 l c7 vbcp 0.25 ; stub MP33 r c7 vbcp_sw -0.25 ; stub MP33 g c6 rng_b
tap MP30 bl c7 VDD

# The narrow MP32 leaves a notch in the group's n-well, which is filled
set well_h [half_height pfet_01v8 $sw_w]
rect nwell [expr {-$logic_half - 0.265}] [expr {$y_load - $well_h}] [expr {$logic_half + 0.265}] [expr {$y_load + $well_h}]

# The unused gate contact of a min-length device is below metal1's minimum area
foreach name {MN30 MN31 MN32 MN33 MP30 MP31 MP32 MP33 MN34_2 MN34_3 MN34_4 MN35_2 MN35_3 MN35_4} {
    foreach which {g gb} { lassign [pin $name $which] x y ; pad metal1 $x $y 0.16 }
}

# Risers between channels, in columns that no stub uses at the present unit pitch
riser -35.0  dp     {c3 cu}
riser  35.0  dn     {c3 cu}
riser $xp_x  xp     {c4 cu}
riser [expr {-$xp_x}] xn {c4 cu}
riser -5.5   vb8    {c3 c5}
riser -11.8  vbl    {cu c7}
riser -4.4   rng    {c5 c6 c7}
riser  4.4   rng_b  {c5 c6 c7}
set rail_x [expr {-$r1_ring - 2 * $rt_ring - 5.0}]
riser $rail_x VSS {c1 c4 c5}
riser [expr {$rail_x + $track_pitch}] VDD {c1 c7}

# Tracks, each from its first via to its last
foreach key [lsort [array names spans]] {
    lassign [split $key ,] chan net
    lassign $spans($key) x1 x2
    set y [set ${chan}($net)]
    rect metal3 [expr {$x1 - 0.2}] [expr {$y - 0.2}] [expr {$x2 + 0.2}] [expr {$y + 0.2}]
}

# Ports, in the schematic's order, at the left end of a track
set index 0
foreach {chan net} {c7 VDD c5 VSS c2 inp c2 inn c6 outp c6 outn c4 vtune c6 rng c1 vbp c3 vbn c3 vb8 c7 vbcp} {
    port_label $net [incr index] metal3 [expr {[lindex $spans($chan,$net) 0] + 0.1}] [set ${chan}($net)]
}

select top cell
writeall force
gds write gm_cell
quit -noprompt
