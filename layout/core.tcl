# DEVICES
# One line a device: generator and sizes as in cells/, w being one finger's width.
set devices {
    stack.m1a  {sg13_lv_rfnmos w 2 l 0.13 nf 30}
    stack.m1r  {sg13_lv_rfnmos w 2 l 0.13 nf 8}
    stack.m1b  {sg13_lv_rfnmos w 2 l 0.13 nf 30}
    stack.m2a  {sg13_lv_rfnmos w 1.33 l 0.13 nf 30}
    stack.m2r  {sg13_lv_rfnmos w 1.33 l 0.13 nf 8}
    stack.m2b  {sg13_lv_rfnmos w 1.33 l 0.13 nf 30}
    stack.c2   {cap_cmim w 20 l 20 columns 2 rows 2}
    stack.c3   {cap_cmim w 21.07 l 21.07 columns 3 rows 3}
    stack.rb1  {rppd w 0.5 l 9.5 bar 0}
    stack.rb2  {rppd w 0.5 l 5.6 bar 0}
    stack.rd1  {rppd w 2 l 2.8 bar 0}
    stack.r3r  {rppd w 4 l 1.06 bar 0}
    buffer.m3a {sg13_lv_rfnmos w 1.8 l 0.13 nf 20}
    buffer.m3r {sg13_lv_rfnmos w 1.8 l 0.13 nf 2}
    buffer.m3b {sg13_lv_rfnmos w 1.8 l 0.13 nf 20}
    buffer.m4a {sg13_lv_nmos w 1 l 0.2 nf 20 guard 1 conn_gates 1}
    buffer.m4r {sg13_lv_nmos w 1 l 0.2 nf 2 guard 1 conn_gates 1}
    buffer.m4b {sg13_lv_nmos w 1 l 0.2 nf 20 guard 1 conn_gates 1}
    buffer.m4sa {sg13_lv_nmos w 1 l 0.2 nf 20 guard 1 conn_gates 1}
    buffer.m4sr {sg13_lv_nmos w 1 l 0.2 nf 2 guard 1 conn_gates 1}
    buffer.m4sb {sg13_lv_nmos w 1 l 0.2 nf 20 guard 1 conn_gates 1}
    buffer.cout {cap_cmim w 18.25 l 18.25 columns 4 rows 1}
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
    # a point label comes back as one grid step
    set x [expr {$x2 - $x1 < 0.01 ? $x1 : ($x1 + $x2) / 2}]
    set y [expr {$y2 - $y1 < 0.01 ? $y1 : ($y1 + $y2) / 2}]
    return [list $x $y]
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
# Each strap is given as {west east y height}; top and bottom are the heights of
# the two Metal2 gate bars.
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
    if {$height < 0.24} {
        error "$name: fingers of $w um leave no room for two straps"
    }
    set inset [expr {min(0.175, $height - 0.105)}]

    # The outer edges stay 0.03 um inside the columns, so that a gate bridge on the
    # bar beyond them keeps the 0.24 um that a wide Metal3 line needs.
    set height [expr {$height - 0.03}]
    set west [expr {$x0 - 0.145}]
    set east [expr {$x0 + $nf * $pitch + 0.145}]
    set drain [expr {$high - 0.03 - $height / 2}]
    set source [expr {$low + 0.03 + $height / 2}]
    rect m3 $west [expr {$drain - $height / 2}] $east [expr {$drain + $height / 2}]
    rect m3 $west [expr {$source - $height / 2}] $east [expr {$source + $height / 2}]
    for {set column 0} {$column <= $nf} {incr column} {
        set x [expr {$x0 + $column * $pitch}]
        vias 2 3 $x [expr {$column % 2 == 0 ? $high - $inset : $low + $inset}]
    }
    set gate [at $inst/G]
    return [dict create drain [list $west $east $drain $height] \
                source [list $west $east $source $height] gate $gate \
                x0 $x0 pitch $pitch nf $nf top [lindex $gate 1] bottom [expr {2 * $yc - [lindex $gate 1]}]]
}

proc column {device index} {
    return [expr {[dict get $device x0] + $index * [dict get $device pitch]}]
}

proc gate {device index} {
    return [expr {[dict get $device x0] + ($index + 0.5) * [dict get $device pitch]}]
}

# SPLIT ARRAYS
# A device drawn in two halves with its copy between them, west to east from x with
# the lower edge at y. Neighbours share the guard ring where they meet: each is moved
# back by the ring's active width plus both margins outside it.
proc split_array {names x y} {
    foreach name $names {
        # generated where it will stand: a device generated inside another one's box is lost
        set inst [place $name $x [expr {$y + 10}]]
        lassign [bounds $inst] x1 y1 x2
        shift $inst [expr {$x - $x1}] [expr {$y - $y1}]
        set x [expr {$x + $x2 - $x1 - 0.92}]
    }
}

# the gate bars of two halves joined on Metal3 over the copy's bar, at side top or bottom
proc join_gates {west east side} {
    set y [dict get $west $side]
    set x1 [gate $west [expr {[dict get $west nf] - 1}]]
    set x2 [gate $east 0]
    foreach x [list $x1 [gate $west [expr {[dict get $west nf] - 3}]] $x2 [gate $east 2]] {
        vias 2 3 $x $y
    }
    rect m3 [expr {$x1 - 1.2}] [expr {$y - 0.145}] [expr {$x2 + 1.2}] [expr {$y + 0.145}]
}

