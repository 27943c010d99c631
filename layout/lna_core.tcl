# SIZES
# Transistors: name generator w l fingers. A row splits or repeats these, so a size change is one edit here.
# XMclamp (w 10) is drawn as two fingers of 5 um so that it fits the cascode row.
set sizes {
    M1      nfet_01v8_lvt   5     0.15  64
    M1r     nfet_01v8_lvt   5     0.15  8
    M2      nfet_01v8_lvt   2.5   0.15  64
    M3      nfet_01v8_lvt   5     0.15  16
    M4      nfet_01v8       2     0.5   25
    M4r     nfet_01v8       2     0.5   1
    unit    nfet_01v8       2     1     1
    cascode nfet_01v8_lvt   5     0.5   1
    switch  nfet_01v8       1     0.15  1
    M2ra    nfet_01v8_lvt   5     0.15  4
    M2rb    nfet_01v8_lvt   5     0.15  1
    clamp   nfet_01v8       5     0.5   2
    Mpd     pfet_01v8       5     1     36
    Mpo     pfet_01v8       5     1     96
    Mpco    pfet_01v8       5     1     20
    Mpld    pfet_01v8       5     1     6
    Mpfd    pfet_01v8       5     1     2
    Mpfo    pfet_01v8       5     1     24
    Mta     pfet_01v8       2     4     4
    Mtf     pfet_01v8       2     1     128
    Mclampesd nfet_01v8     8     0.15  400
    Mdrvp   pfet_01v8       5     0.15  8
    Mdrvn   nfet_01v8       2     0.15  2
}
# Rows of the ESD clamp
set clamp_rows 5
# Unit arrays: drain net and count of units, one array on mirror_gate and one on dac_gate
# Band units for a later band pin go into dac_units as a net of their own, with a cascode and a switch
# beside the bits. The DAC array is far narrower than the bias block, which leaves room for them.
set mirror_units {reference_tap 12 track_gate 1 follower_tap 2}
set dac_units {dac_tap 1 fixed_tap 4 bit0_tap 1 bit1_tap 2 bit2_tap 4 bit3_tap 8 level_tap 1}
# Cascode row: name kind fingers gate drain source
set cascodes {
    Mrefc  cascode 12 IREF   mirror_gate   reference_tap
    Mflc   cascode 2  IREF   follower_gate follower_tap
    Mdacc  cascode 1  dac_in dac_gate      dac_tap
    Mfixc  cascode 4  dac_in dac_sum       fixed_tap
    Mb0c   cascode 1  dac_in bit0_drain    bit0_tap
    Mb1c   cascode 2  dac_in bit1_drain    bit1_tap
    Mb2c   cascode 4  dac_in bit2_drain    bit2_tap
    Mb3c   cascode 8  dac_in bit3_drain    bit3_tap
    Mlevc  cascode 1  dac_in level_gate    level_tap
    M2ra   M2ra    4  VB2    VB1           replica_drain
    M2rb   M2rb    1  VB2    VB2           level_shift
    Mclamp clamp   2  VB1    VB1           VB2
}
# DAC switches: fingers of one bit
set switches {0 1 1 2 2 4 3 8}
# Code that the TRIM pulls give open pins
set open_code 4
# PMOS kinds: gate and drain, with the source on the ring
set pnets {
    Mpd  dac_sum       dac_sum
    Mpo  dac_sum       VB1
    Mpco level_gate    VB2
    Mpld level_gate    level_gate
    Mpfd follower_gate follower_gate
    Mpfo follower_gate VBF
    Mta  track_gate    track_gate
    Mtf  track_gate    dac_in
}
# PMOS rows bottom to top: ring net, then kind and fingers of each device between the end dummies.
# The sum mirror is cross-coupled over two rows. Mtf has its own wells, tied to track_source.
set prows {
    VDD          {Mpd 18 Mpo 48}
    VDD          {Mpo 48 Mpd 18}
    VDD          {Mpco 10 Mpfo 12 Mpld 3 Mpfd 2 Mpld 3 Mpfo 12 Mpco 10}
    VDD          {Mta 4}
    track_source {Mtf 64}
    track_source {Mtf 64}
}
# Resistors: name generator w l segments (the segments of Rpull in series)
set resistors {
    R1     res_high_po_5p73 5.73 1.7   1
    R2     res_high_po_5p73 5.73 0.51  1
    Rg     res_high_po_5p73 5.73 0.51  3
    Rb1    res_high_po_0p35 0.35 20.9  1
    Rb2    res_high_po_0p35 0.35 42    1
    Rref   res_high_po_0p35 0.35 1     1
    Rdac   res_high_po_0p35 0.35 6     1
    Rlevel res_high_po_0p35 0.35 9     1
    Rtrack res_high_po_1p41 1.41 86.5  1
    Rpull  res_high_po_0p35 0.35 25    20
    Rsnub  res_high_po_5p73 5.73 0.51  6
    Rtrig  res_high_po_0p35 0.35 150   1
}
# MIM arrays: name w l columns rows units
set capacitors {
    Cin  30 30 1 2 2
    Cex  6  6  1 1 1
    Cc   12.5 12.5 1 1 1
    Cfeed1 30 30 1 1 1
    Cb   30 30 2 2 4
    Cout 30 30 1 2 2
    Cvb1 30 30 2 1 2
    Cvb2 30 30 2 1 2
    Cvbf 30 30 2 1 2
    Cdec 30 30 7 2 13
    Csnub 30 30 5 2 10
    Ctrig 30 30 2 1 2
}
# Diodes: kind generator w l stripes
set diodes {
    rfinp  diode_pd2nw_05v5 0.45 12 8
    rfinn  diode_pw2nd_05v5 0.45 12 4
    pinp   diode_pd2nw_05v5 5    5  1
    pinn   diode_pw2nd_05v5 5    5  1
}

foreach {name gen w l nf} $sizes { set size($name) [list $gen $w $l $nf] }
foreach {name gen w l nx} $resistors { set rsize($name) [list $gen $w $l $nx] }
foreach {name w l cols rows n} $capacitors { set csize($name) [list $w $l $cols $rows $n] }
foreach {kind gen w l n} $diodes { set dsize($kind) [list $gen $w $l $n] }
foreach {kind gate drain} $pnets { dict set pnet $kind [list $gate $drain] }

drc off
snap internal
load lna_core
units microns
box 0 0 0 0

# DRAWING PRIMITIVES
proc q {v} { expr {round($v * 200.0) / 200.0} }

proc rect {layer x0 y0 x1 y1} {
    box [q [expr {min($x0, $x1)}]] [q [expr {min($y0, $y1)}]] [q [expr {max($x0, $x1)}]] [q [expr {max($y0, $y1)}]]
    paint $layer
}

set metal {0 locali 1 metal1 2 metal2 3 metal3 4 metal4 5 metal5}
set cut {0 mcon 1 via1 2 via2 3 via3 4 via4}

# One via between metal k and k+1. The lower and upper metals grow by gx, gy around the cut area.
proc via {k x0 y0 x1 y1 {gx 0.06} {gy 0.06}} {
    set lower [dict get $::metal $k]
    set upper [dict get $::metal [expr {$k + 1}]]
    if {$k > 0} { rect $lower [expr {$x0 - $gx}] [expr {$y0 - $gy}] [expr {$x1 + $gx}] [expr {$y1 + $gy}] }
    set ux [expr {max($gx, $k >= 4 ? 0.12 : $k >= 2 ? 0.06 : 0)}]
    set uy [expr {max($gy, $k >= 4 ? 0.12 : $k >= 2 ? 0.06 : 0)}]
    rect $upper [expr {$x0 - $ux}] [expr {$y0 - $uy}] [expr {$x1 + $ux}] [expr {$y1 + $uy}]
    rect [dict get $::cut $k] $x0 $y0 $x1 $y1
}

proc stack {from to x0 y0 x1 y1} {
    for {set k $from} {$k < $to} {incr k} { via $k $x0 $y0 $x1 $y1 }
}

proc label_port {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    box [q $x0] [q $y0] [q $x1] [q $y1]
    label $name c $layer
    port make
}

# KIT CELLS
# A generator call is made once for each set of values and its cell reused
proc generated {device args} {
    set key [concat $device $args]
    if {![info exists ::defs($key)]} {
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$device generated {*}$args
        set ::defs($key) [instance list celldef generated]
        select cell generated
        delete
    }
    return $::defs($key)
}
proc place {cell name x y {orient 0}} {
    select clear
    select cell [getcell $cell $orient child 0 0 parent [q $x] [q $y]]
    identify $name
    select clear
}

# TRANSISTORS
# Every transistor has poly contacts at both ends. Below 0.26 um the generator staggers them, one
# end a finger, so the rows add a poly bar with a contact on every finger at each end.
# On M1 and M2 the metal1 covers only the outer part of each strip (percent of drain, of source),
# because full strips side by side made more than half of the drain-source capacitance. The li
# left bare on the source strips adds about 0.4 ohm to M1's source. The generator's viasrc sets the
# bottom end of our source strips and viadrn the top end of our drain strips.
set cover {M1 {20 55} M2 {42 40}}

# Finger pitch (half of it) and half width of nf fingers of a kind
proc pitch {kind nf} {
    lassign $::size($kind) gen w l
    set d [expr {($l < 0.185 && $nf > 1) ? 0.24 : $l / 2.0 + 0.145}]
    return [list $d [expr {$nf * $d + 0.145}]]
}
proc fet {name kind x y nf} {
    lassign $::size($kind) gen w l
    set extra {}
    set raise 0
    if {[dict exists $::cover $kind]} {
        lassign [dict get $::cover $kind] drain source
        set extra [list viasrc +$source viadrn -$drain viagate 0]
        set raise 0.6
    }
    place [generated $gen w $w l $l nf $nf guard 0 topc 1 botc 1 {*}$extra] $name $x $y
    lassign [pitch $kind $nf] d half
    set p [string match p* $gen]
    dict set ::D $name [dict create x $x y $y w $w l $l nf $nf d $d p $p raise $raise half $half \
        pc [expr {$w / 2.0 + ($p ? 0.235 : 0.19)}]]
}

proc get {name key} { dict get $::D $name $key }
proc strip {name k} { expr {[get $name x] + (2 * $k - [get $name nf]) * [get $name d]} }
proc finger {name j} { expr {[get $name x] + (2 * $j - [get $name nf] + 1) * [get $name d]} }
proc left {name} { expr {[get $name x] - [get $name half]} }
proc right {name} { expr {[get $name x] + [get $name half]} }

