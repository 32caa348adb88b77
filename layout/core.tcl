# Draws the LNA core cells from the kit's generators and writes them to build/layout.

# DEVICES
# One line a device: generator and sizes as in cells/, w being one finger's width.
set devices {
    stack.m1   {sg13_lv_rfnmos w 2 l 0.13 nf 40}
    stack.m2   {sg13_lv_rfnmos w 2 l 0.13 nf 32}
    stack.c2   {cap_cmim w 29.9 l 29.9}
    stack.c3   {cap_cmim w 21.07 l 21.07 columns 3 rows 3}
    stack.rb1  {rppd w 0.5 l 9.5 bar 0}
    stack.rb2  {rppd w 0.5 l 5.6 bar 0}
    stack.rd1  {rppd w 2 l 1.8 bar 0}
    stack.rd2  {rppd w 1 l 12 bar 0}
    buffer.m3  {sg13_lv_rfnmos w 2 l 0.13 nf 20}
    buffer.m4  {sg13_lv_nmos w 1 l 0.13 nf 40 guard 1 conn_gates 1}
    buffer.cout {cap_cmim w 18.25 l 18.25 columns 2 rows 2}
}

file mkdir build/layout
drc off

# GEOMETRY
proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

# a wire of the given width along the points x1 y1 x2 y2 ...
proc wire {layer width args} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq ""} break
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# via stack from metal a to metal b, centred on x y
proc vias {a b x y {count 1}} {
    set x [snap $x]
    set y [snap $y]
    for {set level $a} {$level < $b} {incr level} {
        set side [expr {$level == 5 ? 0.62 : 0.2}]
        set half [snap [expr {(($count - 1) * ($level == 5 ? 1.2 : 0.5) + $side) / 2}]]
        box values [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        units internal
        sg13g2::via${level}_draw
        units microns
        if {$level > $a} {
            rect m$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
    }
}

proc at {name} {
    box values -9999 -9999 -9999 -9999
    findlabel $name
    lassign [box values] x1 y1 x2 y2
    if {$x1 == -9999} {
        error "no label $name"
    }
    return [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
}

proc bounds {inst} {
    select cell $inst
    set found [box values]
    select clear
    return $found
}

# a port label on a small piece of the metal below it, which the top cell must own
proc pin {name layer x y {half 0.1}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    label $name c $layer
    port make
}

# PLACEMENT
proc place {name x y} {
    global devices
    set params [dict get $devices $name]
    set kind [lindex $params 0]
    set sizes [lrange $params 1 end]
    set inst [lindex [split $name .] 1]
    if {$kind eq "cap_cmim" && [dict exists $sizes columns]} {
        return [mim_array $inst $sizes $x $y]
    }
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    magic::gencell sg13g2::$kind $inst {*}$sizes
    return $inst
}

# Equal MIM units with one Metal5 sheet below and one TopMetal1 sheet above,
# because the generator keeps each unit under 30 um.
proc mim_array {inst sizes x y} {
    set side [dict get $sizes w]
    set pitch [expr {$side + 2.0}]
    set unit [dict remove $sizes columns rows]
    for {set column 0} {$column < [dict get $sizes columns]} {incr column} {
        for {set row 0} {$row < [dict get $sizes rows]} {incr row} {
            box values [snap [expr {$x + $column * $pitch}]] [snap [expr {$y + $row * $pitch}]] \
                [snap [expr {$x + $column * $pitch}]] [snap [expr {$y + $row * $pitch}]]
            magic::gencell sg13g2::cap_cmim ${inst}_${column}_$row {*}$unit
        }
    }
    set x2 [expr {$x + ([dict get $sizes columns] - 1) * $pitch + $side + 1.2}]
    set y2 [expr {$y + ([dict get $sizes rows] - 1) * $pitch + $side + 1.2}]
    rect m5 $x $y $x2 $y2
    rect m6 [expr {$x + 0.8}] [expr {$y + 0.8}] [expr {$x2 - 0.8}] [expr {$y2 - 0.8}]
    return [list $x $y $x2 $y2]
}

# Metal3 straps over a multi-finger device: drains (even columns) on the upper
# strap, sources (odd columns) on the lower one, each column tied by one Via2.
# Each strap is given as {west east y height}.
proc straps {inst nf w} {
    lassign [at $inst/D0] x0 yc
    set pitch [expr {[lindex [at $inst/S1] 0] - $x0}]
    set strip [expr {($w - 0.27) / 2}]
    set space [expr {$w > 1.5 ? 0.24 : 0.21}]
    set height [expr {$strip - $space / 2}]
    set west [expr {$x0 - 0.145}]
    set east [expr {$x0 + $nf * $pitch + 0.145}]
    set drain [expr {$yc + $strip - $height / 2}]
    set source [expr {$yc - $strip + $height / 2}]
    wire m3 $height $west $drain $east $drain
    wire m3 $height $west $source $east $source
    set offset [expr {$height / 2 - min($height, 0.3) / 2 - 0.025}]
    for {set column 0} {$column <= $nf} {incr column} {
        set x [expr {$x0 + $column * $pitch}]
        if {$column % 2 == 0} {
            vias 2 3 $x [expr {$drain + $offset}]
        } else {
            vias 2 3 $x [expr {$source - $offset}]
        }
    }
    return [dict create drain [list $west $east $drain $height] \
                source [list $west $east $source $height] gate [at $inst/G]]
}

# a strap carried on from its west or east end to x
proc extend {strap x} {
    lassign $strap west east y height
    set from [expr {$x < $west ? $west : $east}]
    wire m3 $height $from $y $x $y
}

proc finish {cell} {
    select top cell
    gds write build/layout/$cell.gds
}

# LNA_BUFFER
proc draw_buffer {} {
    load lna_buffer -silent

    place buffer.m4 0 0
    set m4 [straps m4 40 1]
    place buffer.m3 0 8
    set m3 [straps m3 20 2]
    set cout [place buffer.cout 28 0]

    # src: M4 drains and M3 sources to the top plate of Cout
    set bus 24
    extend [dict get $m4 drain] $bus
    extend [dict get $m3 source] $bus
    vias 3 4 $bus [lindex [dict get $m4 drain] 2]
    vias 3 4 $bus [lindex [dict get $m3 source] 2]
    vias 4 6 $bus 18
    wire m4 1 $bus [lindex [dict get $m4 drain] 2] $bus 18
    wire m6 2 $bus 18 [expr {[lindex $cout 0] + 2}] 18

    # vss: M4 sources to the ring around M4
    set vss [lindex [dict get $m4 source] 2]
    extend [dict get $m4 source] -1.5
    vias 1 3 -1.5 $vss
    rect m1 -1.6 [expr {$vss - 0.3}] 0 [expr {$vss + 0.3}]

    # PORTS
    lassign [dict get $m3 drain] west east y
    pin vdd m3 [expr {($west + $east) / 2}] $y
    pin vss m1 -0.8 $vss
    pin vb4 m2 {*}[dict get $m4 gate]
    pin in m2 {*}[dict get $m3 gate]
    pin out m5 [expr {[lindex $cout 2] - 0.3}] [expr {([lindex $cout 1] + [lindex $cout 3]) / 2}]
    finish lna_buffer
}

# LNA_STACK
proc draw_stack {} {
    load lna_stack -silent

    place stack.m1 12 0
    set m1 [straps m1 40 2]
    place stack.m2 12 8
    set m2 [straps m2 32 2]
    place stack.rb1 0 0
    place stack.rb2 3 12
    place stack.rd2 6 8
    place stack.rd1 32.5 20
    place stack.c2 42 0
    place stack.c3 0 34

    # d1: M1 drains, RD1 and the top plate of C2
    set d1 36
    extend [dict get $m1 drain] $d1
    vias 3 4 $d1 [lindex [dict get $m1 drain] 2]
    lassign [at rd1/R2] x y
    vias 2 4 $x $y
    wire m4 1 $x $y $d1 $y
    wire m4 1 $d1 [lindex [dict get $m1 drain] 2] $d1 $y
    vias 4 6 $d1 15
    wire m6 2 $d1 15 44 15

    # x: M2 sources, RD1 and the top plate of C3
    set x 32
    extend [dict get $m2 source] $x
    vias 3 4 $x [lindex [dict get $m2 source] 2]
    lassign [at rd1/R1] xr yr
    vias 2 4 $xr $yr
    wire m4 1 $xr $yr $x $yr
    wire m4 1 $x [lindex [dict get $m2 source] 2] $x 33
    vias 4 6 $x 33
    wire m6 2 $x 33 $x 36

    # d2: M2 drains to RD2
    lassign [dict get $m2 drain] west - y height
    lassign [at rd2/R2] xr yr
    wire m3 $height $west $y $xr $y $xr $yr
    vias 2 3 $xr $yr

    # g1: M1 gates to RB1
    lassign [dict get $m1 gate] xg yg
    lassign [at rb1/R2] xr yr
    wire m2 0.29 $xg $yg $xr $yg $xr $yr

    # g2: M2 gates to RB2 and the bottom plate of C2
    lassign [dict get $m2 gate] xg yg
    lassign [at rb2/R2] xr yr
    wire m2 0.29 $xg $yg $xr $yg $xr $yr
    wire m2 0.29 $xg $yg 30.5 $yg
    vias 2 5 30.5 $yg
    wire m5 1 30.5 $yg 43 $yg

    # vss: a substrate tap row under C3, tied to its bottom plate
    box values 2 30.85 26 31.15
    sg13g2::subconn_draw
    rect m5 2 30.5 26 35
    for {set xv 4} {$xv <= 24} {incr xv 4} {
        vias 1 5 $xv 31
    }

    # PORTS
    lassign [dict get $m1 source] west - y
    pin s1 m3 [expr {$west + 0.5}] $y
    lassign [dict get $m1 drain] - east y
    pin d1 m3 [expr {$east + 0.5}] $y
    lassign [dict get $m2 drain] west - y
    pin d2 m3 [expr {$west + 0.5}] $y
    pin x m4 $x 28
    pin g1 m2 {*}[dict get $m1 gate]
    pin vb1 m2 {*}[at rb1/R1] 0.2
    pin vb2 m2 {*}[at rb2/R1] 0.2
    pin vdd m2 {*}[at rd2/R1] 0.2
    pin vss m1 14 31
    finish lna_stack
}

# A Tcl error would leave Magic at its prompt with status 0.
if {[catch {draw_stack; draw_buffer} error]} {
    puts stderr "core.tcl: $error"
    exit 1
}
quit -noprompt