# a strap of the west half carried over the copy to the same strap of the east half on
# Metal4 or Metal5, with via stacks over the last 2 um of each
proc join_straps {west east layer} {
    lassign $west - x1 y height
    set x2 [lindex $east 0]
    rect $layer [expr {$x1 - 2}] [expr {$y - $height / 2}] [expr {$x2 + 2}] [expr {$y + $height / 2}]
    foreach x [list [expr {$x1 - 0.4}] [expr {$x1 - 1.6}] [expr {$x2 + 0.4}] [expr {$x2 + 1.6}]] {
        vias 3 [string index $layer 1] $x $y
    }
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

# TILES
# Outside M1 to M4, every transistor is drawn as one-finger tiles in rows: drain on the
# left column, source on the right one, gate on the pads. Each terminal rises straight
# to its net's track in a channel: on Metal3 from the row above, on Metal5 from the row
# below, and the tracks run on Metal4.
proc tile {inst kind w l x y dir} {
    set params [list w $w l $l nf 1 topc [expr {$dir > 0}] botc [expr {$dir < 0}]]
    if {[narrow $w]} {
        lappend params viasrc 0 viadrn 0
    }
    if {[own_gate $w $l]} {
        lappend params topc 0 botc 0
    }
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    magic::gencell sg13g2::$kind $inst {*}$params
    lassign [bounds $inst] x1 y1 x2 y2
    shift $inst [expr {$x - ($x1 + $x2) / 2}] [expr {$y - ($y1 + $y2) / 2}]
}

proc narrow {w} {
    return [expr {$w < 0.5}]
}

proc own_gate {w l} {
    return [expr {$w < 1 && $l < 0.5}]
}

# cuts from metal a up to metal b at x y, with a strip on each metal between
proc cuts {a b x y} {
    for {set level $a} {$level < $b} {incr level} {
        cut $level $x $y
        if {$level > $a} {
            rect m$level [expr {$x - 0.1}] [expr {$y - 0.4}] [expr {$x + 0.1}] [expr {$y + 0.4}]
        }
    }
}

# one cut of 0.2 um, centred on the grid so that Magic writes it
proc cut {level x y} {
    set x [snap $x]
    set y [snap $y]
    box values [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    paint via$level
}

# a terminal on Metal2 at x y that rises on Metal3 or Metal5 to the track of net
proc drop {net layer x y} {
    set x [snap $x]
    set y [snap $y]
    cuts 2 [string index $layer 1] $x $y
    rise $net $layer $x $y
}

proc rise {net layer x y} {
    global risers
    lappend risers [list $layer $net [snap $x] [snap $y]]
}

# Wire a tile placed by tile: dir 1 rises to a channel above, -1 to one below. Only the
# gate contact on the channel side is drawn, and the columns grow on the far side to the
# least Metal2 area. On a short finger under 1 um the kit's generator puts the gate
# contact closer to the drain and source metal than the Metal1 and Metal2 spaces, so
# that contact is drawn here further out.
# A short gate is taken to the left of the drain, so that its riser clears both columns.
proc wire_tile {inst w l nets dir layer} {
    lassign $nets drain gate source
    lassign [at $inst/D] xd yc
    set xd [snap $xd]
    set yc [snap $yc]
    set xs [snap [lindex [at $inst/S] 0]]
    set xg [snap [expr {($xd + $xs) / 2}]]
    if {[own_gate $w $l]} {
        set yg [snap [expr {$yc + $dir * ($w / 2.0 + 0.45)}]]
        rect poly [expr {$xg - $l / 2.0}] [expr {$yc + $dir * ($w / 2.0 + 0.1)}] [expr {$xg + $l / 2.0}] $yg
        rect poly [expr {$xg - 0.15}] [expr {$yg - 0.15}] [expr {$xg + 0.15}] [expr {$yg + 0.15}]
        box values [expr {$xg - 0.08}] [expr {$yg - 0.08}] [expr {$xg + 0.08}] [expr {$yg + 0.08}]
        paint pc
        rect m1 [expr {$xg - 0.215}] [expr {$yg - 0.105}] [expr {$xg + 0.215}] [expr {$yg + 0.105}]
        cut 1 $xg $yg
        rect m2 [expr {$xg - 0.1}] [expr {$yg - 0.145}] [expr {$xg + 0.1}] [expr {$yg + 0.145}]
    } else {
        set yg [snap [lindex [at $inst/G] 1]]
    }

    foreach x [list $xd $xs] net [list $drain $source] {
        if {[narrow $w]} {
            set y [expr {$yc - $dir * 0.25}]
            rect m1 [expr {$x - 0.15}] [expr {$yc - $dir * 0.4}] [expr {$x + 0.15}] $yc
            cuts 1 2 $x $y
            rect m2 [expr {$x - 0.1}] [expr {$y - 0.4}] [expr {$x + 0.1}] [expr {$y + 0.4}]
            drop $net $layer $x $y
            continue
        }
        if {$w <= 1} {
            rect m2 [expr {$x - 0.1}] [expr {$yc - $dir * 0.55}] [expr {$x + 0.1}] $yc
        }
        drop $net $layer $x [expr {$yc + $dir * max(0, $w / 2.0 - 0.3)}]
    }

    if {[jogged $xd $xs]} {
        set xj [expr {$xd - 0.45}]
        set yj [expr {$yg + $dir * 0.35}]
        rect m2 [expr {$xg - 0.1}] [expr {min($yg, $yj) - 0.1}] [expr {$xg + 0.1}] [expr {max($yg, $yj) + 0.1}]
        rect m2 [expr {$xj - 0.15}] [expr {$yj - 0.1}] [expr {$xg + 0.1}] [expr {$yj + 0.1}]
        drop $gate $layer $xj $yj
    } else {
        rect m2 [expr {$xg - 0.1}] $yg [expr {$xg + 0.1}] [expr {$yg + $dir * 0.55}]
        drop $gate $layer $xg $yg
    }
}

proc jogged {xd xs} {
    return [expr {$xs - $xd < 0.8}]
}

# A row of tiles from x at height y, each item {inst kind w l drain gate source},
# or {gap width}. Returns the east end.
proc row {items x y dir layer} {
    set east [place_row $items $x $y $dir]
    wire_row $items $dir $layer
    return $east
}

proc place_row {items x y dir} {
    foreach item $items {
        if {[lindex $item 0] eq "gap"} {
            set x [expr {$x + [lindex $item 1]}]
            continue
        }
        lassign $item inst kind w l
        tile $inst $kind $w $l $x $y $dir
        lassign [bounds $inst] x1 - x2
        set xd [lindex [at $inst/D] 0]
        set xs [lindex [at $inst/S] 0]
        set west [expr {min($x1, ([jogged $xd $xs] ? $xd - 0.45 : $xd) - 0.1)}]
        set east [expr {max($x2, $xs + 0.1)}]
        shift $inst [expr {$x - $west}] 0
        set x [expr {$x + $east - $west + 0.35}]
    }
    return [expr {$x - 0.35}]
}

proc wire_row {items dir layer} {
    foreach item $items {
        if {[lindex $item 0] ne "gap"} {
            lassign $item inst kind w l drain gate source
            wire_tile $inst $w $l [list $drain $gate $source] $dir $layer
        }
    }
}

# CHANNEL
# Tracks bottom to top from base; vdd and vss are 1 um wide. Returns the top.
proc channel {base nets} {
    global tracks risers
    set tracks [dict create]
    set risers {}
    set y $base
    foreach net $nets {
        set width [expr {[lindex [split $net .] 0] in {vdd vss} ? 1.0 : 0.3}]
        set y [expr {$y + $width / 2}]
        dict set tracks $net [list $y $width]
        set y [expr {$y + $width / 2 + 0.3}]
    }
    return [expr {$y - 0.3}]
}

proc track {net} {
    global tracks
    return [lindex [dict get $tracks $net] 0]
}

# Draw every riser to its track, after checking that no two of other nets come within
# the space rule on one layer, then the tracks, each reaching from its first riser to
# its last one, or on to the west or east edge for the nets in ports. A Metal4 riser
# joins its track with no cut.
proc route {west east ports} {
    global tracks risers drawn
    set drawn [dict create]
    set reach [dict create]
    set spans {}
    foreach riser $risers {
        lassign $riser layer net x y
        if {![dict exists $tracks $net]} {
            error "no track for $net"
        }
        set ty [track $net]
        set span [list $layer $net $x [expr {min($y, $ty) - 0.15}] [expr {max($y, $ty) + 0.15}]]
        foreach other $spans {
            lassign $other layer2 net2 x2 low2 high2
            if {$layer eq $layer2 && [lindex [split $net .] 0] ne [lindex [split $net2 .] 0] && abs($x - $x2) < 0.41
                    && [lindex $span 3] < $high2 + 0.21 && $low2 < [lindex $span 4] + 0.21} {
                error "$layer risers of $net and $net2 meet at x $x"
            }
        }
        lappend spans $span
        dict lappend reach $net $x
    }
    foreach span $spans {
        lassign $span layer net x low high
        rect $layer [expr {$x - 0.1}] $low [expr {$x + 0.1}] $high
        if {$layer ne "m4"} {
            cut [expr {$layer eq "m3" ? 3 : 4}] $x [track $net]
        }
    }
    dict for {net found} $tracks {
        lassign $found y width
        set xs {}
        if {[dict exists $reach $net]} {
            set xs [dict get $reach $net]
        }
        foreach {side edge} [list west $west east $east] {
            if {[lsearch -exact [dict get $ports $side] $net] >= 0} {
                lappend xs $edge
            }
        }
        if {$xs eq ""} {
            error "the track of $net reaches nothing"
        }
        set low [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set high [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        rect m4 $low [expr {$y - $width / 2}] $high [expr {$y + $width / 2}]
        dict set drawn $net [list [expr {$low + 0.2}] $y]
        foreach {side edge} [list west $west east $east] {
            if {[lsearch -exact [dict get $ports $side] $net] >= 0} {
                pin [lindex [split $net .] 0] m4 [expr {$side eq "west" ? $low + 0.2 : $high - 0.2}] $y
            }
        }
    }
}

# a name on an inner net, so that probes find it after extraction
proc name {net layer x y} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    label $net c $layer
}

# the same on the track of net in the channel just routed
proc name_track {net} {
    global drawn
    name $net m4 {*}[dict get $drawn $net]
}

# Substrate or well ties under the track of net, joined to it every 8 um or so where no
# Metal3 riser of another net passes.
proc ties {kind net x1 x2} {
    global risers
    set y [track $net]
    box values [snap $x1] [snap [expr {$y - 0.15}]] [snap $x2] [snap [expr {$y + 0.15}]]
    if {$kind eq "p"} {
        sg13g2::subconn_draw
    } else {
        paint nsc
        pushbox
        box grow c 0.07
        paint nsd
        popbox
        box grow e 0.05
        box grow w 0.05
        paint m1
    }
    set last -999
    for {set x [expr {$x1 + 0.5}]} {$x < $x2 - 0.5} {set x [expr {$x + 0.05}]} {
        if {$x - $last < 8} {
            continue
        }
        set clear 1
        foreach riser $risers {
            lassign $riser layer other xr yr
            set ty [track $other]
            if {$layer eq "m3" && abs($x - $xr) < 0.55
                    && min($yr, $ty) < $y + 0.5 && max($yr, $ty) > $y - 0.5} {
                set clear 0
                break
            }
        }
        if {$clear} {
            vias 1 4 $x $y
            set last $x
        }
    }
}

# LNA_STACK
# M1 and M2 each in two halves of 30 fingers with their copies between them, M2R above
# M1R. R3R stands in the channel between the rows and joins the two copies directly,
# and the channel takes the copies' other nets to the west edge. The gate feeds are to
# the west, RD1 and C2 to the east and C3 above.
proc draw_stack {} {
    load lna_stack -silent

    # M1 ROW
    split_array {stack.m1a stack.m1r stack.m1b} 0 -0.46
    set m1a [straps stack.m1a]
    set m1r [straps stack.m1r]
    set m1b [straps stack.m1b]
    lassign [bounds m1a] m1_west - - m1_top
    set east [lindex [bounds m1b] 2]
    join_gates $m1a $m1b bottom
    join_straps [dict get $m1a drain] [dict get $m1b drain] m4
    join_straps [dict get $m1a source] [dict get $m1b source] m5

    # CHANNEL AND R3R
    set base [expr {$m1_top + 0.3}]
    channel $base {vb1 d1r vb2 sense}
    set xc [column $m1r 4]
    place stack.r3r 0 0
    lassign [bounds r3r] x1 y1 x2
    shift r3r [expr {$xc - ($x1 + $x2) / 2}] [expr {$base - $y1}]
    set r3r_top [lindex [bounds r3r] 3]

    # M2 ROW
    split_array {stack.m2a stack.m2r stack.m2b} 0 [expr {$r3r_top + 0.3}]
    set m2a [straps stack.m2a]
    set m2r [straps stack.m2r]
    set m2b [straps stack.m2b]
    lassign [bounds m2a] - m2_bottom - top
    join_gates $m2a $m2b top
    join_straps [dict get $m2a drain] [dict get $m2b drain] m5
    join_straps [dict get $m2a source] [dict get $m2b source] m5

    # M1R
    # d1r up to the lower head of R3R, vb1 up from the top bar, vss down on Metal4 past
    # the gate bridge to a stack under the ring
    set x [column $m1r 4]
    rise d1r m3 $x [level [dict get $m1r drain]]
    lassign [at r3r/R2] - y
    rect m3 [expr {$x - 0.1}] [track d1r] [expr {$x + 0.1}] $y
    vias 2 3 $x $y
    set x [gate $m1r 1]
    vias 2 3 $x [dict get $m1r top]
    rise vb1 m3 $x [expr {[dict get $m1r top] + 0.05}]
    set x [column $m1r 3]
    set y [expr {[lindex [bounds m1r] 1] - 0.1}]
    vias 3 4 $x [level [dict get $m1r source]]
    wire m4 0.3 $x [level [dict get $m1r source]] $x $y
    vias 1 4 $x $y
    rect m1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.6}]

    # M2R
    # xr down to the upper head of R3R, vb2 down from the bottom bar, and sense down on
    # Metal4 across its own source strap to the top track
    set x [column $m2r 5]
    lassign [at r3r/R1] - y
    rect m3 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [level [dict get $m2r source]]
    vias 2 3 $x $y
    set x [gate $m2r 1]
    vias 2 3 $x [dict get $m2r bottom]
    rise vb2 m3 $x [expr {[dict get $m2r bottom] - 0.05}]
    set x [column $m2r 6]
    vias 3 4 $x [level [dict get $m2r drain]]
    rise sense m4 $x [level [dict get $m2r drain]]

    # GATE FEEDS
    # RB1 level with the bottom bar of M1 and RB2 with the top bar of M2; each inner head
    # meets its bar on Metal2 and each outer head rises to its track
    set west $m1_west
    foreach {name half side layer} [list rb1 $m1a bottom m5 rb2 $m2a top m3] {
        set y [dict get $half $side]
        place_resistor stack.$name 0 $y
        lassign [bounds $name] x1 - x2
        shift $name [expr {$m1_west - 0.3 - $x2}] 0
        set west [expr {min($west, $m1_west - 0.3 - ($x2 - $x1))}]
        set heads [resistor_heads $name]
        lassign [head $name [lindex $heads 1 2]] x
        wire m2 0.29 $x $y [gate $half 0] $y
        drop [expr {$name eq "rb1" ? "vb1" : "vb2"}] $layer {*}[head $name [lindex $heads 0 2]]
    }
    set west [expr {$west - 1.5}]
    route [expr {$west + 1}] $xc {west {vb1 d1r vb2 sense} east {}}
    set g1 [list [expr {$m1_west - 0.1}] [dict get $m1a bottom]]
    set g2 [dict get $m2b top]
    set g2_x [gate $m2b [expr {[dict get $m2b nf] - 1}]]

    # VSS
    # Metal1 over the west and east rings joins the rows; a stack above the top ring of
    # M2 feeds the Metal5 sheet under C3
    foreach x [list [expr {$m1_west + 0.39}] [expr {$east - 0.39}]] {
        rect m1 [expr {$x - 0.15}] [expr {$m1_top - 0.5}] [expr {$x + 0.15}] [expr {$m2_bottom + 0.5}]
    }
    set vss_x [expr {$m1_west + 0.39}]
    set vss_low [expr {$top + 0.2}]
    rect m1 [expr {$vss_x - 0.15}] [expr {$top - 0.5}] [expr {$vss_x + 0.15}] [expr {$vss_low + 0.2}]
    vias 1 5 $vss_x $vss_low

    # x: M2 sources and RD1 on a Metal4 bus up to C3
    set bus [expr {$east + 1.8}]
    set inst [place stack.rd1 0 0]
    lassign [bounds $inst] x1
    shift $inst [expr {$bus + 1.2 - $x1}] [expr {[level [dict get $m1b drain]] - [lindex [at rd1/R2] 1]}]
    lassign [bounds $inst] - - rd1_east rd1_top
    set top [expr {max($top, $rd1_top)}]
    extend [dict get $m2b source] $bus
    vias 3 4 $bus [level [dict get $m2b source]]
    lassign [at rd1/R1] x y
    vias 2 4 $x $y
    wire m4 1 $x $y $bus $y

    # d1: M1 drains through the lower head of RD1 to the top plate of C2
    set d1 [expr {$rd1_east + 1.2}]
    set y [level [dict get $m1b drain]]
    extend [dict get $m1b drain] $d1
    vias 2 3 {*}[at rd1/R2]
    vias 3 4 $d1 $y
    wire m4 1 $d1 $y $d1 [expr {$y + 1.5}]
    vias 4 6 $d1 [expr {$y + 1.5}]
    set c2 [place stack.c2 [expr {$d1 + 2.5}] 0]
    wire m6 2 $d1 [expr {$y + 1.5}] [expr {$d1 + 4.5}] [expr {$y + 1.5}]
    set top [expr {max($top, [lindex $c2 3])}]

    # g2 on Metal5 to the bottom plate of C2
    wire m2 0.29 $g2_x $g2 [expr {$east + 0.6}] $g2
    vias 2 5 [expr {$east + 0.6}] $g2
    wire m5 1 [expr {$east + 0.6}] $g2 [expr {$d1 + 3.5}] $g2
    name g2 m5 [expr {$east + 1.5}] $g2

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
    rect m5 $west [expr {$base - 2.5}] [expr {$bus - 3}] [expr {$base + 1}]
    wire m5 1 $vss_x $vss_low $vss_x [expr {$base - 2}]
    for {set x [expr {$west + 2}]} {$x < $bus - 3.5} {set x [expr {$x + 4}]} {
        vias 1 5 $x [expr {$base - 2}]
    }

    # PORTS
    # vdd reaches no device of this cell, so its pin stands alone
    lassign [dict get $m1a source] x1 - y
    pin s1 m3 [expr {$x1 + 0.5}] $y
    pin d1 m3 [expr {$d1 - 0.5}] [level [dict get $m1b drain]]
    lassign [dict get $m2b drain] - x2 y
    pin d2 m3 [expr {$x2 - 0.5}] $y
    pin x m4 $bus [expr {$base - 3}]
    pin g1 m2 {*}$g1
    pin vdd m4 [expr {$west + 1.5}] [expr {$base - 4}] 0.2
    pin vss m1 [expr {$m1_west + 0.39}] [expr {($m1_top + $m2_bottom) / 2}]
    finish lna_stack
}

# a resistor from the device list, turned to lie along x, its west end at x and its
# centre line at y
proc place_resistor {name x y} {
    global devices
    set inst [lindex [split $name .] 1]
    box values 0 0 0 0
    magic::gencell sg13g2::rppd $inst {*}[lrange [dict get $devices $name] 1 end]
    select cell $inst
    clockwise 90
    select clear
    lassign [bounds $inst] x1 y1 x2 y2
    shift $inst [expr {$x - $x1}] [expr {$y - ($y1 + $y2) / 2}]
}

# the two heads of a resistor that lies along x, west first, each as {x y label}
proc resistor_heads {name} {
    set heads {}
    foreach label {R1 R2} {
        lappend heads [concat [at $name/$label] $label]
    }
    return [lsort -real -index 0 $heads]
}

# a resistor head, with a Metal2 strip for the least area of a via on it
proc head {inst which} {
    lassign [at $inst/$which] x y
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.4}] [expr {$x + 0.1}] [expr {$y + 0.4}]
    return [list $x $y]
}