# Metal1 gate bar over the poly contacts at one end (side 1 top, -1 bottom), extended past the
# last strip by ext for the gate via. Returns the bar's y span. The top bar of M1 and M2 sits
# further out (raise), with the fingers drawn out to it, since the drain strips couple to it.
proc barspan {name side} {
    set y [get $name y]
    set pc [expr {[get $name pc] + ($side > 0 ? [get $name raise] : 0)}]
    set y0 [expr {$y + $side * ($pc - 0.03)}]
    set y1 [expr {$y + $side * ($pc + 0.47)}]
    return [list [expr {min($y0, $y1)}] [expr {max($y0, $y1)}]]
}
proc gatebar {name side {ext 0.1}} {
    set y [get $name y]; set w [get $name w]; set nf [get $name nf]; set l [get $name l]
    set pc [expr {[get $name pc] + ($side > 0 ? [get $name raise] : 0)}]
    lassign [barspan $name $side] y0 y1
    rect metal1 [expr {[strip $name 0] - 0.1}] $y0 [expr {[strip $name $nf] + $ext}] $y1
    if {$l < 0.26 && $nf > 1} {
        set f0 [expr {[finger $name 0] - 0.165}]
        set f1 [expr {[finger $name [expr {$nf - 1}]] + 0.165}]
        rect poly $f0 [expr {$y + $side * ($pc - 0.08)}] $f1 [expr {$y + $side * ($pc + 0.25)}]
        rect locali $f0 [expr {$y + $side * $pc}] $f1 [expr {$y + $side * ($pc + 0.17)}]
        for {set j 0} {$j < $nf} {incr j} {
            set fx [finger $name $j]
            rect poly [expr {$fx - $l / 2.0}] [expr {$y + $side * ($w / 2.0 + 0.05)}] [expr {$fx + $l / 2.0}] [expr {$y + $side * $pc}]
            rect pc [expr {$fx - 0.085}] [expr {$y + $side * $pc}] [expr {$fx + 0.085}] [expr {$y + $side * ($pc + 0.17)}]
            rect mcon [expr {$fx - 0.085}] [expr {$y + $side * $pc}] [expr {$fx + 0.085}] [expr {$y + $side * ($pc + 0.17)}]
        }
    }
    return [list $y0 $y1]
}

# Via1 on one source or drain strip, between y0 and y1 relative to the device centre
proc sdvia {name k y0 y1} {
    set sx [strip $name $k]; set y [get $name y]
    via 1 [expr {$sx - 0.13}] [expr {$y + $y0}] [expr {$sx + 0.13}] [expr {$y + $y1}] 0 0.06
}

# Metal2 from a strip down to the bottom band of its ring (top relative to the device centre)
proc toring {name k ringy top} {
    set sx [strip $name $k]
    rect metal2 [expr {$sx - 0.13}] [expr {$ringy + 0.05}] [expr {$sx + 0.13}] [expr {[get $name y] + $top}]
    via 1 [expr {$sx - 0.13}] [expr {$ringy + 0.075}] [expr {$sx + 0.13}] [expr {$ringy + 0.335}] 0 0.04
}

# Dummy: gate, drain and source joined on metal1
proc dummy {name} {
    set y [get $name y]; set w [get $name w]; set pc [get $name pc]; set nf [get $name nf]
    foreach side {1 -1} {
        gatebar $name $side
        rect metal1 [expr {[strip $name 0] - 0.115}] [expr {$y + $side * ($w / 2.0 - 0.4)}] \
            [expr {[strip $name $nf] + 0.115}] [expr {$y + $side * ($pc + 0.44)}]
    }
}

# Dummies at both ends of a row, each tied on metal1 to the side band of the row's ring
proc enddummies {names box} {
    lassign $box x0 y0 x1 y1
    foreach name [list [lindex $names 0] [lindex $names end]] edge [list [expr {$x0 + 0.2}] [expr {$x1 - 0.2}]] {
        dummy $name
        set y [get $name y]; set h [expr {[get $name w] / 2.0 + 0.4}]
        set k [expr {$edge < [get $name x] ? 0 : [get $name nf]}]
        rect metal1 $edge [expr {$y - $h}] [strip $name $k] [expr {$y + $h}]
    }
}

# GUARD RINGS
# Tap ring with its outer edge on the given box, 0.41 um wide, with metal1 over it
proc ring {x0 y0 x1 y1 type} {
    set b 0.41
    if {$type eq "n"} {
        set diff nsd; set contact nsc
        rect nwell [expr {$x0 - 0.3}] [expr {$y0 - 0.3}] [expr {$x1 + 0.3}] [expr {$y1 + 0.3}]
    } else {
        set diff psd; set contact psc
    }
    set bands [list [list $x0 $y0 $x1 [expr {$y0 + $b}]] [list $x0 [expr {$y1 - $b}] $x1 $y1] \
        [list $x0 $y0 [expr {$x0 + $b}] $y1] [list [expr {$x1 - $b}] $y0 $x1 $y1]]
    foreach layer [list $diff locali metal1] {
        foreach band $bands { rect $layer {*}$band }
    }
    set cuts [list [list [expr {$x0 + 0.5}] [expr {$y0 + 0.12}] [expr {$x1 - 0.5}] [expr {$y0 + 0.29}]] \
        [list [expr {$x0 + 0.5}] [expr {$y1 - 0.29}] [expr {$x1 - 0.5}] [expr {$y1 - 0.12}]] \
        [list [expr {$x0 + 0.12}] [expr {$y0 + 0.5}] [expr {$x0 + 0.29}] [expr {$y1 - 0.5}]] \
        [list [expr {$x1 - 0.29}] [expr {$y0 + 0.5}] [expr {$x1 - 0.12}] [expr {$y1 - 0.5}]]]
    foreach layer [list $contact mcon] {
        foreach c $cuts { rect $layer {*}$c }
    }
}

# Ring around a row of devices, 1.2 um from the outer diffusion and margin above the widest device
proc rowring {names type {margin 1.3}} {
    set x0 [left [lindex $names 0]]; set x1 [right [lindex $names end]]
    set y [get [lindex $names 0] y]; set h 0
    foreach name $names { set h [expr {max($h, [get $name w] / 2.0)}] }
    set e [expr {$h + $margin + 0.41}]
    set box [list [expr {$x0 - 1.61}] [expr {$y - $e}] [expr {$x1 + 1.61}] [expr {$y + $e}]]
    ring {*}$box $type
    return $box
}

# Place a row of devices left to right with the given gaps between diffusions (the last one repeats)
proc row {specs x y gaps} {
    set names {}
    set i 0
    foreach spec $specs {
        lassign $spec name kind nf
        if {$nf eq {}} { set nf [lindex $::size($kind) 3] }
        set half [lindex [pitch $kind $nf] 1]
        fet $name $kind [expr {$x + $half}] $y $nf
        set x [expr {$x + 2 * $half + [lindex $gaps [expr {min($i, [llength $gaps] - 1)}]]}]
        lappend names $name
        incr i
    }
    return $names
}

# RF DEVICE BUSES
# Drain vias near the top end of the strips and source vias over the lower half, each under a
# metal2 bus and a metal3 bus joined by a via2 array. The bands leave 1.8 um between the buses.
proc band {name which} {
    set y [get $name y]; set w [get $name w]
    if {$which eq "drain"} { return [list [expr {$y + $w / 2.0 - 1.05}] [expr {$y + $w / 2.0 - 0.24}]] }
    return [list [expr {$y - $w / 2.0 + 0.24}] [expr {$y - 0.35}]]
}
proc buses {name} {
    set nf [get $name nf]; set y [get $name y]
    set x0 [expr {[strip $name 0] - 0.13}]; set x1 [expr {[strip $name $nf] + 0.13}]
    foreach which {drain source} k0 {0 1} {
        lassign [band $name $which] b0 b1
        for {set k $k0} {$k <= $nf} {incr k 2} { sdvia $name $k [expr {$b0 + 0.1 - $y}] [expr {$b1 - 0.1 - $y}] }
        rect metal2 $x0 $b0 $x1 $b1
        via 2 [expr {$x0 + 0.1}] [expr {$b0 + 0.1}] [expr {$x1 - 0.1}] [expr {$b1 - 0.1}] 0.05 0.05
    }
}

# Metal3 over one band from the first strip of a to the last of b, or on to x1
proc busjoin {a b which {x1 {}}} {
    lassign [band $a $which] b0 b1
    if {$x1 eq {}} { set x1 [expr {[strip $b [get $b nf]] + 0.13}] }
    rect metal3 [expr {[strip $a 0] - 0.13}] $b0 $x1 $b1
}
# Via3 array over the inner strips of one band
proc bandvia3 {name which} {
    lassign [band $name $which] b0 b1
    via 3 [strip $name 1] [expr {$b0 + 0.1}] [strip $name [expr {[get $name nf] - 1}]] [expr {$b1 - 0.1}]
}

# Gate bars at both ends, 0.5 um wide, with metal1, metal2 and metal3 stacked on one footprint.
# Returns the spans of the top and the bottom bar.
proc rfgate {name} {
    set x0 [expr {[finger $name 0] - 0.1}]; set x1 [expr {[finger $name [expr {[get $name nf] - 1}]] + 0.1}]
    set spans {}
    foreach side {1 -1} {
        lassign [gatebar $name $side] b0 b1
        via 1 $x0 [expr {$b0 + 0.12}] $x1 [expr {$b1 - 0.12}] 0.06 0.06
        rect metal2 [expr {$x0 - 0.1}] $b0 [expr {$x1 + 0.1}] $b1
        via 2 $x0 [expr {$b0 + 0.1}] $x1 [expr {$b1 - 0.1}] 0.05 0.05
        lappend spans $b0 $b1
    }
    return $spans
}

# One RF row: ring 1 um further out than the bias rows, buses on the listed devices and their gate
# bars joined on metal3 by a C on the left. Returns the ring box.
proc rfrow {names gates} {
    set box [rowring $names p 2.3]
    set rx0 [lindex $box 0]
    foreach name $gates {
        buses $name
        set spans [rfgate $name]
    }
    lassign $spans t0 t1 b0 b1
    set gx1 [expr {[strip [lindex $gates end] [get [lindex $gates end] nf]] + 0.2}]
    rect metal3 [expr {$rx0 - 2.1}] $t0 $gx1 $t1
    rect metal3 [expr {$rx0 - 2.1}] $b0 $gx1 $b1
    rect metal3 [expr {$rx0 - 2.1}] $b0 [expr {$rx0 - 0.6}] $t1
    return $box
}

# MIM ARRAYS
# Units on a 32.9 x 33.4 um pitch. Bottom plates merge on metal3, top plates join through metal4
# bands above each row and a spine on the left. The generator puts a via3 strip to the bottom plate
# on the right of every unit, so no metal4 crosses a unit sideways. A bare array (joined 0) gets
# neither bands nor tabs, and a turned one (orient 180) has its strips on the left.
proc caps {name x y {joined 1} {orient 0}} {
    global C csize
    lassign $csize($name) w l cols rows n
    set cell [generated cap_mim_m3_1 w $w l $l]
    set px [expr {$w + 2.9}]; set py [expr {$l + 3.4}]
    set index 0
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            if {$index >= $n} { break }
            set ux [expr {$x + $c * $px}]; set uy [expr {$y + $r * $py}]
            place $cell ${name}_$index $ux $uy $orient
            if {$joined} {
                rect metal4 [expr {$ux - $w / 2.0 + 1}] [expr {$uy + $l / 2.0 - 0.5}] [expr {$ux + $w / 2.0 - 3}] [expr {$uy + $l / 2.0 + 1.5}]
            }
            incr index
        }
    }
    set used [expr {min($cols, $n)}]
    set x0 [expr {$x - $w / 2.0 - 0.93}]
    set x1 [expr {$x + ($used - 1) * $px + $w / 2.0 + 0.93}]
    set y0 [expr {$y - $l / 2.0 - 0.2}]
    set y1 [expr {$y + ($rows - 1) * $py + $l / 2.0 + 0.2}]
    rect metal3 $x0 $y0 $x1 $y1
    set spine0 [expr {$x - $w / 2.0 - 2.5}]
    set spine1 [expr {$x - $w / 2.0 - 1.0}]
    set top1 [expr {$x + ($used - 1) * $px + $w / 2.0 - 0.925}]
    if {$joined} {
        for {set r 0} {$r < $rows} {incr r} {
            set uy [expr {$y + $r * $py}]
            rect metal4 $spine0 [expr {$uy + $l / 2.0 + 0.6}] $top1 [expr {$uy + $l / 2.0 + 2.6}]
        }
        rect metal4 $spine0 [expr {$y + $l / 2.0 + 0.6}] $spine1 [expr {$y + ($rows - 1) * $py + $l / 2.0 + 2.6}]
    }
    dict set C $name [dict create plate [list $x0 $y0 $x1 $y1] spine [list $spine0 $spine1] \
        band [list [expr {$y + ($rows - 1) * $py + $l / 2.0 + 0.6}] [expr {$y + ($rows - 1) * $py + $l / 2.0 + 2.6}]] \
        first [expr {$y + $l / 2.0 + 0.6}] top1 $top1]
}
proc cap {name key} { dict get $::C $name $key }
proc csize_of {name} { set ::csize($name) }

