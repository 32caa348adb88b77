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
proc vias {a b x y} {
    set x [snap $x]
    set y [snap $y]
    for {set level $a} {$level < $b} {incr level} {
        set half [expr {$level == 5 ? 0.31 : 0.1}]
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

proc shift {inst dx dy} {
    select cell $inst
    move e [snap $dx]
    move n [snap $dy]
    select clear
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
    set pitch_x [expr {[dict get $sizes w] + 2.0}]
    set pitch_y [expr {[dict get $sizes l] + 2.0}]
    set unit [dict remove $sizes columns rows]
    for {set column 0} {$column < [dict get $sizes columns]} {incr column} {
        for {set row 0} {$row < [dict get $sizes rows]} {incr row} {
            set ux [snap [expr {$x + $column * $pitch_x}]]
            set uy [snap [expr {$y + $row * $pitch_y}]]
            box values $ux $uy $ux $uy
            magic::gencell sg13g2::cap_cmim ${inst}_${column}_$row {*}$unit
        }
    }
    set x2 [expr {$x + [dict get $sizes columns] * $pitch_x - 0.8}]
    set y2 [expr {$y + [dict get $sizes rows] * $pitch_y - 0.8}]
    rect m5 $x $y $x2 $y2
    rect m6 [expr {$x + 0.8}] [expr {$y + 0.8}] [expr {$x2 - 0.8}] [expr {$y2 - 0.8}]
    return [list $x $y $x2 $y2]
}

# Metal3 straps over a multi-finger device: drains (even columns) on the upper
# strap, sources (odd columns) on the lower one, each column tied by one Via2.
# Each strap is given as {west east y height}.
proc straps {name} {
    global devices
    set sizes [lrange [dict get $devices $name] 1 end]
    set nf [dict get $sizes nf]
    set w [dict get $sizes w]
    set inst [lindex [split $name .] 1]
    lassign [at $inst/D0] x0 yc
    set pitch [expr {[lindex [at $inst/S1] 0] - $x0}]
    set low [snap [expr {$yc - ($w - 0.27) / 2}]]
    set high [snap [expr {$yc + ($w - 0.27) / 2}]]
    set space [expr {$high - $low - 0.21 > 0.78 ? 0.24 : 0.21}]
    set height [expr {floor(($high - $low - $space) * 50) / 100.0}]
    if {$height < 0.21} {
        error "$name: fingers of $w um leave no room for two straps"
    }
    set west [expr {$x0 - 0.145}]
    set east [expr {$x0 + $nf * $pitch + 0.145}]
    set drain [expr {$high - $height / 2}]
    set source [expr {$low + $height / 2}]
    rect m3 $west [expr {$high - $height}] $east $high
    rect m3 $west $low $east [expr {$low + $height}]
    set inset [expr {min(0.175, $height - 0.105)}]
    for {set column 0} {$column <= $nf} {incr column} {
        set x [expr {$x0 + $column * $pitch}]
        vias 2 3 $x [expr {$column % 2 == 0 ? $high - $inset : $low + $inset}]
    }
    return [dict create drain [list $west $east $drain $height] \
                source [list $west $east $source $height] gate [at $inst/G]]
}

proc level {strap} {
    return [lindex $strap 2]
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

# LNA_STACK
# Resistors to the west, C2 to the east and C3 above, all placed from the
# device sizes, so that a new size needs no other edit.
proc draw_stack {} {
    load lna_stack -silent

    place stack.m1 0 0
    set m1 [straps stack.m1]
    lassign [bounds m1] - - m1_east m1_top
    place stack.m2 0 [expr {$m1_top + 4}]
    set m2 [straps stack.m2]
    lassign [bounds m2] - - m2_east top
    set east [expr {max($m1_east, $m2_east)}]
    lassign [dict get $m1 gate] g1_x g1
    lassign [dict get $m2 gate] g2_x g2

    # gate feeds and the M2 load, each head level with the net that it meets
    set west -1.5
    foreach {name head y} [list stack.rb1 R1 $g1 stack.rb2 R1 $g2 stack.rd2 R2 [level [dict get $m2 drain]]] {
        set inst [place $name 0 0]
        lassign [bounds $inst] x1 - x2
        shift $inst [expr {$west - $x2}] [expr {$y - [lindex [at $inst/$head] 1]}]
        set west [expr {$west - ($x2 - $x1) - 1}]
        set top [expr {max($top, [lindex [bounds $inst] 3])}]
    }
    wire m2 0.29 $g1_x $g1 {*}[at rb1/R1]
    wire m2 0.29 $g2_x $g2 {*}[at rb2/R1]
    lassign [at rd2/R2] x y
    extend [dict get $m2 drain] $x
    vias 2 3 $x $y

    # x: M2 sources and RD1 on a Metal4 bus up to C3
    set bus [expr {$east + 1.8}]
    set inst [place stack.rd1 0 0]
    lassign [bounds $inst] x1
    shift $inst [expr {$bus + 1.2 - $x1}] [expr {[level [dict get $m1 drain]] - [lindex [at rd1/R2] 1]}]
    lassign [bounds $inst] - - rd1_east rd1_top
    set top [expr {max($top, $rd1_top)}]
    extend [dict get $m2 source] $bus
    vias 3 4 $bus [level [dict get $m2 source]]
    lassign [at rd1/R1] x y
    vias 2 4 $x $y
    wire m4 1 $x $y $bus $y

    # d1: M1 drains through the lower head of RD1 to the top plate of C2
    set d1 [expr {$rd1_east + 1.2}]
    set y [level [dict get $m1 drain]]
    extend [dict get $m1 drain] $d1
    vias 2 3 {*}[at rd1/R2]
    vias 3 4 $d1 $y
    wire m4 1 $d1 $y $d1 [expr {$y + 1.5}]
    vias 4 6 $d1 [expr {$y + 1.5}]
    place stack.c2 [expr {$d1 + 2.5}] 0
    wire m6 2 $d1 [expr {$y + 1.5}] [expr {$d1 + 4.5}] [expr {$y + 1.5}]
    set top [expr {max($top, [lindex [bounds c2] 3])}]

    # g2 on Metal5 to the bottom plate of C2
    wire m2 0.29 $g2_x $g2 [expr {$east + 0.6}] $g2
    vias 2 5 [expr {$east + 0.6}] $g2
    wire m5 1 [expr {$east + 0.6}] $g2 [expr {$d1 + 3.5}] $g2

    # C3 over the rest, fed by the x bus, with a substrate tap row under it for vss
    set base [expr {$top + 3.5}]
    lassign [place stack.c3 $west $base] - - c3_east
    if {$bus > $c3_east - 2} {
        error "the x bus at $bus misses C3"
    }
    wire m4 1 $bus [lindex [at rd1/R1] 1] $bus [expr {$base - 1.2}]
    vias 4 6 $bus [expr {$base - 1.2}]
    wire m6 2 $bus [expr {$base - 1.2}] $bus [expr {$base + 2}]
    box values [snap [expr {$west + 1}]] [snap [expr {$base - 2.15}]] [snap [expr {$bus - 3}]] [snap [expr {$base - 1.85}]]
    sg13g2::subconn_draw
    rect m5 [expr {$west + 1}] [expr {$base - 2.5}] [expr {$bus - 3}] [expr {$base + 1}]
    for {set x [expr {$west + 2}]} {$x < $bus - 3.5} {set x [expr {$x + 4}]} {
        vias 1 5 $x [expr {$base - 2}]
    }

    # PORTS
    lassign [dict get $m1 source] west - y
    pin s1 m3 [expr {$west + 0.5}] $y
    pin d1 m3 [expr {$d1 - 0.5}] [level [dict get $m1 drain]]
    lassign [dict get $m2 drain] - east y
    pin d2 m3 [expr {$east - 0.5}] $y
    pin x m4 $bus [expr {$base - 3}]
    pin g1 m2 $g1_x $g1
    pin vb1 m2 {*}[at rb1/R2] 0.2
    pin vb2 m2 {*}[at rb2/R2] 0.2
    pin vdd m2 {*}[at rd2/R1] 0.2
    pin vss m1 [expr {$west + 2}] [expr {$base - 2}]
    finish lna_stack
}

# LNA_BUFFER
proc draw_buffer {} {
    load lna_buffer -silent

    place buffer.m4 0 0
    set m4 [straps buffer.m4]
    lassign [bounds m4] - - m4_east m4_top
    place buffer.m3 0 [expr {$m4_top + 4}]
    set m3 [straps buffer.m3]
    lassign [bounds m3] - - m3_east m3_top
    set bus [expr {max($m3_east, $m4_east) + 1.5}]
    set cout [place buffer.cout [expr {$bus + 4}] 0]

    # src: M4 drains and M3 sources to the top plate of Cout
    set y [expr {$m3_top + 1.5}]
    extend [dict get $m4 drain] $bus
    extend [dict get $m3 source] $bus
    vias 3 4 $bus [level [dict get $m4 drain]]
    vias 3 4 $bus [level [dict get $m3 source]]
    wire m4 1 $bus [level [dict get $m4 drain]] $bus $y
    vias 4 6 $bus $y
    wire m6 2 $bus $y [expr {[lindex $cout 0] + 2}] $y

    # vss: M4 sources to the ring around M4
    set vss [level [dict get $m4 source]]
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

# A Tcl error would leave Magic at its prompt with status 0.
if {[catch {draw_stack; draw_buffer} error]} {
    puts stderr "core.tcl: $error"
    exit 1
}
quit -noprompt
