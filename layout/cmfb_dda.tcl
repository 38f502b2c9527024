# Common-mode feedback amplifier (cmfb_dda), kit device generators and explicit wiring

# Device sizes in um, as in the schematic xschem/cmfb_dda.sch
set bias_w   1   ; set bias_l   8    ;# MN1-MN6 ibn mirror
set diode_w  1   ; set diode_l  2    ;# MN7-MN10, MN13, MN14 diodes and their copies
set ncasc_w  4   ; set ncasc_l  1    ;# MN11, MN12, MN17, MN18 cascodes at vcm
set slow_w   0.5 ; set slow_l   20   ;# MN15, MN16 slow trim sinks
set cap_w    5   ; set cap_l    20   ;# MC1 integrator gate capacitors
set ref_w    2   ; set ref_l    8    ;# MP1-MP3, MP8, MP9, MP12-MP15 PMOS reference and its copies
set pcasc_w  4   ; set pcasc_l  1    ;# MP10, MP11 source cascodes
set sense_w  4   ; set sense_l  4    ;# MP4-MP7, each drawn as two halves

set half_w [expr {$sense_w / 2.0}]

load cmfb_dda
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

# One generated device centred at (x, y)
proc device {name type w l x y} {
    global dev
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf 1 guard 1
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [um [expr {$x - ($x2 - $x1) / 2.0}]] [um [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear
    set dev($name) [list $type $w $l $x $y]
}

# Terminal positions: l and r diffusion strips, g and gb top and bottom gate contacts
proc pin {name which} {
    global dev gate_y strip_x
    lassign $dev($name) type w l x y
    set k [kind $type]
    switch $which {
        l  { list [expr {$x - $l / 2.0 - $strip_x}] $y }
        r  { list [expr {$x + $l / 2.0 + $strip_x}] $y }
        g  { list $x [expr {$y + $w / 2.0 + $gate_y($k) + 0.05}] }
        gb { list $x [expr {$y - $w / 2.0 - $gate_y($k) - 0.05}] }
    }
}

proc px {name which} { lindex [pin $name $which] 0 }

# Via1 on a terminal, metal2 to a track, via2 on the track
proc stub {name which ty} {
    lassign [pin $name $which] x y
    pad via1 $x $y 0.16
    rect metal2 [expr {$x - 0.1}] [expr {min($y, $ty)}] [expr {$x + 0.1}] [expr {max($y, $ty)}]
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

# Ring tap at the left corner of a device's ring (top or bottom), via just outside, up or down to a track
proc tap {name corner ty} {
    global dev ring_x ring_y
    lassign $dev($name) type w l x y
    set rx [expr {$x - $l / 2.0 - $ring_x}]
    set sign [expr {$corner eq "top" ? 1 : -1}]
    set ry [expr {$y + $sign * ($w / 2.0 + $ring_y([kind $type]))}]
    pad mcon $rx $ry 0.085
    rect metal1 [expr {$rx - 0.61}] [expr {$ry - 0.145}] [expr {$rx + 0.16}] [expr {$ry + 0.145}]
    set vx [expr {$rx - 0.45}]
    pad via1 $vx $ry 0.16
    rect metal2 [expr {$vx - 0.1}] [expr {min($ry, $ty)}] [expr {$vx + 0.1}] [expr {max($ry, $ty)}]
    pad via2 $vx $ty 0.2
}

proc tap_x {name} {
    global dev ring_x
    lassign $dev($name) type w l x y
    expr {$x - $l / 2.0 - $ring_x - 0.45}
}

proc track {y x1 x2} {
    rect metal3 [expr {$x1 - 0.2}] [expr {$y - 0.2}] [expr {$x2 + 0.2}] [expr {$y + 0.2}]
}

# Metal2 riser with a via2 on each of its tracks
proc riser {x ys} {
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

# Pitches of devices whose rings coincide, and the gap between ring groups
proc pitch {l} { expr {$l + 1.43} }
proc slot {x0 l index} { expr {$x0 + 0.8 + $l / 2.0 + $index * [pitch $l]} }
proc group_width {count l} { expr {$count * [pitch $l] + 0.17} }
set group_gap 2.6
set track_pitch 0.8

# Row heights, from the bottom
set cap_h   [half_height nfet_01v8 $cap_w]
set bias_h  [half_height nfet_01v8 $bias_w]
set row2_h  [half_height nfet_01v8_lvt $ncasc_w]
set sense_h [half_height pfet_01v8_lvt $half_w]
set ref_h   [half_height pfet_01v8 $ref_w]
set row5_h  [expr {max($ref_h, [half_height pfet_01v8_lvt $pcasc_w])}]

set y_cap1  $cap_h
set ch_a    [expr {$y_cap1 + $cap_h + 1.0}]
set y_cap2  [expr {$ch_a + $track_pitch + 1.2 + $cap_h}]
set y_bias  [expr {$y_cap2 + $cap_h + 1.0 + $bias_h}]
set ch_1    [expr {$y_bias + $bias_h + 1.0}]
set y_row2  [expr {$ch_1 + 2 * $track_pitch + 1.0 + $row2_h}]
set ch_2    [expr {$y_row2 + $row2_h + 1.0}]
set y_sense [expr {$ch_2 + 11 * $track_pitch + 1.2 + $sense_h}]
set ch_3    [expr {$y_sense + $sense_h + 1.0}]
set y_ref   [expr {$ch_3 + 4 * $track_pitch + 1.2 + $ref_h}]
set ch_4    [expr {$y_ref + $ref_h + 1.0}]
set y_row5  [expr {$ch_4 + 10 * $track_pitch + 1.2 + $row5_h}]

# Tracks of each channel, from the bottom
foreach {net k} {VSS 0 vint 1} { set ta($net) [expr {$ch_a + $k * $track_pitch}] }
foreach {net k} {VSS 0 ibn 1 pbias 2} { set t1($net) [expr {$ch_1 + $k * $track_pitch}] }
foreach {net k} {VSS 0 tsp 1 tsn 2 icc 3 isc 4 vint 5 vcm 6 outp 7 outn 8 icp 9 sum_out 10 vcmfb 11} {
    set t2($net) [expr {$ch_2 + $k * $track_pitch}]
}
foreach {net k} {tailp 0 tailn 1 outp 2 vcm 3 outn 4} { set t3($net) [expr {$ch_3 + $k * $track_pitch}] }
foreach {net k} {tailp 0 tailn 1 VDD 2 pbias 3 fsp 4 fsn 5 icp 6 vint 7 vcm 8 outp 9 outn 10} {
    set t4($net) [expr {$ch_4 + $k * $track_pitch}]
}

# Integrator capacitors, two rows of three around channel A
device MC1_1  nfet_01v8     $cap_w $cap_l [slot 0 $cap_l 0] $y_cap1
device MC1_2  nfet_01v8     $cap_w $cap_l [slot 0 $cap_l 1] $y_cap1
device MC1_3  nfet_01v8     $cap_w $cap_l [slot 0 $cap_l 2] $y_cap1
device MC1_4  nfet_01v8     $cap_w $cap_l [slot 0 $cap_l 0] $y_cap2
device MC1_5  nfet_01v8     $cap_w $cap_l [slot 0 $cap_l 1] $y_cap2
device MC1_6  nfet_01v8     $cap_w $cap_l [slot 0 $cap_l 2] $y_cap2
foreach name {MC1_1 MC1_2 MC1_3} { strap $name l ; strap $name r ; stub $name g $ta(vint) }
foreach name {MC1_4 MC1_5 MC1_6} { strap $name l ; strap $name r ; stub $name gb $ta(vint) }
tap MC1_1 top $ta(VSS)
tap MC1_4 bottom $ta(VSS)

# ibn mirror, the two MN6 units at symmetric places
device MN1    nfet_01v8     $bias_w $bias_l [slot 0 $bias_l 0] $y_bias
device MN6_1  nfet_01v8     $bias_w $bias_l [slot 0 $bias_l 1] $y_bias
device MN2    nfet_01v8     $bias_w $bias_l [slot 0 $bias_l 2] $y_bias
device MN3    nfet_01v8     $bias_w $bias_l [slot 0 $bias_l 3] $y_bias
device MN4    nfet_01v8     $bias_w $bias_l [slot 0 $bias_l 4] $y_bias
device MN6_2  nfet_01v8     $bias_w $bias_l [slot 0 $bias_l 5] $y_bias
device MN5    nfet_01v8     $bias_w $bias_l [slot 0 $bias_l 6] $y_bias
foreach name {MN1 MN2 MN3} { strap $name l ; stub $name g $t1(ibn) ; stub $name r $t1(ibn) }
foreach name {MN4 MN5}     { strap $name r ; stub $name g $t1(ibn) ; stub $name l $t1(ibn) }
strap MN6_1 l ; stub MN6_1 g $t1(ibn) ; stub MN6_1 r $t1(pbias)
strap MN6_2 r ; stub MN6_2 g $t1(ibn) ; stub MN6_2 l $t1(pbias)
tap MN1 top $t1(VSS)

# Diodes and their copies, then the vcm cascodes, then the slow sinks
set diode_x 0.0
set ncasc_x [expr {$diode_x + [group_width 6 $diode_l] + $group_gap}]
set slow_x  [expr {$ncasc_x + [group_width 4 $ncasc_l] + $group_gap}]

device MN13   nfet_01v8     $diode_w $diode_l [slot $diode_x $diode_l 0] $y_row2
device MN9    nfet_01v8     $diode_w $diode_l [slot $diode_x $diode_l 1] $y_row2
device MN8    nfet_01v8     $diode_w $diode_l [slot $diode_x $diode_l 2] $y_row2
device MN7    nfet_01v8     $diode_w $diode_l [slot $diode_x $diode_l 3] $y_row2
device MN10   nfet_01v8     $diode_w $diode_l [slot $diode_x $diode_l 4] $y_row2
device MN14   nfet_01v8     $diode_w $diode_l [slot $diode_x $diode_l 5] $y_row2
device MN11   nfet_01v8_lvt $ncasc_w $ncasc_l [slot $ncasc_x $ncasc_l 0] $y_row2
device MN12   nfet_01v8_lvt $ncasc_w $ncasc_l [slot $ncasc_x $ncasc_l 1] $y_row2
device MN17   nfet_01v8_lvt $ncasc_w $ncasc_l [slot $ncasc_x $ncasc_l 2] $y_row2
device MN18   nfet_01v8_lvt $ncasc_w $ncasc_l [slot $ncasc_x $ncasc_l 3] $y_row2
device MN15   nfet_01v8     $slow_w $slow_l [slot $slow_x $slow_l 0] $y_row2
device MN16   nfet_01v8     $slow_w $slow_l [slot $slow_x $slow_l 1] $y_row2

strap MN13 l ; stub MN13 g $t2(vcmfb)   ; stub MN13 r $t2(icc)
strap MN9 l  ; stub MN9 g $t2(vcmfb)    ; stub MN9 r $t2(tsp)
strap MN8 l  ; stub MN8 g $t2(vcmfb)    ; stub MN8 r $t2(vcmfb)
strap MN7 r  ; stub MN7 g $t2(sum_out)  ; stub MN7 l $t2(sum_out)
strap MN10 r ; stub MN10 g $t2(vcmfb)   ; stub MN10 l $t2(tsn)
strap MN14 r ; stub MN14 g $t2(sum_out) ; stub MN14 l $t2(isc)
stub MN11 l $t2(tsp) ; stub MN11 g $t2(vcm) ; stub MN11 r $t2(outp)
stub MN12 l $t2(outn) ; stub MN12 g $t2(vcm) ; stub MN12 r $t2(tsn)
stub MN17 l $t2(icc) ; stub MN17 g $t2(vcm) ; stub MN17 r $t2(icp)
stub MN18 l $t2(isc) ; stub MN18 g $t2(vcm) ; stub MN18 r $t2(vint)
strap MN15 l ; stub MN15 g $t2(vint) ; stub MN15 r $t2(tsp)
strap MN16 r ; stub MN16 g $t2(vint) ; stub MN16 l $t2(tsn)
tap MN13 top $t2(VSS)
tap MN11 top $t2(VSS)
tap MN15 top $t2(VSS)

# Sense pairs, each in its own well: dummy, A B B A, dummy
set tailp_x 0.0
set tailn_x [expr {$tailp_x + [group_width 6 $sense_l] + $group_gap}]
device DP1    pfet_01v8_lvt $half_w $sense_l [slot $tailp_x $sense_l 0] $y_sense
device MP4_1  pfet_01v8_lvt $half_w $sense_l [slot $tailp_x $sense_l 1] $y_sense
device MP5_1  pfet_01v8_lvt $half_w $sense_l [slot $tailp_x $sense_l 2] $y_sense
device MP5_2  pfet_01v8_lvt $half_w $sense_l [slot $tailp_x $sense_l 3] $y_sense
device MP4_2  pfet_01v8_lvt $half_w $sense_l [slot $tailp_x $sense_l 4] $y_sense
device DP2    pfet_01v8_lvt $half_w $sense_l [slot $tailp_x $sense_l 5] $y_sense
device DN1    pfet_01v8_lvt $half_w $sense_l [slot $tailn_x $sense_l 0] $y_sense
device MP6_1  pfet_01v8_lvt $half_w $sense_l [slot $tailn_x $sense_l 1] $y_sense
device MP7_1  pfet_01v8_lvt $half_w $sense_l [slot $tailn_x $sense_l 2] $y_sense
device MP7_2  pfet_01v8_lvt $half_w $sense_l [slot $tailn_x $sense_l 3] $y_sense
device MP6_2  pfet_01v8_lvt $half_w $sense_l [slot $tailn_x $sense_l 4] $y_sense
device DN2    pfet_01v8_lvt $half_w $sense_l [slot $tailn_x $sense_l 5] $y_sense

# The drains go down to the top two tracks of channel 2, the gates and rings up
foreach name {DP1 DP2 DN1 DN2} { strap $name l ; strap $name r ; tie_gate $name }
strap MP4_1 l ; stub MP4_1 g $t3(outp) ; stub MP4_1 r $t2(sum_out)
strap MP5_1 l ; stub MP5_1 g $t3(vcm)  ; stub MP5_1 r $t2(vcmfb)
strap MP5_2 r ; stub MP5_2 g $t3(vcm)  ; stub MP5_2 l $t2(vcmfb)
strap MP4_2 r ; stub MP4_2 g $t3(outp) ; stub MP4_2 l $t2(sum_out)
strap MP6_1 l ; stub MP6_1 g $t3(outn) ; stub MP6_1 r $t2(sum_out)
strap MP7_1 l ; stub MP7_1 g $t3(vcm)  ; stub MP7_1 r $t2(vcmfb)
strap MP7_2 r ; stub MP7_2 g $t3(vcm)  ; stub MP7_2 l $t2(vcmfb)
strap MP6_2 r ; stub MP6_2 g $t3(outn) ; stub MP6_2 l $t2(sum_out)
tap DP1 top $t3(tailp)
tap DN1 top $t3(tailn)

# PMOS reference with the tail and trim sources beside it
device MP8    pfet_01v8     $ref_w $ref_l [slot 0 $ref_l 0] $y_ref
device MP2    pfet_01v8     $ref_w $ref_l [slot 0 $ref_l 1] $y_ref
device MP1_1  pfet_01v8     $ref_w $ref_l [slot 0 $ref_l 2] $y_ref
device MP1_2  pfet_01v8     $ref_w $ref_l [slot 0 $ref_l 3] $y_ref
device MP3    pfet_01v8     $ref_w $ref_l [slot 0 $ref_l 4] $y_ref
device MP9    pfet_01v8     $ref_w $ref_l [slot 0 $ref_l 5] $y_ref
strap MP8 l   ; stub MP8 g $t4(pbias)   ; stub MP8 r $t4(fsp)
strap MP2 l   ; stub MP2 g $t4(pbias)   ; stub MP2 r $t4(tailp)
strap MP1_1 l ; stub MP1_1 g $t4(pbias) ; stub MP1_1 r $t4(pbias)
strap MP1_2 r ; stub MP1_2 g $t4(pbias) ; stub MP1_2 l $t4(pbias)
strap MP3 r   ; stub MP3 g $t4(pbias)   ; stub MP3 l $t4(tailn)
strap MP9 r   ; stub MP9 g $t4(pbias)   ; stub MP9 l $t4(fsn)
tap MP8 top $t4(VDD)

# Slow trim sources and the integrator's copy mirror, then the source cascodes, all wired down
# into channel 4. The row is shifted by 2 um so that no stub meets one from the row below.
set ref2_x  2.0
set pcasc_x [expr {$ref2_x + [group_width 6 $ref_l] + $group_gap}]
device MP14_1 pfet_01v8     $ref_w $ref_l [slot $ref2_x $ref_l 0] $y_row5
device MP15_1 pfet_01v8     $ref_w $ref_l [slot $ref2_x $ref_l 1] $y_row5
device MP12   pfet_01v8     $ref_w $ref_l [slot $ref2_x $ref_l 2] $y_row5
device MP13   pfet_01v8     $ref_w $ref_l [slot $ref2_x $ref_l 3] $y_row5
device MP15_2 pfet_01v8     $ref_w $ref_l [slot $ref2_x $ref_l 4] $y_row5
device MP14_2 pfet_01v8     $ref_w $ref_l [slot $ref2_x $ref_l 5] $y_row5
device MP10   pfet_01v8_lvt $pcasc_w $pcasc_l [slot $pcasc_x $pcasc_l 0] $y_row5
device MP11   pfet_01v8_lvt $pcasc_w $pcasc_l [slot $pcasc_x $pcasc_l 1] $y_row5
strap MP14_1 l ; stub MP14_1 gb $t4(pbias) ; stub MP14_1 r $t4(fsp)
strap MP15_1 l ; stub MP15_1 gb $t4(pbias) ; stub MP15_1 r $t4(fsn)
strap MP12 l   ; stub MP12 gb $t4(icp)     ; stub MP12 r $t4(icp)
strap MP13 r   ; stub MP13 gb $t4(icp)     ; stub MP13 l $t4(vint)
strap MP15_2 r ; stub MP15_2 gb $t4(pbias) ; stub MP15_2 l $t4(fsn)
strap MP14_2 r ; stub MP14_2 gb $t4(pbias) ; stub MP14_2 l $t4(fsp)
stub MP10 l $t4(fsp)  ; stub MP10 gb $t4(vcm) ; stub MP10 r $t4(outp)
stub MP11 l $t4(outn) ; stub MP11 gb $t4(vcm) ; stub MP11 r $t4(fsn)
tap MP14_1 bottom $t4(VDD)
tap MP10 bottom $t4(VDD)

# Risers right of the widest row
set riser_x [expr {$slow_x + [group_width 2 $slow_l] + 1.6}]
foreach {net k} {vint 0 VSS 1 pbias 2 icp 3 vcm 4 outp 5 outn 6 tailp 7 tailn 8} {
    set rx($net) [expr {$riser_x + $k * $track_pitch}]
}

# Channel A
track $ta(VSS)  [tap_x MC1_1]    $rx(VSS)
track $ta(vint) [px MC1_1 g]     $rx(vint)

# Channel 1
track $t1(VSS)   [tap_x MN1]     $rx(VSS)
track $t1(ibn)   [px MN1 g]      [px MN5 g]
track $t1(pbias) [px MN6_1 r]    $rx(pbias)

# Channel 2
track $t2(VSS)     [tap_x MN13]  $rx(VSS)
track $t2(tsp)     [px MN9 r]    [px MN15 r]
track $t2(tsn)     [px MN10 l]   [px MN16 l]
track $t2(icc)     [px MN13 r]   [px MN17 l]
track $t2(isc)     [px MN14 l]   [px MN18 l]
track $t2(vint)    [px MN18 r]   $rx(vint)
track $t2(vcm)     [px MN11 g]   $rx(vcm)
track $t2(outp)    [px MN11 r]   $rx(outp)
track $t2(outn)    [px MN12 l]   $rx(outn)
track $t2(icp)     [px MN17 r]   $rx(icp)
track $t2(sum_out) [px MP4_1 r]    [px MP6_2 l]
track $t2(vcmfb)   [px MN13 g]   [px MP7_2 l]

# Channel 3
track $t3(tailp) [tap_x DP1]     $rx(tailp)
track $t3(tailn) [tap_x DN1]     $rx(tailn)
track $t3(outp)  [px MP4_1 g]    $rx(outp)
track $t3(vcm)   [px MP5_1 g]    $rx(vcm)
track $t3(outn)  [px MP6_1 g]    $rx(outn)

# Channel 4
track $t4(tailp) [px MP2 r]      $rx(tailp)
track $t4(tailn) [px MP3 l]      $rx(tailn)
track $t4(VDD)   [tap_x MP8]     [tap_x MP10]
track $t4(pbias) [px MP8 g]      $rx(pbias)
track $t4(fsp)   [px MP8 r]      [px MP10 l]
track $t4(fsn)   [px MP15_1 r]   [px MP11 r]
track $t4(icp)   [px MP12 gb]    $rx(icp)
track $t4(vint)  [px MP13 l]     $rx(vint)
track $t4(vcm)   [px MP10 gb]    $rx(vcm)
track $t4(outp)  [px MP10 r]     $rx(outp)
track $t4(outn)  [px MP11 l]     $rx(outn)

riser $rx(vint)  [list $ta(vint) $t2(vint) $t4(vint)]
riser $rx(VSS)   [list $ta(VSS) $t1(VSS) $t2(VSS)]
riser $rx(pbias) [list $t1(pbias) $t4(pbias)]
riser $rx(icp)   [list $t2(icp) $t4(icp)]
riser $rx(vcm)   [list $t2(vcm) $t3(vcm) $t4(vcm)]
riser $rx(outp)  [list $t2(outp) $t3(outp) $t4(outp)]
riser $rx(outn)  [list $t2(outn) $t3(outn) $t4(outn)]
riser $rx(tailp) [list $t3(tailp) $t4(tailp)]
riser $rx(tailn) [list $t3(tailn) $t4(tailn)]

# Ports, in the schematic's order
port_label VDD   1 metal3 [expr {[tap_x MP8] + 1.0}] $t4(VDD)
port_label VSS   2 metal2 $rx(VSS)  [expr {$ta(VSS) + 0.6}]
port_label outp  3 metal2 $rx(outp) [expr {$t2(outp) + 0.4}]
port_label outn  4 metal2 $rx(outn) [expr {$t2(outn) + 0.4}]
port_label vcm   5 metal2 $rx(vcm)  [expr {$t2(vcm) + 0.4}]
port_label ibn   6 metal3 [expr {[px MN1 g] + 1.0}] $t1(ibn)
port_label vcmfb 7 metal3 [expr {[px MN13 g] + 1.0}] $t2(vcmfb)

select top cell
writeall force
gds write cmfb_dda
quit -noprompt