# RESISTORS
# Vertical unless turned, with metal1 heads at both ends. A turned resistor has side 1 on the left.
proc res {name kind x y {turn 0}} {
    global R rsize
    lassign $rsize($kind) gen w l nx
    place [generated $gen l $l nx $nx] $name $x $y [expr {$turn ? 90 : 0}]
    set pitch [expr {$w + ($w > 1 ? 0.32 : 0.48)}]
    dict set R $name [dict create x $x y $y w $w l $l nx $nx turn $turn pitch $pitch]
}
# Centre of the head of segment i at end side (1 top or right, -1 bottom or left)
proc rhead {name i side} {
    set x [dict get $::R $name x]; set y [dict get $::R $name y]
    set l [dict get $::R $name l]; set nx [dict get $::R $name nx]
    set along [expr {$side * ($l / 2.0 + 1.0)}]
    set across [expr {($i - ($nx - 1) / 2.0) * [dict get $::R $name pitch]}]
    if {[dict get $::R $name turn]} { return [list [expr {$x - $along}] [expr {$y + $across}]] }
    return [list [expr {$x + $across}] [expr {$y + $along}]]
}
# Via stack from a head's metal1 up to metal k, with a metal1 pad wide enough for via1
proc rtap {name i side k} {
    lassign [rhead $name $i $side] hx hy
    set w [dict get $::R $name w]
    set a [expr {$w > 1 ? 1.0 : 0.16}]; set b 0.5
    if {[dict get $::R $name turn]} { lassign [list $b $a] a b }
    rect metal1 [expr {$hx - $a - 0.06}] [expr {$hy - $b - 0.06}] [expr {$hx + $a + 0.06}] [expr {$hy + $b + 0.06}]
    if {$k > 1} { stack 1 $k [expr {$hx - $a}] [expr {$hy - $b}] [expr {$hx + $a}] [expr {$hy + $b}] }
    return [list $hx $hy]
}
# Join the heads of all segments at one end on metal1
proc rjoin {name side} {
    set nx [dict get $::R $name nx]; set w [dict get $::R $name w]
    lassign [rhead $name 0 $side] ax ay
    lassign [rhead $name [expr {$nx - 1}] $side] bx by
    rect metal1 [expr {$ax - $w / 2.0}] [expr {$ay - 0.8}] [expr {$bx + $w / 2.0}] [expr {$by + 0.8}]
}

# CHANNELS
# Horizontal metal3 tracks on a 0.8 um pitch; metal2 stubs from the devices land on them with via2.
proc channel {name y nets} {
    global T
    set i 0
    foreach net $nets {
        dict set T $name $net [expr {$y + 0.6 + $i * 0.8}]
        incr i
    }
    return [expr {$y + 0.6 + $i * 0.8}]
}
proc track {channel net} { dict get $::T $channel $net }
proc extend {channel net x} {
    global span
    set key "$channel $net"
    if {![info exists span($key)]} { set span($key) [list $x $x] }
    lassign $span($key) a b
    set span($key) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
}
# Metal2 from (x, y) to the track of net, with via2 on the track
proc drop {x y channel net} {
    set ty [track $channel $net]
    rect metal2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $ty
    via 2 [expr {$x - 0.14}] [expr {$ty - 0.14}] [expr {$x + 0.14}] [expr {$ty + 0.14}] 0 0.05
    extend $channel $net $x
}
# Via3 onto the track of net at x, and metal4 (half wide) from the track to y
proc land {channel net x {y {}} {half 0.3}} {
    set ty [track $channel $net]
    via 3 [expr {$x - 0.16}] [expr {$ty - 0.16}] [expr {$x + 0.16}] [expr {$ty + 0.16}] 0.06 0.04
    extend $channel $net $x
    if {$y ne {}} { rect metal4 [expr {$x - $half}] $y [expr {$x + $half}] $ty }
}
# Metal4 riser at x joining the tracks of net in the listed channels, from y0 to y1
proc riser {net x channels {y0 {}} {y1 {}}} {
    set ys {}
    foreach channel $channels {
        lappend ys [track $channel $net]
        land $channel $net $x
    }
    if {$y0 ne {}} { lappend ys $y0 }
    if {$y1 ne {}} { lappend ys $y1 }
    rect metal4 [expr {$x - 0.3}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.3}] [tcl::mathfunc::max {*}$ys]
}
# Via3 array from metal4 down onto a supply rail
proc railvia {x0 x1 rail} { via 3 $x0 [expr {$rail + 0.5}] $x1 [expr {$rail + 2.4}] 0.06 0.06 }
proc tracks {} {
    foreach key [array names ::span] {
        lassign $key channel net
        lassign $::span($key) a b
        set ty [track $channel $net]
        rect metal3 [expr {$a - 0.35}] [expr {$ty - 0.2}] [expr {$b + 0.35}] [expr {$ty + 0.2}]
    }
}

# Bias row device: gate bar with a via at its right end, drains (even strips) and sources (odd
# strips) dropped to their tracks; a target of "ring" lands on the row ring's bottom band.
proc biasfet {name gatech gate drainch drain sourcech source ringy} {
    set nf [get $name nf]; set y [get $name y]
    set ext [expr {$gatech eq {} ? 0.1 : 1.0}]
    lassign [gatebar $name 1 $ext] b0 b1
    if {[get $name l] < 0.26} { gatebar $name -1 }
    if {$gatech ne {}} {
        set gx [expr {[strip $name $nf] + 0.7}]
        via 1 [expr {$gx - 0.15}] [expr {$b0 + 0.12}] [expr {$gx + 0.15}] [expr {$b1 - 0.12}] 0.06 0.06
        drop $gx $b0 $gatech $gate
    }
    set vy [expr {max(0.13, [get $name w] / 2.0 - 0.3)}]
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [strip $name $k]
        sdvia $name $k [expr {-$vy}] $vy
        if {$k % 2 == 0} { set channel $drainch; set net $drain } else { set channel $sourcech; set net $source }
        if {$channel eq "ring"} {
            toring $name $k $ringy [expr {-$vy}]
        } elseif {$k % 2 == 0} {
            drop $sx [expr {$y + $vy}] $channel $net
        } else {
            rect metal2 [expr {$sx - 0.13}] [track $channel $net] [expr {$sx + 0.13}] [expr {$y - $vy}]
            drop $sx [track $channel $net] $channel $net
        }
    }
}

# ==== TIER 1: SIGNAL PATH ====
# The rails sit 34 um above the row centre, so that Cfeed1 fits over the input row
set yc 88.0
set vss0 [expr {$yc + 34}]
set vdd0 [expr {$vss0 + 3.5}]

# INPUT STAGE ROW
# Dummy, M1 half, replica, M1 half, dummy in one ring, so the replica sits at M1's centroid. Gaps
# of 0.6 um keep the gate bars as short as they were with a replica of two fingers. The last gap
# stays at 1.6 um, so that the VSS riser at the ring's corner keeps clear of Rb1a's VB1 head.
set m1half [expr {[lindex $size(M1) 3] / 2}]
set m1row [row [list {DL M1r 2} [list M1a M1 $m1half] {M1r M1r} [list M1b M1 [expr {[lindex $size(M1) 3] - $m1half}]] {DR M1r 2}] 43.61 $yc {0.6 0.6 0.6 1.6}]
set m1ring [rfrow $m1row {M1a M1b}]
lassign $m1ring r1x0 r1y0 r1x1 r1y1
enddummies $m1row $m1ring

# D1 and LS buses on metal3 over each half, and D1 on to its column. The halves' drains join on
# metal4 over the replica, and their sources through the LS strap, to keep both nets off the replica.
set d1x [expr {$r1x1 + 2.8}]
lassign [band M1a drain] d0 d1
busjoin M1a M1a drain
busjoin M1b M1b drain [expr {$d1x + 2}]
busjoin M1a M1a source
busjoin M1b M1b source
set jx0 [strip M1a [expr {[get M1a nf] - 3}]]
set jx1 [strip M1b 3]
via 3 $jx0 [expr {$d0 + 0.1}] [strip M1a [expr {[get M1a nf] - 1}]] [expr {$d1 - 0.1}]
via 3 [strip M1b 1] [expr {$d0 + 0.1}] $jx1 [expr {$d1 - 0.1}]
rect metal4 $jx0 $d0 $jx1 $d1

# Replica: the drains (even strips) join on metal2 between the buses and go up to the tier-1
# tracks in one drop, the gate in one more. The sources (odd strips) drop to the ring.
lassign [gatebar M1r 1] rb0 rb1
gatebar M1r -1
set nr [get M1r nf]
for {set k 0} {$k <= $nr} {incr k} {
    if {$k % 2} {
        sdvia M1r $k -1.0 -0.2
        toring M1r $k $r1y0 -1.0
    } else {
        sdvia M1r $k 0.3 1.0
    }
}
rect metal2 [expr {[strip M1r 0] - 0.13}] [expr {$yc + 0.24}] [expr {[strip M1r $nr] + 0.13}] [expr {$yc + 1.06}]
set rgx [strip M1r [expr {$nr / 2 + 1}]]
via 1 [expr {$rgx - 0.13}] [expr {$rb0 + 0.12}] [expr {$rgx + 0.13}] [expr {$rb1 - 0.12}] 0 0.06

# INPUT CAPACITORS
# Cin's bottom plate is RFIN, fed from the pin on metal3. Its two top plates join on metal4
# between the units, and one strap 1.5 um wide takes G1 from there to the gate C, passing between
# the units' bottom-plate strips.
caps Cin 20 [expr {$yc - 22}] 0
lassign [csize_of Cin] w l
set u0 [expr {$yc - 22 + $l / 2.0 - 0.5}]
set u1 [expr {$yc - 22 + $l / 2.0 + 3.9}]
rect metal4 [expr {20 - $w / 2.0 + 1}] $u0 [expr {20 + $w / 2.0 - 3}] $u1
set g1y [expr {($u0 + $u1) / 2.0}]
rect metal4 [expr {20 + $w / 2.0 - 3}] [expr {$g1y - 0.75}] [expr {$r1x0 - 0.6}] [expr {$g1y + 0.75}]
label_port RFIN metal3 0 [expr {$yc - 8}] [expr {[lindex [cap Cin plate] 0] + 0.5}] [expr {$yc - 4}]

# Cex with its bottom-plate strip under the LS strap, its top plate up to the gate C. The via3
# array runs up the whole C, so that the top gate bar is fed on metal4 as well.
set lsx0 [expr {$r1x0 + 6.0}]
set lsx1 [expr {[strip M1b [get M1b nf]] + 0.13}]
caps Cex [expr {$lsx0 + 0.5 - [lindex [csize_of Cex] 0] / 2.0 - 0.43}] [expr {$yc - 17}]
lassign [cap Cex band] cb0 cb1
lassign [barspan M1a 1] t0 t1
lassign [barspan M1a -1] b0 b1
rect metal4 [expr {$r1x0 - 2.1}] $cb0 [expr {$r1x0 - 0.6}] $t1
via 3 [expr {$r1x0 - 1.95}] [expr {$b0 + 0.15}] [expr {$r1x0 - 0.75}] [expr {$t1 - 0.15}]