# LNA_BUFFER
# M4 under M3, each in two halves with its copy between them and M3R over M4R, so that
# s3r is one short Metal3 strap. M3R's gate drops into the gap between the rows and
# rises on Metal5 to the vdd bridge; sense leaves upwards on Metal4.
proc draw_buffer {} {
    load lna_buffer -silent

    # M4 ROWS
    # M4 and M4R are each two devices in series with both gates on VB4: the lower row (M4S,
    # on VSS) under the upper one (on src and s3r), the two rows sharing the guard ring
    # where they meet. Metal4 stripes join each upper source strap to the lower drain strap
    # under it; those of the halves (m4m) stay 2.5 um clear of the copy, over which Metal5
    # joins the halves' upper drains (src) and their lower drains (m4m).
    split_array {buffer.m4sa buffer.m4sr buffer.m4sb} 0 -0.46
    set m4sa [straps buffer.m4sa]
    set m4sr [straps buffer.m4sr]
    set m4sb [straps buffer.m4sb]
    lassign [bounds m4sa] s_west s_bottom - s_top
    set s_east [lindex [bounds m4sb] 2]
    split_array {buffer.m4a buffer.m4r buffer.m4b} 0 [expr {$s_top - 0.92}]
    set m4a [straps buffer.m4a]
    set m4r [straps buffer.m4r]
    set m4b [straps buffer.m4b]
    lassign [bounds m4a] m4_west m4_bottom - m4_top
    set m4_east [lindex [bounds m4b] 2]
    join_straps [dict get $m4a drain] [dict get $m4b drain] m5
    join_straps [dict get $m4sa drain] [dict get $m4sb drain] m5
    set y [dict get $m4a bottom]
    rect m2 [gate $m4a 0] [expr {$y - 0.145}] [gate $m4b 19] [expr {$y + 0.145}]
    set ys [dict get $m4sa top]
    rect m2 [gate $m4sa 0] [expr {$ys - 0.145}] [gate $m4sb 19] [expr {$ys + 0.145}]
    foreach x [list [gate $m4a 0] [gate $m4b 19]] {
        rect m2 [expr {$x - 0.1}] [expr {$ys - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    }
    foreach {upper lower} [list $m4a $m4sa $m4b $m4sb] {
        lassign [dict get $upper source] x1 x2 yu
        set yl [level [dict get $lower drain]]
        if {$upper eq $m4a} {
            set x2 [expr {$x2 - 2.5}]
        } else {
            set x1 [expr {$x1 + 2.5}]
        }
        for {set x [expr {$x1 + 0.4}]} {$x < $x2 - 0.2} {set x [expr {$x + 2.0}]} {
            vias 3 4 $x $yu
            vias 3 4 $x $yl
            wire m4 0.3 $x $yu $x $yl
        }
    }
    set x [column $m4r 1]
    vias 3 4 $x [level [dict get $m4r source]]
    vias 3 4 $x [level [dict get $m4sr drain]]
    wire m4 0.3 $x [level [dict get $m4r source]] $x [level [dict get $m4sr drain]]

    # M3 ROW
    # placed so that the middle column of M3R stands over that of M4R
    set xc [column $m4r 1]
    split_array {buffer.m3a buffer.m3r buffer.m3b} 0 [expr {$m4_top + 1.2}]
    lassign [at m3r/D0] x0
    set dx [expr {$xc - 2 * [lindex [at m3r/S1] 0] + $x0}]
    foreach inst {m3a m3r m3b} {
        shift $inst $dx 0
    }
    set m3a [straps buffer.m3a]
    set m3r [straps buffer.m3r]
    set m3b [straps buffer.m3b]
    lassign [bounds m3a] m3_west m3_bottom
    lassign [bounds m3b] - - m3_east m3_top
    join_gates $m3a $m3b top
    join_straps [dict get $m3a drain] [dict get $m3b drain] m5
    join_straps [dict get $m3a source] [dict get $m3b source] m4

    # COPIES
    # s3r, then M3R's gate from its bottom bar by a Metal2 jog to a stack in the gap
    rect m3 [expr {$xc - 0.1}] [level [dict get $m4r drain]] [expr {$xc + 0.1}] [level [dict get $m3r source]]
    set x [gate $m3r 0]
    set y [expr {$m4_top + 0.6}]
    set xv [expr {$xc - 1.3}]
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [dict get $m3r bottom]
    rect m2 [expr {$xv - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    vias 2 5 $xv $y
    wire m5 0.4 $xv $y $xv [level [dict get $m3r drain]]
    set x [column $m3r 2]
    set y [level [dict get $m3r drain]]
    vias 3 4 $x $y
    set sense [list $x [expr {$m3_top + 0.6}]]
    wire m4 0.3 $x $y {*}$sense

    # VSS
    # the source straps of the lower M4 row as one, to both rings past its ends; Metal1 over
    # the rings of M3 joins the rows
    lassign [dict get $m4sa source] x1 - y height
    lassign [dict get $m4sb source] - x2
    rect m3 [expr {$s_west - 0.6}] [expr {$y - $height / 2}] [expr {$s_east + 0.6}] [expr {$y + $height / 2}]
    foreach x [list [expr {$s_west - 0.4}] [expr {$s_east + 0.4}]] {
        vias 1 3 $x $y
    }
    rect m1 [expr {$s_west - 0.6}] [expr {$y - 0.3}] [expr {$s_west + 0.54}] [expr {$y + 0.3}]
    rect m1 [expr {$s_east - 0.54}] [expr {$y - 0.3}] [expr {$s_east + 0.6}] [expr {$y + 0.3}]
    foreach x [list [expr {$m3_west + 0.39}] [expr {$m3_east - 0.39}]] {
        rect m1 [expr {$x - 0.15}] [expr {$m4_top - 0.5}] [expr {$x + 0.15}] [expr {$m3_bottom + 0.5}]
    }

    # src: M4 drains and M3 sources to the top plate of Cout
    set bus [expr {$m4_east + 1.5}]
    set cout [place buffer.cout [expr {$bus + 4}] 0]
    set y [expr {$m3_top + 1.5}]
    set drain [dict get $m4b drain]
    set x [expr {[lindex $drain 1] + 0.3}]
    extend $drain $x
    vias 3 4 $x [level $drain]
    wire m4 0.4 $x [level $drain] $bus [level $drain]
    extend [dict get $m3b source] $bus
    vias 3 4 $bus [level [dict get $m3b source]]
    wire m4 1 $bus [level $drain] $bus $y
    vias 4 6 $bus $y
    wire m6 2 $bus $y [expr {[lindex $cout 0] + 2}] $y

    # vb4 from the lower row's bottom bar of its west half down past the ring; that bar
    # joins its top bar through the half's gates
    set vb4 [list [gate $m4sa 0] [expr {$s_bottom - 0.4}]]
    lassign $vb4 x y
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [dict get $m4sa bottom]
    vias 2 4 $x $y
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]

    # PORTS
    lassign [dict get $m3a drain] x1 x2 y
    pin vdd m3 [expr {($x1 + $x2) / 2}] $y
    pin vss m1 [expr {$m3_west + 0.39}] [expr {$m4_top + 0.6}]
    pin vb4 m4 {*}$vb4
    pin in m2 {*}[dict get $m3a gate]
    pin sense m4 {*}$sense
    pin out m5 [expr {[lindex $cout 2] - 0.3}] [expr {([lindex $cout 1] + [lindex $cout 3]) / 2}]

    # the vb4 pin from the cell's corner, for the strap in lna_core
    global buffer_vb4
    select top cell
    lassign [box values] x1 y1
    set buffer_vb4 [list [expr {[lindex $vb4 0] - $x1}] [expr {[lindex $vb4 1] - $y1}]]
    finish lna_buffer
}

# LNA_BIAS
# PMOS row above a channel of tracks, NMOS row below it, the resistors under and beside
# the NMOS row and the capacitors over the PMOS row.
proc bank {} {
    set half {mc md mfb mc md mfb}
    set order [concat $half {mref mdet mt} [lreverse $half]]
    set drains {mc vp md vgn mfb servo mref vref mdet idn mt it}
    set items [list {bank_dummy_0 sg13_lv_pmos 8 1 vdd vdd vdd}]
    set count 0
    foreach unit $order {
        set w [expr {$unit eq "mdet" ? 8.5 : 8}]
        lappend items [list x${unit}_[incr count] sg13_lv_pmos $w 1 [dict get $drains $unit] vp vdd]
    }
    lappend items {bank_dummy_1 sg13_lv_pmos 8 1 vdd vdd vdd}
    return $items
}

# n tiles of one device between two dummies
proc group {name kind w l nets count} {
    set items [list [list ${name}_dummy_0 $kind $w $l vdd vdd vdd]]
    for {set index 1} {$index <= $count} {incr index} {
        lappend items [concat ${name}_$index $kind $w $l $nets]
    }
    lappend items [list ${name}_dummy_1 $kind $w $l vdd vdd vdd]
    return $items
}

proc draw_bias {} {
    load lna_bias -silent

    set base 0
    set top [channel $base {vss ns nsb scs rbs nr nt4 t4 ref sense4 st vgn vp vpm bias_b lna lna_b
        na servo nb4 pa4 pb4 d1r tail it idn idet det_b det bias i1 vl nz vref n1 vb2 vb1 vb4
        vss.top vdd}]

    # PMOS ROW
    # the mirror bank interdigitated between two dummies, the VB1 source, the switches,
    # the VB4 loop's loads as A B B A for each mirror, and the servo pair as A B B A
    # between dummies in a well of its own on tail
    set yp [expr {$top + 5.8}]
    set x [row {
        {xms2 sg13_lv_pmos 0.3 4 st bias_b vdd}
        {xoff1 sg13_lv_pmos 1 0.13 vp bias vdd}
    } 3 $yp -1 m3]
    set x [row [bank] [expr {$x + 0.35}] $yp -1 m3]
    set x [row [group xmi1 sg13_lv_pmos 5 0.5 {i1 vp vdd} 38] [expr {$x + 0.35}] $yp -1 m3]
    set switches {}
    foreach {name w nets count} {xsi1 8 {vb1 lna_b i1} 4 xsl 6 {vl lna_b vdd} 4} {
        for {set index 1} {$index <= $count} {incr index} {
            lappend switches [concat ${name}_$index sg13_lv_pmos $w 0.13 $nets]
        }
    }
    lappend switches {xsdet sg13_lv_pmos 2 0.13 idet det_b idn} {xst sg13_lv_pmos 2 0.13 tail lna_b it} \
        {xpu2 sg13_lv_pmos 1 0.13 vb2 lna vdd}
    set x [row $switches [expr {$x + 0.35}] $yp -1 m3]
    set x [row {
        {load_dummy_0 sg13_lv_pmos 8 1 vdd vdd vdd}
        {xla4_1 sg13_lv_pmos 8 1 pa4 pa4 vl}
        {xka4_1 sg13_lv_pmos 8 1 vb4 pa4 vl}
        {xkb4_1 sg13_lv_pmos 8 1 nb4 pb4 vl}
        {xlb4_1 sg13_lv_pmos 8 1 pb4 pb4 vl}
        {xlb4_2 sg13_lv_pmos 8 1 pb4 pb4 vl}
        {xkb4_2 sg13_lv_pmos 8 1 nb4 pb4 vl}
        {xka4_2 sg13_lv_pmos 8 1 vb4 pa4 vl}
        {xla4_2 sg13_lv_pmos 8 1 pa4 pa4 vl}
        {load_dummy_1 sg13_lv_pmos 8 1 vdd vdd vdd}
    } [expr {$x + 0.35}] $yp -1 m3]
    set vdd_east [expr {$x + 0.6}]
    set servo_west [expr {$x + 3.5}]
    set x [row {
        {servo_dummy_0 sg13_lv_pmos 5 0.5 tail tail tail}
        {xpa_1 sg13_lv_pmos 5 0.5 na d1r tail}
        {xpb_1 sg13_lv_pmos 5 0.5 n1 vref tail}
        {xpb_2 sg13_lv_pmos 5 0.5 n1 vref tail}
        {xpa_2 sg13_lv_pmos 5 0.5 na d1r tail}
        {servo_dummy_1 sg13_lv_pmos 5 0.5 tail tail tail}
    } $servo_west $yp -1 m3]
    set east [expr {$x + 1.5}]

    # wells: one on vdd tied under the vdd track, one on tail tied above the pair
    set vdd_y [track vdd]
    rect nwell 2 [expr {$vdd_y - 1.2}] $vdd_east [expr {$yp + 4.8}]
    set tap_y [expr {$yp + 3.6}]
    rect nwell [expr {$servo_west - 0.6}] [expr {$yp - 3.4}] [expr {$east - 0.4}] [expr {$tap_y + 1}]
    box values [snap [expr {$servo_west}]] [snap [expr {$tap_y - 0.15}]] [snap [expr {$east - 1}]] [snap [expr {$tap_y + 0.15}]]
    paint nsc
    box grow c 0.07
    paint nsd
    rect m1 [expr {$servo_west - 0.05}] [expr {$tap_y - 0.15}] [expr {$east - 0.95}] [expr {$tap_y + 0.15}]
    vias 1 2 [expr {$east - 1.4}] $tap_y
    rect m2 [expr {$east - 1.5}] [expr {$tap_y - 0.4}] [expr {$east - 1.3}] [expr {$tap_y + 0.4}]
    cuts 2 3 [expr {$east - 1.4}] $tap_y
    rise tail m3 [expr {$east - 1.4}] $tap_y

    # NMOS ROW
    # the constant-gm pair as B B A B B twice, with the unit copies of A in the middle,
    # the VB4 loop's output mirror and input pair, the start-up and servo devices, then
    # the switches
    set yn -4.8
    set west 7.5
    set x [row {
        {cgm_dummy_0 sg13_lv_nmos 4 2 vss vss vss}
        {xmb_1 sg13_lv_nmos 4 2 vpm vgn ns}
        {xmb_2 sg13_lv_nmos 4 2 vpm vgn ns}
        {xma_1 sg13_lv_nmos 4 2 vgn vgn vss}
        {xmb_3 sg13_lv_nmos 4 2 vpm vgn ns}
        {xmb_4 sg13_lv_nmos 4 2 vpm vgn ns}
        {xmr sg13_lv_nmos 4 2 ref vgn nr}
        {xms3 sg13_lv_nmos 4 2 st vgn vss}
        {xt4 sg13_lv_nmos 4 2 t4 vgn nt4}
        {xmb_5 sg13_lv_nmos 4 2 vpm vgn ns}
        {xmb_6 sg13_lv_nmos 4 2 vpm vgn ns}
        {xma_2 sg13_lv_nmos 4 2 vgn vgn vss}
        {xmb_7 sg13_lv_nmos 4 2 vpm vgn ns}
        {xmb_8 sg13_lv_nmos 4 2 vpm vgn ns}
        {cgm_dummy_1 sg13_lv_nmos 4 2 vss vss vss}
        {loop_dummy_0 sg13_lv_nmos 4 2 vss vss vss}
        {xnb4_1 sg13_lv_nmos 4 2 nb4 nb4 vss}
        {xno4_1 sg13_lv_nmos 4 2 vb4 nb4 vss}
        {xno4_2 sg13_lv_nmos 4 2 vb4 nb4 vss}
        {xnb4_2 sg13_lv_nmos 4 2 nb4 nb4 vss}
        {loop_dummy_1 sg13_lv_nmos 4 2 vss vss vss}
        {pair_dummy_0 sg13_lv_nmos 4 1 vss vss vss}
        {xa4 sg13_lv_nmos 4 1 pa4 sense4 t4}
        {xb4 sg13_lv_nmos 4 1 pb4 ref t4}
        {pair_dummy_1 sg13_lv_nmos 4 1 vss vss vss}
        {xms1 sg13_lv_nmos 0.5 1 vp st vss}
        {xms4 sg13_lv_nmos 0.3 0.13 st bias_b vss}
        {xoff2 sg13_lv_nmos 1 0.13 vgn bias_b vss}
        {xsb_1 sg13_lv_nmos 4 0.13 vp bias vpm}
        {xsb_2 sg13_lv_nmos 4 0.13 vp bias vpm}
        {xsb_3 sg13_lv_nmos 4 0.13 vp bias vpm}
        {xsb_4 sg13_lv_nmos 4 0.13 vp bias vpm}
        {xna sg13_lv_nmos 2 1 na na vss}
        {xnb sg13_lv_nmos 2 1 n1 na vss}
        {xncs_1 sg13_lv_nmos 2 1 servo n1 scs}
        {xncs_2 sg13_lv_nmos 2 1 servo n1 scs}
        {xncs_3 sg13_lv_nmos 2 1 servo n1 scs}
        {xncs_4 sg13_lv_nmos 2 1 servo n1 scs}
        {xscs sg13_lv_nmos 4 0.13 scs vb1 vss}
        {xsr sg13_lv_nmos 2 0.13 nr lna vss}
        {xst4 sg13_lv_nmos 4 0.13 nt4 lna vss}
        {xn1off sg13_lv_nmos 0.5 0.13 n1 lna_b vss}
        {xsrb sg13_lv_nmos 1 0.13 rbs lna vss}
        {xpd1 sg13_lv_nmos 1 0.13 vb1 lna_b vss}
        {xpdr sg13_lv_nmos 1 0.13 d1r lna_b vss}
        {xpd4 sg13_lv_nmos 1 0.13 vb4 lna_b vss}
    } $west $yn 1 m5]
    set n_east $x

    # RESISTORS
    # Under the NMOS row, each on a row of its own and each with both ends rising west of
    # the NMOS row: xrt in two halves joined at their east heads, then xrref and the rsil
    # part of the core's source resistor, each with its east head brought back on Metal2
    # over its guard ring. The rsil part is straight, because the generator draws no bends,
    # and has no guard ring, because the generator's ring stands closer to its EXTBlock
    # than EXTB.c allows. xrb, xrs4, xrsa and xrz stand beside the NMOS row.
    set y [expr {$yn - 4.2}]
    resistor xrt1 0.5 85 0.3 $y
    resistor xrt2 0.5 85 1.3 [expr {$y - 2.9}]
    resistor xrref 1 65 2.3 [expr {$y - 6.1}]
    resistor xrsb 0.5 108.175 5.3 [expr {$y - 9.3}] rsil
    set r1 [at xrt1/R1]
    set r2 [at xrt2/R1]
    wire m2 0.3 {*}$r1 [lindex $r2 0] [lindex $r1 1] {*}$r2
    name rt m2 {*}$r1
    foreach {name west_net east_net} {xrref vdd ref xrsb nsb vss} {
        return_head $name $west_net $east_net
    }

    set x [expr {$n_east + 1.5}]
    foreach {name w l} {xrb 0.5 22.8 xrs4 1 14.9 xrsa 1 5.45 xrz 0.5 5} {
        resistor $name $w $l $x $yn
        set x [expr {[lindex [bounds $name] 2] + 0.6}]
    }
    foreach {head net} {xrt1/R2 vdd xrt2/R2 vref xrb/R2 vref xrb/R1 rbs xrs4/R2 vdd xrs4/R1 sense4
            xrsa/R2 ns xrsa/R1 nsb xrz/R2 nz xrz/R1 servo} {
        drop $net m5 {*}[head {*}[split $head /]]
    }
    set east [expr {max($east, $x + 0.4)}]

    # CAPACITORS
    # top plate first, as in the schematic; each plate reaches its track on Metal5
    set x 3
    set yc [expr {$yp + 8.5}]
    foreach {name size top bottom} {xcref 11.5 vref vss.top xcc 20 n1 nz xcd2 14.1 vb2 vss.top
            xcd1 18.3 vb1 vss.top xcd4 24 vb4 vss.top} {
        box values [snap $x] [snap $yc] [snap $x] [snap $yc]
        magic::gencell sg13g2::cap_cmim $name w $size l $size
        lassign [bounds $name] x1 y1 x2 y2
        set xt [free_x [expr {$x1 + 2.5}] [expr {($x1 + $x2) / 2 - 1}] 1 $top [expr {$y1 - 2.2}]]
        wire m6 2 $xt [expr {$y1 + 2}] $xt [expr {$y1 - 2.2}]
        vias 5 6 $xt [expr {$y1 - 2.2}]
        rise $top m5 $xt [expr {$y1 - 2.2}]
        set xb [free_x [expr {$x2 - 1}] [expr {($x1 + $x2) / 2 + 1}] -1 $bottom [expr {$y1 - 0.4}]]
        rect m5 [expr {$xb - 0.1}] [expr {$y1 - 0.5}] [expr {$xb + 0.1}] $y1
        rise $bottom m5 $xb [expr {$y1 - 0.4}]
        set x [expr {$x2 + 2}]
    }

    # vss.top joins vss at the east end
    set x [expr {$east - 0.5}]
    rise vss m5 $x [track vss]
    rise vss.top m5 $x [track vss]

    ties n vdd 3 [expr {$vdd_east - 1}]
    ties p vss 3 $n_east

    route 0 $east {west {bias bias_b lna lna_b det det_b idet vss} east {vb1 vb2 servo d1r vb4 sense4 vdd}}
    foreach net {vp vpm vgn ns nsb st ref nr t4 nt4 pa4 pb4 nb4 vl i1 idn it tail na n1 nz scs rbs vref} {
        name_track $net
    }
    finish lna_bias
}

# The first x from start towards end, in steps of dir times 0.05 um, at which a Metal5
# riser from y to the track of net keeps 0.6 um from every Metal5 riser so far that it
# would run beside.
proc free_x {start end dir net y} {
    global risers
    set low [expr {min($y, [track $net]) - 0.4}]
    set high [expr {max($y, [track $net]) + 0.4}]
    for {set x $start} {$dir * ($end - $x) >= 0} {set x [expr {$x + $dir * 0.05}]} {
        set clear 1
        foreach riser $risers {
            lassign $riser layer other xr yr
            set ty [track $other]
            if {$layer eq "m5" && abs($xr - $x) < 0.6 && min($yr, $ty) < $high && max($yr, $ty) > $low} {
                set clear 0
                break
            }
        }
        if {$clear} {
            return [snap $x]
        }
    }
    error "no room for a Metal5 riser of $net from $start to $end"
}

# the west head of a resistor that lies along x rising to west_net, and its east head
# brought back on Metal2 over the top of its guard ring to rise 1 um east of the other
proc return_head {name west_net east_net} {
    set heads [resistor_heads $name]
    lassign [head $name [lindex $heads 1 2]] x y
    set riser [expr {[lindex $heads 0 0] + 1}]
    set return_y [expr {[lindex [bounds $name] 3] - 0.46}]
    rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $return_y
    wire m2 0.3 $x $return_y $riser $return_y
    drop $east_net m5 $riser $return_y
    drop $west_net m5 {*}[head $name [lindex $heads 0 2]]
}

# a resistor turned to lie along x, its west end at x and its centre line at y
proc resistor {name w l x y {kind rppd}} {
    box values 0 0 0 0
    set extra {}
    if {$kind eq "rsil"} {
        lappend extra guard 0
    }
    magic::gencell sg13g2::$kind $name w $w l $l bar 0 {*}$extra
    select cell $name
    clockwise 90
    select clear
    lassign [bounds $name] x1 y1 x2 y2
    shift $name [expr {$x - $x1}] [expr {$y - ($y1 + $y2) / 2}]
}

# LNA_CORE
# The three cells placed as lna_core for the picture and for the lengths of the straps
# between them, which no check extracts: lna_bias to the west of lna_stack with its vb1
# pin level with that of lna_stack, lna_buffer under M1 and C2. Supplies are left to the
# level above.
proc instance {cell name x y} {
    box values 0 0 0 0
    getcell $cell
    identify $name
    lassign [bounds $name] x1 y1
    shift $name [expr {$x - $x1}] [expr {$y - $y1}]
}

# a strap along the points x1 y1 x2 y2 ..., Metal4 across and Metal5 along, with a cut
# at each corner; prints its length
proc strap {net args} {
    set length 0
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq ""} break
        wire [expr {$y1 == $y2 ? "m4" : "m5"}] 0.3 $x1 $y1 $x2 $y2
        set length [expr {$length + abs($x2 - $x1) + abs($y2 - $y1)}]
    }
    foreach {x y} [lrange $args 2 end-2] {
        cut 4 $x $y
    }
    puts "strap $net [format %.1f $length] um"
}

proc draw_core {} {
    load lna_core -silent
    instance lna_stack xstack 0 0
    lassign [bounds xstack] stack_west stack_south - stack_north
    instance lna_bias xbias 0 0
    lassign [bounds xbias] x1 y1 x2
    lassign [at xbias/vb1] - bias_y
    lassign [at xstack/vb1] - stack_y
    shift xbias [expr {$stack_west - 7 - $x2}] [expr {$stack_y - $bias_y}]
    instance lna_buffer xbuffer 0 0
    lassign [bounds xbuffer] x1 y1 - y2
    lassign [at xbuffer/in] in_x
    lassign [at xstack/d2] d2_x d2_y
    shift xbuffer [expr {$d2_x - 3 - $in_x}] [expr {-2 - $y2}]

    # straps in the gap west of lna_stack, one lane each
    set lane [expr {$stack_west - 1.5}]
    foreach {net pin} {vb1 vb1 d1r d1r vb2 vb2} {
        lassign [at xbias/$net] bx by
        lassign [at xstack/$pin] sx sy
        strap $net $bx $by $lane $by $lane $sy $sx $sy
        set lane [expr {$lane - 1}]
    }
    lassign [at xbias/servo] bx by
    lassign [at xbias/vb2] - vb2_y
    strap servo $bx $by $lane $by $lane $vb2_y [expr {$lane + 1}] $vb2_y

    # the sense pin of lna_stack is vb1 here: on up the vb1 lane to the top track
    set x [expr {$stack_west - 1.5}]
    lassign [at xstack/vb1] - vb1_y
    lassign [at xstack/sense] sx sy
    strap sense $x $vb1_y $x $sy $sx $sy

    # vb4 and sense4 down the gap to the pins under and over lna_buffer
    global buffer_vb4
    lassign [at xbias/vb4] bx by
    lassign [bounds xbuffer] buffer_x buffer_y
    set gx [expr {$buffer_x + [lindex $buffer_vb4 0]}]
    set gy [expr {$buffer_y + [lindex $buffer_vb4 1]}]
    set lane [expr {$lane - 1}]
    strap vb4 $bx $by $lane $by $lane $gy $gx $gy
    lassign [at xbias/sense4] bx by
    lassign [at xbuffer/sense] sx sy
    set lane [expr {$lane - 1}]
    strap sense4 $bx $by $lane $by $lane $sy $sx $sy

    # d2 down from the drain strap of M2 to the gate of M3
    lassign [at xbuffer/in] ix iy
    set x [expr {$d2_x - 3}]
    cuts 3 5 $x $d2_y
    rect m2 [expr {$ix - 0.1}] $iy [expr {$ix + 0.1}] [expr {$iy + 0.9}]
    cuts 2 5 $ix [expr {$iy + 0.7}]
    strap d2 $x $d2_y $x [expr {$iy + 0.7}]
    finish lna_core
}

# A Tcl error would leave Magic at its prompt with status 0.
if {[catch {draw_stack; draw_buffer; draw_bias; draw_core} error]} {
    puts stderr "core.tcl: $error"
    exit 1
}
quit -noprompt