# LS strap: metal4 from the source bus to the LS pin, over the Cex bottom-plate strip
bandvia3 M1a source
bandvia3 M1b source
rect metal4 $lsx0 0 $lsx1 [lindex [band M1a source] 1]
label_port LS metal4 $lsx0 0 $lsx1 1

# GATE FEED
# Rb1b rises from the right end of the top gate bar and Rb1a falls to VB1 beside it. Their top
# heads meet as bias_feed1, which joins the top plate of Cfeed1 on metal4. Cfeed1 is turned, so
# its bottom-plate strip faces away from the resistors, and its plate is part of the VSS rail.
# Other metal3 keeps 1.4 um from a MIM (capm.11), which sets Cfeed1 below the VDD rail and the
# resistors' heads away from its right edge.
set xa [expr {$r1x1 - 3.05}]
set xb [expr {$xa - 2.0}]
set rby [expr {$r1y1 + 2.6 + [lindex $rsize(Rb1) 2] / 2.0 + 1.0}]
res Rb1b Rb1 $xb $rby
res Rb1a Rb1 $xa $rby
lassign [rtap Rb1b 0 -1 3] hx hy
rect metal3 [expr {$hx - 0.3}] $t0 [expr {$hx + 0.3}] $hy
rtap Rb1a 0 1 1
lassign [rtap Rb1b 0 1 4] hx hy
rect metal1 $hx [expr {$hy - 0.56}] $xa [expr {$hy + 0.56}]
set feedx [expr {$xb - 17.43}]
caps Cfeed1 $feedx [expr {$vdd0 - 16.4}] 0 180
rect metal4 [expr {$feedx + 15.2}] [expr {$hy - 0.56}] [expr {$hx + 0.28}] [expr {$hy + 0.56}]

# D1 column: 2 um of metal4 from the bus end to the D1 pin and R1, with 7 um to the LS strap.
# Cc sits 1.4 um above the level of the gate bars (capm.11).
lassign [csize_of Cc] w l
set ccy [expr {[lindex [barspan M1a 1] 1] + 1.4 + $l / 2.0}]
via 3 [expr {$d1x + 0.2}] [expr {$d0 + 0.1}] [expr {$d1x + 1.8}] [expr {$d1 - 0.1}]
rect metal4 $d1x 0 [expr {$d1x + 2}] $d1
label_port D1 metal4 $d1x 0 [expr {$d1x + 2}] 1

# ==== SECOND STAGE ====
set m2ring [rfrow [row {{M2 M2}} [expr {$r1x1 + 17.61}] $yc 1.6] M2]
lassign $m2ring r2x0 r2y0 r2x1 r2y1
set n2 [get M2 nf]
set d2x [expr {$r2x1 + 3}]
busjoin M2 M2 drain $d2x
busjoin M2 M2 source

# Cc is turned, so that its bottom-plate strip lies above the D1 column. Its top plate (G2) drops
# on metal4 to a via3 array on the metal3 C of M2, and Rb2 runs just above it.
# The bottom plate is left off D1 and labelled D1_CC, because the C-only extraction has no
# resistance: the lna level joins D1_CC to D1 through M2's gate resistance, which is in series
# with Cc and Cgs2 either way.
lassign [barspan M2 1] t0 t1
caps Cc [expr {$d1x + 1.0 + $w / 2.0 + 0.67}] $ccy 0 180
lassign [cap Cc plate] p0 p1 p2 p3
label_port D1_CC metal3 $p0 $p1 [expr {$p0 + 1}] [expr {$p1 + 1}]
via 3 [expr {$r2x0 - 1.95}] [expr {$t0 - 0.3}] [expr {$r2x0 - 0.75}] [expr {$t1 - 0.15}]
rect metal4 [expr {$r2x0 - 2.1}] [expr {$t0 - 0.4}] [expr {$r2x0 - 0.6}] [expr {$ccy - $l / 2.0 + 1.0}]
res Rb2 Rb2 [expr {$d1x + 26}] [expr {$ccy + $l / 2.0 + 2.0}] 1
lassign [rtap Rb2 0 1 4] hx hy
rect metal4 [expr {$hx - 0.3}] [expr {$ccy + $l / 2.0 - 0.5}] [expr {$hx + 0.3}] $hy

# R1 between D1 and S2, turned, under the gap
res R1 R1 [expr {$d1x + 7}] [expr {$yc - 26}] 1
lassign [rtap R1 0 1 4] hx hy
rect metal4 $d1x [expr {$hy - 1}] [expr {$hx + 0.5}] [expr {$hy + 1}]
lassign [rtap R1 0 -1 4] hx hy
set s2x0 [expr {[strip M2 1] - 0.2}]
set s2x1 [expr {[strip M2 [expr {$n2 - 1}]] + 0.2}]
rect metal4 [expr {$hx - 0.5}] [expr {$hy - 1}] $s2x1 [expr {$hy + 1}]
bandvia3 M2 source
rect metal4 $s2x0 [expr {$yc - 30}] $s2x1 [lindex [band M2 source] 1]

# Cb under M2 and the follower, top plate S2 from the strap, bottom plate VSS
caps Cb [expr {$s2x0 + 17.6}] 16.2
label_port S2 metal4 $s2x0 [expr {$yc - 30}] $s2x1 [expr {$yc - 29}]

# LOADS AND FOLLOWER
# D2 is a metal3 column from the bus end up to R2. Rg below it has its own pin D2_RG on the top
# head, which the lna level joins to D2 through M3's gate resistance, as with D1_CC.
res R2 R2 [expr {$r2x1 + 6}] [expr {$yc + 9}]
res Rg Rg [expr {$r2x1 + 12}] [expr {$yc - 18}]
rjoin Rg 1
rjoin Rg -1
lassign [rtap R2 0 -1 3] hx hy
lassign [rtap Rg 0 1 3] gx gy
lassign [band M2 drain] d0 d1
rect metal3 $d2x $d0 [expr {$d2x + 2.5}] [expr {$hy + 0.5}]
label_port D2 metal3 $d2x $d0 [expr {$d2x + 2}] $d1
label_port D2_RG metal3 [expr {$gx - 1}] [expr {$gy - 0.5}] [expr {$gx + 1}] [expr {$gy + 0.5}]

set m3ring [rfrow [row {{M3 M3}} [expr {$r2x1 + 23.61}] $yc 1.6] M3]
lassign $m3ring r3x0 r3y0 r3x1 r3y1
busjoin M3 M3 drain
busjoin M3 M3 source
set n3 [get M3 nf]
lassign [rtap Rg 2 -1 3] hx hy
rect metal3 [expr {$hx - 0.5}] [expr {$hy - 0.5}] [expr {$r3x0 - 0.6}] [expr {$hy + 0.5}]
rect metal3 [expr {$r3x0 - 2.1}] [expr {$hy - 0.5}] [expr {$r3x0 - 0.6}] [expr {$yc - 2.7}]

# Sink row: M4 halves around its replica, dummies at the ends
set m4half [expr {[lindex $size(M4) 3] / 2}]
set m4row [row [list {EL M4r} [list M4a M4 $m4half] {M4r M4r} [list M4b M4 [expr {[lindex $size(M4) 3] - $m4half}]] {ER M4r}] [expr {$r3x1 + 9.61}] $yc 1.6]
set m4ring [rowring $m4row p]
lassign $m4ring r4x0 r4y0 r4x1 r4y1
enddummies $m4row $m4ring
# M4 gates and its replica on one metal1 bar; the replica drain joins it on metal2
set gx0 [expr {[strip M4a 0] - 0.1}]
set gx1 [expr {[strip M4b [get M4b nf]] + 0.1}]
lassign [gatebar M4a 1] g0 g1
gatebar M4r 1
gatebar M4b 1
rect metal1 $gx0 $g0 $gx1 $g1
via 1 [expr {$gx0 + 0.2}] [expr {$g0 + 0.12}] [expr {$gx1 - 0.2}] [expr {$g1 - 0.12}]
rect metal2 $gx0 [expr {$g0 - 0.06}] $gx1 [expr {$g1 + 0.8}]
sdvia M4r 0 -0.6 0.6
rect metal2 [expr {[strip M4r 0] - 0.13}] $yc [expr {[strip M4r 0] + 0.13}] $g0
sdvia M4r 1 -0.6 0.6
toring M4r 1 $r4y0 -0.6
foreach name {M4a M4b} {
    set nf [get $name nf]
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k % 2 == 0} { sdvia $name $k 0.2 0.75 } else { sdvia $name $k -0.75 -0.2 }
    }
    rect metal2 [expr {[strip $name 0] - 0.13}] [expr {$yc + 0.14}] [expr {[strip $name $nf] + 0.13}] [expr {$yc + 0.81}]
    set odd [expr {$nf % 2 ? $nf : $nf - 1}]
    rect metal2 [expr {[strip $name 1] - 0.13}] [expr {$yc - 0.81}] [expr {[strip $name $odd] + 0.13}] [expr {$yc - 0.14}]
    via 2 [expr {[strip $name 0]}] [expr {$yc + 0.25}] [expr {[strip $name $nf]}] [expr {$yc + 0.7}] 0.05 0.05
    via 2 [expr {[strip $name 1]}] [expr {$yc - 0.7}] [expr {[strip $name $odd]}] [expr {$yc - 0.25}] 0.05 0.05
}
rect metal3 [expr {[strip M4a 0] - 0.2}] [expr {$yc + 0.2}] [expr {[strip M4b [get M4b nf]] + 0.2}] [expr {$yc + 0.75}]
rect metal3 [expr {[strip M4a 1] - 0.2}] [expr {$yc - 0.75}] [expr {$r4x1 + 3}] [expr {$yc - 0.2}]

# MIX: metal4 from the M3 source bus over M4's drain bus to Cout
caps Cout [expr {$r4x1 + 26}] [expr {$yc - 22}]
lassign [cap Cout spine] c0 c1
bandvia3 M3 source
via 3 [expr {[strip M4a 0]}] [expr {$yc + 0.25}] [expr {[strip M4b [get M4b nf]]}] [expr {$yc + 0.65}]
rect metal4 [expr {[strip M3 1] - 0.2}] [expr {$yc - 2.3}] $c1 [lindex [band M3 source] 1]
rect metal4 $r3x1 [expr {$yc - 2.3}] $c1 [expr {$yc + 1.0}]
label_port MIX metal4 [expr {$r4x1 + 1}] [expr {$yc - 2.3}] [expr {$r4x1 + 3}] [expr {$yc + 1.0}]
lassign [cap Cout plate] p0 p1 p2 p3
set fx 160.0
lassign $csize(Cdec) w l cols rows n
set width [expr {max($p2 + 6, $fx + ($cols - 1) * ($w + 2.9) + $w / 2.0 + 5.5)}]
label_port RFOUT metal3 $p2 [expr {$yc - 14}] $width [expr {$yc - 10}]

# ==== SUPPLY RAILS ====
rect metal3 0 $vss0 $width [expr {$vss0 + 2.9}]
rect metal3 0 $vdd0 $width [expr {$vdd0 + 2.9}]
label_port VSS metal3 0 $vss0 1 [expr {$vss0 + 2.9}]
label_port VDD metal3 0 $vdd0 1 [expr {$vdd0 + 2.9}]

# M3 drain to VDD, R2 top to VDD
bandvia3 M3 drain
rect metal4 [expr {[strip M3 0] - 0.2}] [lindex [band M3 drain] 0] [expr {[strip M3 $n3] + 0.2}] [expr {$vdd0 + 2.9}]
railvia [strip M3 0] [strip M3 $n3] $vdd0
lassign [rtap R2 0 1 4] hx hy
rect metal4 [expr {$hx - 1}] $hy [expr {$hx + 1}] [expr {$vdd0 + 2.9}]
railvia [expr {$hx - 0.8}] [expr {$hx + 0.8}] $vdd0

# VSS: ring bands of the RF rows up to the rail on metal2, Cb plate and the M4 sources on metal3.
# M2's ring rises from its left corner, since its right corner lies under the VB2 head of Rb2.
foreach box [list $m1ring $m2ring $m3ring $m4ring] side {1 -1 1 1} {
    lassign $box x0 y0 x1 y1
    if {$side > 0} {
        lassign [list [expr {$x1 - 0.34}] [expr {$x1 - 0.07}] [expr {$x1 - 0.4}] [expr {$x1 + 0.6}]] v0 v1 m0 m1
    } else {
        lassign [list [expr {$x0 + 0.07}] [expr {$x0 + 0.34}] [expr {$x0 - 0.6}] [expr {$x0 + 0.4}]] v0 v1 m0 m1
    }
    via 1 $v0 [expr {$y1 - 3.5}] $v1 [expr {$y1 - 2.5}] 0 0.06
    rect metal2 $m0 [expr {$y1 - 3.5}] $m1 [expr {$vss0 + 2.0}]
    via 2 [expr {$m0 + 0.1}] [expr {$vss0 + 0.5}] [expr {$m1 - 0.1}] [expr {$vss0 + 1.5}]
}
lassign [cap Cb plate] p0 p1 p2 p3
rect metal3 $p2 [expr {$p3 - 6}] [expr {$r4x1 + 3}] [expr {$p3 - 2}]
rect metal3 [expr {$r4x1 + 1}] [expr {$p3 - 6}] [expr {$r4x1 + 3}] [expr {$vss0 + 2}]

# ==== BIAS BLOCK ====
# Risers on the left join the tracks of a net in every channel that holds it
set taps {reference_tap follower_tap dac_tap fixed_tap bit0_tap bit1_tap bit2_tap bit3_tap level_tap}
set drains {bit0_drain bit1_drain bit2_drain bit3_drain}
set rx 4.0
foreach net [concat IREF mirror_gate dac_in dac_gate dac_sum follower_gate level_gate VB1 VB2 VBF \
        replica_drain level_shift track_gate $taps $drains] {
    set riserx($net) $rx
    set rx [expr {$rx + 1.0}]
}
set bx [expr {$rx + 2.0}]
set by [expr {$vdd0 + 7.5}]

# Routing channel C0 between the rails and the bias block, for nets that leave the block
channel C0 [expr {$vdd0 + 2.9}] {VB1 replica_drain VB2 VBF}

# UNIT ARRAYS
# Common centroid on one line: pairs of each net mirrored about the centre, and the odd units at
# the centre with the smallest leg in the middle
proc centroid {units} {
    set left {}
    set pending $units
    set more 1
    while {$more} {
        set more 0
        set next {}
        foreach {net count} $pending {
            if {$count >= 2} { lappend left $net; incr count -2; set more 1 }
            lappend next $net $count
        }
        set pending $next
    }
    set centre {}
    set side 0
    foreach {net count} [lsort -integer -stride 2 -index 1 $units] {
        if {$count % 2 == 0} { continue }
        if {$side} { lappend centre $net } else { set centre [linsert $centre 0 $net] }
        set side [expr {!$side}]
    }
    return [concat $left $centre [lreverse $left]]
}

# One array with a dummy at each end and one gate bar over the active units, its via at the centre
# gap. Drains go up to the channel above, sources down to the ring. Returns the ring and the channel top.
proc unitarray {prefix units gate y channel} {
    set order [centroid $units]
    set n [llength $order]
    set uw [lindex $::size(unit) 1]
    set uy [expr {$y + $uw / 2.0 + 1.71}]
    set specs [list [list ${prefix}L unit]]
    for {set i 0} {$i < $n} {incr i} { lappend specs [list $prefix$i unit] }
    lappend specs [list ${prefix}R unit]
    set names [row $specs $::bx $uy 0.9]
    set ring [rowring $names p]
    set nets {}
    foreach {net count} $units { lappend nets $net }
    set top [channel $channel [expr {[lindex $ring 3] + 0.2}] [concat $gate $nets]]
    enddummies $names $ring
    set gy0 [expr {$uy + $uw / 2.0 + 0.16}]
    set gy1 [expr {$gy0 + 0.5}]
    rect metal1 [expr {[strip ${prefix}0 0] - 0.1}] $gy0 [expr {[strip $prefix[expr {$n - 1}] 1] + 0.1}] $gy1
    set mid [expr {$n / 2}]
    set gx [expr {([strip $prefix[expr {$mid - 1}] 1] + [strip $prefix$mid 0]) / 2.0}]
    via 1 [expr {$gx - 0.15}] [expr {$gy0 + 0.1}] [expr {$gx + 0.15}] [expr {$gy1 - 0.1}]
    drop $gx $gy0 $channel $gate
    set i 0
    foreach net $order {
        sdvia $prefix$i 0 -0.7 0.7
        drop [strip $prefix$i 0] [expr {$uy + 0.7}] $channel $net
        sdvia $prefix$i 1 -0.7 0.7
        toring $prefix$i 1 [lindex $ring 1] -0.7
        incr i
    }
    return [list $ring $top]
}

lassign [unitarray N $mirror_units mirror_gate $by C1m] mring y
lassign [unitarray U $dac_units dac_gate [expr {$y + 0.6}] C1] uring y
set y [channel C1b $y [concat $taps replica_drain level_shift VB2]]

# CASCODE ROW
set cw [lindex $size(cascode) 1]
set cy [expr {$y + 0.6 + $cw / 2.0 + 1.71}]
set specs {}
foreach {name kind nf gate drain source} $cascodes { lappend specs [list $name $kind $nf] }
set crow [row $specs $bx $cy 1.9]
set cring [rowring $crow p]
set y [channel C2 [expr {[lindex $cring 3] + 0.2}] \
    [concat IREF dac_in mirror_gate dac_gate dac_sum $drains follower_gate level_gate VB1 VB2]]
set y [channel C2b $y $drains]
foreach {name kind nf gate drain source} $cascodes {
    biasfet $name C2 $gate C2 $drain C1b $source 0
}

# SWITCH ROW
set sw [lindex $size(switch) 1]
set sy [expr {$y + 0.6 + $sw / 2.0 + 1.71}]
set specs {}
foreach {bit nf} $switches { lappend specs [list S$bit switch $nf] }
set srow [row $specs $bx $sy 1.9]
set sring [rowring $srow p]
set y [channel C3 [expr {[lindex $sring 3] + 0.2}] {TRIM0 TRIM1 TRIM2 TRIM3 dac_sum}]
foreach {bit nf} $switches {
    biasfet S$bit C3 TRIM$bit C3 dac_sum C2b bit${bit}_drain 0
}

# ANTENNA DIODES
# The TRIM nets reach only the switch gates, through metal4 risers of about 119 um, so each gets
# a 1 um2 diode to VSS right of the switch ring, dropped to its own track on metal2.
lassign $sring sx0 sy0 sx1 sy1
set dcell [generated diode_pw2nd_05v5 w 1 l 1]
foreach {bit nf} $switches {
    set dx [expr {$sx1 + 2.5 + $bit * 3.0}]
    set dy [expr {($sy0 + $sy1) / 2.0}]
    place $dcell D$bit $dx $dy
    via 1 [expr {$dx - 0.13}] [expr {$dy - 0.13}] [expr {$dx + 0.13}] [expr {$dy + 0.13}] 0 0.06
    drop $dx [expr {$dy - 0.19}] C3 TRIM$bit
}

# PMOS ROWS
# A 2-finger dummy of the row's first kind at each end. Gates and drains land in the channel above
# the row, sources on its ring.
set used {}
set pboxes {}
set i 0
foreach {well devices} $prows {
    set pw 0
    foreach {kind nf} $devices { set pw [expr {max($pw, [lindex $size($kind) 1])}] }
    set py [expr {$y + 0.9 + $pw / 2.0 + 1.71}]
    set specs [list [list P${i}L [lindex $devices 0] 2]]
    set nets {}
    set j 0
    foreach {kind nf} $devices {
        lappend specs [list P${i}_$j $kind $nf]
        set pkind(P${i}_$j) $kind
        dict incr used $kind $nf
        lappend nets {*}[dict get $pnet $kind]
        incr j
    }
    lappend specs [list P${i}R [lindex $devices 0] 2]
    set names [row $specs $bx $py 1.9]
    set box [rowring $names n]
    enddummies $names $box
    lappend pboxes $well $box
    set y [channel P$i [expr {[lindex $box 3] + 0.3}] [lsort -unique $nets]]
    foreach name [lrange $names 1 end-1] {
        lassign [dict get $pnet $pkind($name)] gate drain
        biasfet $name P$i $gate P$i $drain ring {} [lindex $box 1]
    }
    incr i
}
foreach kind [dict keys $pnet] {
    set nf [expr {[dict exists $used $kind] ? [dict get $used $kind] : 0}]
    if {$nf != [lindex $size($kind) 3]} { error "PMOS rows hold $nf fingers of $kind" }
}
set btop $y

# RISERS
foreach net [array names riserx] {
    set channels {}
    foreach channel [dict keys $T] {
        if {[dict exists $T $channel $net]} { lappend channels $channel }
    }
    riser $net $riserx($net) $channels
}

# SUPPLY RISERS
# VSS on the left bands of the NMOS rings, VDD on metal3 from the right bands of the VDD rings
set vssx [expr {$bx - 1.4}]
foreach box [list $mring $uring $cring $sring] {
    stack 1 4 [expr {$vssx - 0.16}] [expr {[lindex $box 1] + 1}] [expr {$vssx + 0.16}] [expr {[lindex $box 1] + 1.8}]
}
set tfx 0
foreach {well box} $pboxes {
    if {$well eq "VDD"} { set tfx [expr {max($tfx, [lindex $box 2])}] }
}
set tf {}
foreach {well box} $pboxes {
    if {$well ne "VDD"} { lappend tf $box; set tfx [expr {max($tfx, [lindex $box 2] + 10)}] }
}
set vddx [expr {$tfx + 1.0}]
foreach {well box} $pboxes {
    if {$well ne "VDD"} { continue }
    lassign $box x0 y0 x1 y1
    stack 1 3 [expr {$x1 - 0.36}] [expr {$y0 + 0.8}] [expr {$x1 - 0.04}] [expr {$y0 + 1.6}]
    rect metal3 [expr {$x1 - 0.4}] [expr {$y0 + 0.9}] [expr {$vddx + 0.3}] [expr {$y0 + 1.5}]
    via 3 [expr {$vddx - 0.16}] [expr {$y0 + 1.04}] [expr {$vddx + 0.16}] [expr {$y0 + 1.36}] 0.06 0.06
}
set vddbottom [expr {[lindex [lindex $pboxes 1] 1] + 0.9}]

# TRACKING RESISTOR
# One straight segment right of the Mtf rows, from just above the sum mirror up to the top of the
# core. Segments in series would each add a head, about 220 ohm at 1.41 um, which the schematic's
# single resistor does not have. The bottom head joins the right bands of the Mtf rings on metal2,
# the top head VDD on metal3.
lassign [lindex $tf 0] t0 t1 t2 t3
lassign [lindex $tf end] u0 u1 u2 u3
set tl [lindex $rsize(Rtrack) 2]
set rtx [expr {$t2 + 5.5}]
res Rtrack Rtrack $rtx [expr {[lindex $pboxes 3 3] + 3.5 + $tl / 2.0 + 1.0}]
rect metal1 [expr {$t2 - 0.41}] $t1 $t2 $u3
lassign [rtap Rtrack 0 -1 2] hx hy
rect metal2 [expr {$hx - 0.3}] $hy [expr {$hx + 0.3}] [expr {$t1 + 1.3}]
rect metal2 [expr {$t2 - 0.4}] [expr {$t1 + 0.7}] [expr {$hx + 0.3}] [expr {$t1 + 1.3}]
via 1 [expr {$t2 - 0.34}] [expr {$t1 + 0.7}] [expr {$t2 - 0.07}] [expr {$t1 + 1.3}] 0 0.06
lassign [rtap Rtrack 0 1 3] hx rtvdd
rect metal3 $hx [expr {$rtvdd - 0.3}] [expr {$vddx + 0.3}] [expr {$rtvdd + 0.3}]
via 3 [expr {$vddx - 0.16}] [expr {$rtvdd - 0.16}] [expr {$vddx + 0.16}] [expr {$rtvdd + 0.16}] 0.06 0.06

# RESISTORS ABOVE THE ROWS
# Rref, Rdac and Rlevel side by side, their heads on metal3 jogs to the risers
proc jog {x hx hy} {
    rect metal3 [expr {$x - 0.3}] [expr {$hy - 0.3}] [expr {$hx + 0.3}] [expr {$hy + 0.3}]
    via 3 [expr {$x - 0.16}] [expr {$hy - 0.16}] [expr {$x + 0.16}] [expr {$hy + 0.16}] 0.06 0.06
}
proc reach {net y} {
    set x $::riserx($net)
    set ys {}
    dict for {channel nets} $::T { if {[dict exists $nets $net]} { lappend ys [dict get $nets $net] } }
    rect metal4 [expr {$x - 0.3}] [tcl::mathfunc::min $y {*}$ys] [expr {$x + 0.3}] [tcl::mathfunc::max $y {*}$ys]
}
set ry [expr {$btop + 8}]
foreach name {Rref Rdac Rlevel} dx {3 8 13} top {IREF dac_in level_shift} bottom {mirror_gate dac_gate {}} {
    res $name $name [expr {$bx + $dx}] $ry
    lassign [rtap $name 0 1 3] hx hy
    jog $riserx($top) $hx $hy
    reach $top $hy
    if {$bottom ne {}} {
        lassign [rtap $name 0 -1 3] hx hy
        jog $riserx($bottom) $hx $hy
        reach $bottom $hy
    }
}

# TRIM PULLS
set pullx [expr {$bx + 26}]
lassign $rsize(Rpull) gen w l nx
set pitch [expr {$nx * ($w + 0.48) + 2.5}]
foreach bit {0 1 2 3} {
    set name Rpull$bit
    res $name Rpull [expr {$pullx + $bit * $pitch}] [expr {$btop + 5 + $l / 2.0}]
    for {set k 0} {$k < $nx - 1} {incr k} {
        set side [expr {$k % 2 == 0 ? 1 : -1}]
        lassign [rhead $name $k $side] ax ay
        lassign [rhead $name [expr {$k + 1}] $side] bx2 by2
        rect metal1 [expr {$ax - 0.125}] [expr {$ay - 0.6}] [expr {$bx2 + 0.125}] [expr {$ay + 0.6}]
    }
}
# Replica, VB1 and VB2 down to tier 1 through C0
drop [strip M1r [expr {$nr / 2}]] [expr {$yc + 1.0}] C0 replica_drain
drop $rgx $rb0 C0 VB1
foreach name {Rb1a Rb2} net {VB1 VB2} {
    lassign [rtap $name 0 -1 4] hx hy
    land C0 $net $hx $hy
}
set vbfx [expr {($gx0 + $gx1) / 2.0}]
land C0 VBF $vbfx [expr {$g1 + 0.2}]
via 2 [expr {$vbfx - 0.5}] [expr {$g1 + 0.1}] [expr {$vbfx + 0.5}] [expr {$g1 + 0.6}] 0.05 0.05
via 3 [expr {$vbfx - 0.5}] [expr {$g1 + 0.1}] [expr {$vbfx + 0.5}] [expr {$g1 + 0.6}]
if {$vddx + 1.0 > $fx - 18.5} { error "bias block reaches the decoupling field at x = $vddx" }

# ==== DECOUPLING FIELD ====
# Bias decoupling in one row above the rails, Cdec above it, Csnub and Rsnub on top
set fy [expr {$by + 17.5}]
set pitch [expr {[lindex $csize(Cvb1) 0] + 2.9}]
foreach name {Cvb1 Cvb2 Cvbf} net {VB1 VB2 VBF} i {0 1 2} {
    set x [expr {$fx + $i * 72.0}]
    caps $name $x $fy
    lassign [cap $name spine] s0 s1
    land C0 $net [expr {($s0 + $s1) / 2.0}] [cap $name first] [expr {($s1 - $s0) / 2.0}]
    # bottom plate to the VSS rail from the last unit's via3 strip
    set strip [expr {$x + $pitch + 15.43}]
    rect metal4 $strip [expr {$vss0 + 0.2}] [expr {$strip + 0.48}] [expr {$fy - 14}]
    railvia [expr {$strip + 0.08}] [expr {$strip + 0.4}] $vss0
}
set dy [expr {$fy + 37.0}]
caps Cdec $fx $dy
lassign [csize_of Cdec] w l cols rows n
set right [expr {$fx + ($cols - 1) * $pitch + 15.93 + 1.5}]
# VDD bands run out to a spine on the right that drops to the rail
for {set r 0} {$r < $rows} {incr r} {
    set uy [expr {$dy + $r * 33.4}]
    rect metal4 [cap Cdec top1] [expr {$uy + 15.6}] [expr {$right + 1.5}] [expr {$uy + 17.6}]
}
rect metal4 $right [expr {$vdd0 + 0.2}] [expr {$right + 1.5}] [expr {$dy + 33.4 + 17.6}]
railvia [expr {$right + 0.2}] [expr {$right + 1.3}] $vdd0
set strip [expr {$fx + ($cols - 1) * $pitch + 15.43}]
rect metal4 $strip [expr {$vss0 + 0.2}] [expr {$strip + 0.48}] [expr {$dy - 14}]
railvia [expr {$strip + 0.08}] [expr {$strip + 0.4}] $vss0

set sy [expr {$dy + 2 * 33.4 + 3.6}]
caps Csnub $fx $sy
lassign [cap Cdec spine] s0 s1
rect metal4 $s0 [lindex [cap Cdec band] 0] $s1 [cap Csnub first]
set rsx [expr {[lindex [cap Csnub plate] 2] + 26}]
foreach i {0 1} {
    set name Rsnub$i
    res $name Rsnub $rsx [expr {$sy + $i * 16}]
    rjoin $name 1
    rjoin $name -1
    lassign [rtap $name 0 1 3] hx hy
    rect metal3 [lindex [cap Csnub plate] 2] [expr {$hy - 0.5}] [expr {$hx + 0.5}] [expr {$hy + 0.5}]
    lassign [rtap $name 5 -1 3] hx hy
    rect metal3 [expr {$hx - 0.5}] [lindex [cap Cdec plate] 3] [expr {$hx + 0.5}] [expr {$hy + 0.5}]
}

# ==== BIAS SUPPLIES AND PINS ====
# A pull of a 1 bit of the open code goes to VDD on metal2 at the right, one of a 0 bit to VSS on
# metal3 at the left. The VSS line also takes the bottom of Rlevel.
set nx [lindex $rsize(Rpull) 3]
set height [expr {max([lindex [cap Csnub band] 1], [lindex [rhead Rpull0 0 1] 1] + 2.5, [lindex [rhead Rtrack 0 1] 1] + 1.0) + 1}]
set py [lindex [rhead Rpull0 [expr {$nx - 1}] -1] 1]
set vsstop [expr {$py - 1.4}]
set vtop [expr {$py - 2.7}]
rect metal3 [expr {$vssx - 0.3}] [expr {$py - 2.0}] [expr {[lindex [rhead Rlevel 0 -1] 0] + 0.3}] $vsstop
foreach bit {0 1 2 3} {
    set name Rpull$bit
    lassign [rtap $name 0 -1 4] hx hy
    land C3 TRIM$bit $hx $height
    label_port TRIM$bit metal4 [expr {$hx - 0.3}] [expr {$height - 1}] [expr {$hx + 0.3}] $height
    if {($open_code >> $bit) & 1} {
        lassign [rtap $name [expr {$nx - 1}] -1 2] hx hy
        rect metal2 [expr {$hx - 0.3}] [expr {$hy - 3.3}] [expr {$hx + 0.3}] $hy
        rect metal2 $hx [expr {$hy - 3.3}] [expr {$vddx + 0.3}] [expr {$hy - 2.7}]
        stack 2 4 [expr {$vddx - 0.16}] [expr {$hy - 3.3}] [expr {$vddx + 0.16}] [expr {$hy - 2.7}]
    } else {
        lassign [rtap $name [expr {$nx - 1}] -1 3] hx hy
        rect metal3 [expr {$vssx - 0.3}] [expr {$hy - 2.0}] [expr {$hx + 0.3}] [expr {$hy - 1.4}]
        rect metal3 [expr {$hx - 0.3}] [expr {$hy - 2.0}] [expr {$hx + 0.3}] $hy
    }
}
via 3 [expr {$vssx - 0.16}] [expr {$vsstop - 0.46}] [expr {$vssx + 0.16}] [expr {$vsstop - 0.14}] 0.06 0.06
lassign [rtap Rlevel 0 -1 3] hx hy
rect metal3 [expr {$hx - 0.3}] [expr {$vsstop - 0.6}] [expr {$hx + 0.3}] $hy
rect metal4 [expr {$vssx - 0.3}] [expr {$vss0 + 0.2}] [expr {$vssx + 0.3}] $vsstop
railvia [expr {$vssx - 0.16}] [expr {$vssx + 0.16}] $vss0
reach IREF $height
label_port IREF metal4 [expr {$riserx(IREF) - 0.3}] [expr {$height - 1}] [expr {$riserx(IREF) + 0.3}] $height

# The VDD riser of the bias block joins the Cdec spine on metal4
lassign [cap Cdec spine] s0 s1
set strap [expr {[cap Cdec first] + 0.2}]
rect metal4 [expr {$vddx - 0.3}] $strap $s1 [expr {$strap + 1.6}]
rect metal4 [expr {$vddx - 0.3}] [expr {min($vddbottom, $strap)}] [expr {$vddx + 0.3}] [expr {max($vtop, $rtvdd + 0.3, $strap + 1.6)}]

# ==== INPUT ESD ====
# Neighbouring stripes share a tap line (doverlap). The generator leaves the taps on li, and its own
# tap vias (viag*) break mcon.1 and mcon.2, so the taps get their mcons and metal1 here.
proc diode {name kind x y} {
    lassign $::dsize($kind) gen w l n
    place [generated $gen w $w l $l nx $n doverlap 1] $name $x $y
    dict set ::E $name [dict create x $x y $y n $n]
}
proc stripe {name i} { expr {[dict get $::E $name x] + ($i - ([dict get $::E $name n] - 1) / 2.0) * 1.3} }
proc tapline {name i} { expr {[dict get $::E $name x] + ($i - [dict get $::E $name n] / 2.0) * 1.3} }

# Metal1 on the tap lines
proc taps {name} {
    set y [dict get $::E $name y]
    for {set i 0} {$i <= [dict get $::E $name n]} {incr i} {
        set tx [tapline $name $i]
        via 0 [expr {$tx - 0.085}] [expr {$y - 5.9}] [expr {$tx + 0.085}] [expr {$y + 5.9}] 0.045 0.06
    }
}

# Via1 on the stripes or the tap lines, returns their x span
proc stripevias {name which y0 y1} {
    set n [dict get $::E $name n]
    set xs {}
    for {set i 0} {$i < ($which eq "stripe" ? $n : $n + 1)} {incr i} {
        set sx [expr {$which eq "stripe" ? [stripe $name $i] : [tapline $name $i]}]
        via 1 [expr {$sx - 0.13}] $y0 [expr {$sx + 0.13}] $y1 0 0.06
        lappend xs $sx
    }
    return [list [expr {[lindex $xs 0] - 0.13}] [expr {[lindex $xs end] + 0.13}]]
}

# Via1 strip on one side of a square diode's inner ring
proc ringside {name side} {
    set x [dict get $::E $name x]; set y [dict get $::E $name y]
    switch $side {
        top    { set c [list [expr {$x - 2.6}] [expr {$y + 2.84}] [expr {$x + 2.6}] [expr {$y + 3.01}]] }
        bottom { set c [list [expr {$x - 2.6}] [expr {$y - 3.01}] [expr {$x + 2.6}] [expr {$y - 2.84}]] }
        left   { set c [list [expr {$x - 3.01}] [expr {$y - 2.6}] [expr {$x - 2.84}] [expr {$y + 2.6}]] }
        right  { set c [list [expr {$x + 2.84}] [expr {$y - 2.6}] [expr {$x + 3.01}] [expr {$y + 2.6}]] }
    }
    lassign $c x0 y0 x1 y1
    if {$side in {top bottom}} {
        via 0 $x0 $y0 $x1 $y1 0.06 0.045
        set v [list [expr {$x0 + 0.1}] [expr {$y0 - 0.045}] [expr {$x1 - 0.1}] [expr {$y1 + 0.045}]]
    } else {
        via 0 $x0 $y0 $x1 $y1 0.045 0.06
        set v [list [expr {$x0 - 0.045}] [expr {$y0 + 0.1}] [expr {$x1 + 0.045}] [expr {$y1 - 0.1}]]
    }
    via 1 {*}$v 0 0
    return $v
}

# Square diode's centre up to metal k
proc centre {name k} {
    set x [dict get $::E $name x]; set y [dict get $::E $name y]
    stack 1 $k [expr {$x - 1.2}] [expr {$y - 1.2}] [expr {$x + 1.2}] [expr {$y + 1.2}]
    return [list $x $y]
}

# RFIN DIODES
# The stripes run from the top edge of Cin's plate up under both rails, so VSS and VDD drop onto
# them through via2 arrays and RFIN needs only a short metal3 tab. Metal2 crosses the stripes only
# at the rails, because every bar across them adds capacitance at RFIN. The VSS stripes sit left of
# the VDD stripes, which leaves the corner at the VSS pin free for the VSS strap.
lassign [cap Cin plate] p0 p1 p2 p3
set ey [expr {$vss0 + 0.2}]
set xp [expr {$p2 - 4.73}]
diode Drfinn rfinn [expr {$xp - 9.1}] $ey
diode Drfinp rfinp $xp $ey
taps Drfinn
taps Drfinp
lassign [stripevias Drfinn stripe [expr {$ey - 5.85}] [expr {$ey - 3.85}]] a0 a1
lassign [stripevias Drfinp stripe [expr {$ey - 5.85}] [expr {$ey - 3.85}]] b0 b1
rect metal2 $a0 [expr {$ey - 5.91}] $b1 [expr {$ey - 4.69}]
via 2 [expr {$a0 + 0.1}] [expr {$ey - 5.8}] [expr {$b1 - 0.1}] [expr {$ey - 4.8}] 0.05 0.05
rect metal3 [expr {$a0 - 0.4}] [expr {$p3 - 0.6}] [expr {min($b1 + 0.4, $p2)}] [expr {$ey - 4.6}]
lassign [stripevias Drfinn tap [expr {$ey - 3.3}] [expr {$vss0 + 2.7}]] c0 c1
rect metal2 $c0 [expr {$vss0 + 0.14}] $c1 [expr {$vss0 + 2.76}]
via 2 [expr {$c0 + 0.1}] [expr {$vss0 + 0.3}] [expr {$c1 - 0.1}] [expr {$vss0 + 2.6}] 0.05 0.05

# VDD landing: the taps reach metal3 at the VDD rail and on a second bar below the VSS rail, so the
# discharge does not climb the narrow tap strips past the VSS rail. That bar shields the stripes from
# the pad above it and adds 1.5 fF at RFIN. A metal4 pad right of the bias block's VSS riser takes
# both up to the VDD strap.
set padx0 [expr {$vssx + 0.7}]
set padx1 45.5
lassign [stripevias Drfinp tap [expr {$ey - 3.3}] [expr {$vdd0 + 2.55}]] c0 c1
rect metal2 $c0 [expr {$vdd0 + 0.19}] $padx1 [expr {$vdd0 + 2.61}]
via 2 [expr {$c0 + 0.1}] [expr {$vdd0 + 0.29}] [expr {$padx1 - 0.1}] [expr {$vdd0 + 2.51}] 0.05 0.05
for {set i 0} {$i <= [dict get $E Drfinp n]} {incr i} {
    set tx [tapline Drfinp $i]
    via 2 [expr {$tx - 0.14}] [expr {$ey - 3.25}] [expr {$tx + 0.14}] [expr {$vss0 - 0.55}] 0 0.045
}
rect metal3 [expr {$c0 - 0.1}] [expr {$ey - 3.6}] $padx1 [expr {$vss0 - 0.4}]
via 3 [expr {$padx0 + 0.15}] [expr {$ey - 3.45}] [expr {$padx1 - 0.15}] [expr {$vss0 - 0.55}] 0.06 0.06
via 3 [expr {$padx0 + 0.15}] [expr {$vdd0 + 0.1}] [expr {$padx1 - 0.15}] [expr {$vdd0 + 2.8}] 0.06 0.04
rect metal4 $padx0 [expr {$ey - 3.6}] $padx1 [expr {$vdd0 + 7.5}]

# VSS landing at the pin: metal3 and metal4 widened below the rail for the via arrays
set pinx 17.5
set piny 117.0
rect metal3 0 $piny $pinx [expr {$vss0 + 2.9}]
rect metal4 0 $piny $pinx [expr {$vss0 + 2.9}]
rect metal4 $pinx $vss0 [expr {$vssx + 0.3}] [expr {$vss0 + 2.9}]
via 3 0.15 [expr {$piny + 0.15}] [expr {$pinx - 0.15}] [expr {$vss0 + 2.75}] 0 0
via 3 [expr {$pinx - 0.15}] [expr {$vss0 + 0.15}] [expr {$vssx - 0.3}] [expr {$vss0 + 2.75}] 0 0
via 4 0.12 [expr {$piny + 0.12}] [expr {$pinx - 0.12}] [expr {$vss0 + 2.78}] 0 0
via 4 [expr {$pinx - 0.12}] [expr {$vss0 + 0.12}] [expr {$vssx - 0.82}] [expr {$vss0 + 2.78}] 0 0

# LS DIODE
# VDD comes down the left edge on metal2, clear of Cin's plates
set edge 0.4
diode DLSp pinp [expr {$lsx0 - 4.5}] 5.0
lassign [centre DLSp 4] x y
rect metal4 [expr {$x - 1.26}] [expr {$y - 1.26}] [expr {$lsx0 + 0.5}] [expr {$y + 1.26}]
lassign [ringside DLSp left] x0 y0 x1 y1
rect metal2 $edge $y0 $x1 $y1
rect metal2 $edge $y0 [expr {$edge + 3.0}] [expr {$vdd0 + 2.61}]
via 2 [expr {$edge + 0.2}] [expr {$vdd0 + 0.29}] [expr {$edge + 2.8}] [expr {$vdd0 + 2.51}] 0.05 0.05

# PIN DIODES AT THE TOP
# VSS line below from the VSS riser, VDD line above from Rtrack's top head
set pdy [expr {$height - 10.4}]
lassign [list [expr {$pdy - 8.4}] [expr {$pdy - 7.0}]] l0 l1
lassign [list [expr {$pdy + 7.3}] [expr {$pdy + 8.7}]] h0 h1
set pins [list IREF $riserx(IREF)]
foreach bit {0 1 2 3} { lappend pins TRIM$bit [lindex [rhead Rpull$bit 0 -1] 0] }
foreach {net rx} $pins {
    set px [expr {$rx + 5.6}]
    set nx [expr {$rx + 13.8}]
    diode D${net}p pinp $px $pdy
    diode D${net}n pinn $nx $pdy
    centre D${net}p 3
    centre D${net}n 3
    rect metal3 [expr {$rx - 0.3}] [expr {$pdy - 0.8}] $nx [expr {$pdy + 0.8}]
    via 3 [expr {$rx - 0.16}] [expr {$pdy - 0.6}] [expr {$rx + 0.16}] [expr {$pdy + 0.6}] 0.06 0.06
    lassign [ringside D${net}p top] x0 y0 x1 y1
    rect metal2 $x0 $y0 $x1 $h1
    via 2 [expr {$x0 + 0.1}] [expr {$h0 + 0.2}] [expr {$x1 - 0.1}] [expr {$h1 - 0.2}] 0.05 0.05
    lassign [ringside D${net}n bottom] x0 y0 x1 y1
    rect metal2 $x0 $l0 $x1 $y1
    via 2 [expr {$x0 + 0.1}] [expr {$l0 + 0.2}] [expr {$x1 - 0.1}] [expr {$l1 - 0.2}] 0.05 0.05
}
set lx [expr {$riserx(IREF) + 2.5}]
rect metal3 $lx $l0 [expr {$nx + 4}] $l1
rect metal3 $lx $h0 [lindex [rhead Rtrack 0 1] 0] $h1
rect metal4 [expr {$vssx - 0.3}] $vsstop [expr {$vssx + 0.3}] $l1
via 3 [expr {$vssx - 0.16}] [expr {$l0 + 0.2}] [expr {$vssx + 0.16}] [expr {$l1 - 0.2}] 0.06 0.06

# SUPPLY STRAPS AT THE RIGHT EDGE, FOR THE RC TRIGGER
set vs0 [expr {$width - 11.4}]
set vs1 [expr {$width - 5.6}]
set vd0 $right
set vd1 [expr {$width - 0.3}]
rect metal4 $vs0 1.0 $vs1 [expr {$vss0 + 2.9}]
railvia [expr {$vs0 + 0.2}] [expr {$vs1 - 0.2}] $vss0
rect metal4 $vd0 1.0 $vd1 [expr {$vdd0 + 2.9}]
railvia [expr {$vd0 + 0.2}] [expr {$vd1 - 0.2}] $vdd0

# CLAMP
# The rows fill the free corner of the bias block between the DAC rows and Cvb1, 50 um right of the
# RFIN diodes, so that the metal5 straps to them and to the VSS pin stay short. Drain bands lie over
# the lower half of each row and source bands over the upper half.
lassign $size(Mclampesd) gen w l nf
set nq [expr {$nf / $clamp_rows}]
if {$nq * $clamp_rows != $nf} { error "clamp rows hold [expr {$nq * $clamp_rows}] fingers" }
set qhalf [lindex [pitch Mclampesd $nq] 1]
set qleft [expr {[lindex $uring 2] + 3.15 + 1.61}]
set gatey [expr {[track C0 VBF] + 1.0}]
set qy [expr {$gatey + 0.6 + [lindex $size(Mclampesd) 1] / 2.0 + 1.71}]
set qrows {}
set gates {}
for {set r 0} {$r < $clamp_rows} {incr r} {
    set name Q$r
    set y [expr {$qy + $r * 11.92}]
    row [list [list $name Mclampesd $nq]] $qleft $y 0
    lappend qrows $name [rowring $name p]
    lappend gates [gatebar $name 1] [gatebar $name -1]
    for {set k 0} {$k <= $nq} {incr k} {
        if {$k % 2} { sdvia $name $k 0.4 3.8 } else { sdvia $name $k -3.8 -0.4 }
    }
    set s0 [strip $name 0]; set s1 [strip $name $nq]
    foreach {b0 b1} [list [expr {$y + 0.34}] [expr {$y + 3.86}] [expr {$y - 3.86}] [expr {$y - 0.34}]] {
        rect metal2 [expr {$s0 - 0.13}] $b0 [expr {$s1 + 0.13}] $b1
        via 2 $s0 [expr {$b0 + 0.11}] $s1 [expr {$b1 - 0.11}] 0.05 0.05
        rect metal3 [expr {$s0 - 0.13}] $b0 [expr {$s1 + 0.13}] $b1
    }
}
lassign [lindex $qrows 1] qx0 qy0 qx1
set qtop [lindex [lindex $qrows end] 3]

# Gate bars join a metal2 spine right of the rows, which the driver feeds on metal3 from below
set qg0 [expr {$qx1 + 1.4}]
set qg1 [expr {$qx1 + 2.6}]
foreach gspan $gates {
    lassign $gspan b0 b1
    via 1 [expr {$s1 - 0.9}] [expr {$b0 + 0.12}] [expr {$s1 - 0.1}] [expr {$b1 - 0.12}] 0 0.06
    rect metal2 [expr {$s1 - 0.9}] [expr {$b0 + 0.06}] $qg1 [expr {$b1 - 0.06}]
}
rect metal2 $qg0 [expr {$gatey - 0.1}] $qg1 [expr {$y + 4.6}]
via 2 [expr {$qg0 + 0.1}] $gatey [expr {$qg1 - 0.1}] [expr {$gatey + 0.8}] 0.05 0.05

# Metal4 columns, VDD first. Each column goes up to its own strap in metal5, VDD over the lower two
# rows and VSS over the upper ones, so the upper drains and the lower sources run along the columns.
# The VDD columns also land on the VDD rail and meet a metal4 bar below the rows. The VSS columns
# stop short of the TRIM3 riser's via above the rows.
set ncol 8
set cw [expr {($qx1 - $qx0 - 0.6 - ($ncol - 1) * 1.6) / $ncol}]
set strapy [expr {$qy + 2 * 11.92 - 0.8}]
set vsstop [expr {$qtop + 2.8}]
set columns {}
for {set i 0} {$i < $ncol} {incr i} {
    set cx0 [expr {$qx0 + 0.3 + $i * ($cw + 1.6)}]
    set cx1 [expr {$cx0 + $cw}]
    set vss [expr {$i % 2}]
    lappend columns $cx0 $cx1
    if {$vss} {
        rect metal4 $cx0 [expr {$qy0 + 0.5}] $cx1 $vsstop
        via 4 [expr {$cx0 + 0.12}] [expr {$strapy + 1.72}] [expr {$cx1 - 0.12}] $vsstop 0 0
    } else {
        rect metal4 $cx0 [expr {$vdd0 + 0.2}] $cx1 [expr {$qtop - 0.3}]
        railvia [expr {$cx0 + 0.2}] [expr {$cx1 - 0.2}] $vdd0
        via 4 [expr {$cx0 + 0.12}] [expr {$vdd0 + 0.2}] [expr {$cx1 - 0.12}] [expr {$strapy - 0.12}] 0 0
    }
    foreach {name box} $qrows {
        set y [get $name y]
        set v0 [expr {max($cx0 + 0.2, $s0)}]
        set v1 [expr {min($cx1 - 0.2, $s1)}]
        if {$vss} {
            via 3 $v0 [expr {$y + 0.5}] $v1 [expr {$y + 3.7}] 0.06 0.06
            set ry [lindex $box 3]
            via 1 [expr {$cx0 + 0.3}] [expr {$ry - 0.35}] [expr {$cx1 - 0.3}] [expr {$ry - 0.06}] 0.06 0
            via 2 [expr {$cx0 + 0.3}] [expr {$ry - 0.35}] [expr {$cx1 - 0.3}] [expr {$ry - 0.06}] 0.05 0.05
            via 3 [expr {$cx0 + 0.3}] [expr {$ry - 0.4}] [expr {$cx1 - 0.3}] [expr {$ry - 0.01}] 0.06 0.06
        } else {
            via 3 $v0 [expr {$y - 3.7}] $v1 [expr {$y - 0.5}] 0.06 0.06
        }
    }
}
rect metal4 [lindex $columns 0] [expr {$vss0 + 2.4}] [lindex $columns end-2] [expr {$qy0 - 0.1}]
via 4 [expr {[lindex $columns 0] + 0.12}] [expr {$vss0 + 2.52}] [expr {[lindex $columns end-2] - 0.12}] [expr {$qy0 - 0.22}] 0 0

# DISCHARGE STRAPS
# Metal5, with metal4 under it where the bias block leaves room. The VDD strap runs from the pad
# over the VDD taps across the lower rows of the clamp, the VSS strap across its upper rows, over the
# bias block and down the left edge to the pin. Both stay above the rails, clear of the RF nets.
set etop [expr {$qtop + 90.0}]
set m4top [expr {[track C3 TRIM0] - 0.7}]
rect metal5 [expr {$padx0 + 0.2}] [expr {$vss0 + 2.4}] [lindex $columns end] $strapy
rect metal5 [expr {$padx0 + 0.2}] [expr {$ey - 3.6}] $padx1 [expr {$vss0 + 2.4}]
rect metal4 $padx0 [expr {$vdd0 + 4.2}] [lindex $columns 0] $strapy
via 4 [expr {$padx0 + 0.32}] [expr {$ey - 3.48}] [expr {$padx1 - 0.12}] [expr {$vdd0 + 7.38}] 0 0
via 4 [expr {$padx0 + 0.32}] [expr {$vdd0 + 4.32}] [lindex $columns 0] [expr {$strapy - 0.12}] 0 0
rect metal5 0 $piny $pinx $etop
rect metal5 0 $vss0 [expr {$padx0 - 1.4}] $etop
rect metal5 0 [expr {$strapy + 1.6}] [lindex $columns end] $etop
rect metal4 [expr {$vssx - 0.3}] [expr {$strapy + 1.6}] [expr {[lindex $columns 0] - 1.0}] $m4top
via 4 [expr {$vssx - 0.18}] [expr {$strapy + 1.72}] [expr {[lindex $columns 0] - 1.0}] $m4top 0 0

# CLAMP DRIVER
set drx [expr {[lindex [cap Cout plate] 2] + 11.0}]
set dry [expr {$yc + 12.0}]
set prow [row {{Edp Mdrvp}} [expr {$drx - [lindex [pitch Mdrvp 8] 1]}] $dry 0]
set pring [rowring $prow n]
set nrow [row {{Edn Mdrvn}} [expr {$drx + 8.0 - [lindex [pitch Mdrvn 2] 1]}] $dry 0]
set nring [rowring $nrow p]
channel E [expr {[lindex $pring 3] + 0.3}] {trigger clamp_gate}
biasfet Edp E trigger E clamp_gate ring {} [lindex $pring 1]
biasfet Edn E trigger E clamp_gate ring {} [lindex $nring 1]
# Clamp gate up across the rails to the metal3 line under the clamp
set gx [expr {([lindex $pring 2] + [lindex $nring 0]) / 2.0}]
land E clamp_gate $gx [expr {$gatey + 0.4}]
via 3 [expr {$gx - 0.16}] [expr {$gatey + 0.24}] [expr {$gx + 0.16}] [expr {$gatey + 0.56}] 0.06 0.06
rect metal3 $qg0 $gatey $gx [expr {$gatey + 0.8}]
lassign $pring x0 y0 x1 y1
stack 1 4 [expr {$x0 + 0.04}] [expr {$y1 - 1.6}] [expr {$x0 + 0.36}] [expr {$y1 - 0.8}]
rect metal4 [expr {$x0 - 0.1}] [expr {$y1 - 1.7}] [expr {$x0 + 0.5}] [expr {$vdd0 + 2.9}]
railvia [expr {$x0 + 0.04}] [expr {$x0 + 0.36}] $vdd0
lassign $nring x0 y0 x1 y1
stack 1 4 [expr {$x1 - 0.36}] [expr {$y1 - 1.6}] [expr {$x1 - 0.04}] [expr {$y1 - 0.8}]
rect metal4 [expr {$x1 - 0.5}] [expr {$y1 - 1.7}] [expr {$x1 + 0.1}] [expr {$vss0 + 2.9}]
railvia [expr {$x1 - 0.36}] [expr {$x1 - 0.04}] $vss0
set trigx [expr {$x1 + 3.7}]

# RC TRIGGER
# Rtrig is one straight segment along the bottom edge, since segments would each add a head that
# the schematic's resistor does not have.
caps Ctrig [expr {[lindex [cap Cout plate] 0] + 10.77}] 25.0
res Rtrig Rtrig [expr {$vs0 - 78.5}] 3.0 1
lassign [cap Ctrig spine] s0 s1
lassign [rtap Rtrig 0 1 4] hx hy
rect metal4 [expr {$hx - 0.56}] [expr {$hy - 0.3}] $s1 [expr {$hy + 0.3}]
rect metal4 $s0 [expr {$hy - 0.3}] $s1 [cap Ctrig first]
land E trigger $trigx [expr {[cap Ctrig first] + 0.4}]
lassign [rtap Rtrig 0 -1 3] hx hy
rect metal3 [expr {$hx - 0.56}] [expr {$hy - 0.5}] [expr {$vd1 - 0.1}] [expr {$hy + 0.5}]
via 3 [expr {$vd0 + 0.2}] [expr {$hy - 0.34}] [expr {$vd1 - 0.3}] [expr {$hy + 0.34}] 0.06 0.06
lassign [cap Ctrig plate] p0 p1 p2 p3
rect metal3 $p2 [expr {$p1 + 3}] [expr {$vs1 - 0.2}] [expr {$p3 - 3}]
via 3 [expr {$vs0 + 0.2}] [expr {$p1 + 3.2}] [expr {$vs1 - 0.4}] [expr {$p3 - 3.2}] 0.06 0.06

tracks

gds write build/layout/lna_core.gds
quit -noprompt
