# DEVICES
# One line a device: generator and sizes as in cells/, w being one finger's width.
set devices {
    stack.m1   {sg13_lv_rfnmos w 2 l 0.13 nf 60}
    stack.m2   {sg13_lv_rfnmos w 2 l 0.13 nf 40}
    stack.c2   {cap_cmim w 20 l 20 columns 2 rows 2}
    stack.c3   {cap_cmim w 21.07 l 21.07 columns 3 rows 3}
    stack.rb1  {rppd w 0.5 l 9.5 bar 0}
    stack.rb2  {rppd w 0.5 l 5.6 bar 0}
    stack.rd1  {rppd w 2 l 2.8 bar 0}
    stack.rd2  {rppd w 1 l 1.6 bar 0}
    stack.xr1d {rppd w 5.2 l 0.5 bar 0}
    stack.xr1r {rppd w 5.2 l 0.5 bar 0}
    stack.r3r  {rppd w 1 l 2.87 bar 0}
    buffer.m3  {sg13_lv_rfnmos w 2 l 0.13 nf 40}
    buffer.m4  {sg13_lv_nmos w 1 l 0.13 nf 120 guard 1 conn_gates 1}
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

# a row placed to end at east; returns its west end
proc place_row_west {items east y dir} {
    set width [place_row $items 0 $y $dir]
    foreach item $items {
        if {[lindex $item 0] ne "gap"} {
            shift [lindex $item 0] [expr {$east - $width}] 0
        }
    }
    return [expr {$east - $width}]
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
# its last one, or on to the west or east edge for the nets in ports.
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
        cut [expr {$layer eq "m3" ? 3 : 4}] $x [track $net]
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
# Resistors to the west, C2 to the east and C3 above, all placed from the device sizes,
# so that a new size needs no other edit. The M1 diode and the stack replica stand
# between the resistors and M1 and M2, each at the height of the device it copies, and
# rise to a channel below it: channel 1 under M1 and channel 2 between M1 and M2.
proc draw_stack {} {
    load lna_stack -silent

    place stack.m1 0 0
    set m1 [straps stack.m1]
    lassign [bounds m1] m1_west - m1_east m1_top
    place stack.m2 0 [expr {$m1_top + 6}]
    set m2 [straps stack.m2]
    lassign [bounds m2] - m2_bottom m2_east top
    set east [expr {max($m1_east, $m2_east)}]
    lassign [dict get $m1 gate] g1_x g1
    lassign [dict get $m2 gate] g2_x g2

    # REPLICAS
    # one-finger copies beside M1 and M2 with a dummy on each side
    set gate_x [expr {$m1_west - 0.6}]
    set group_east [expr {$gate_x - 0.9}]
    set items1 {
        {m1_dummy_0 sg13_lv_nmos 2 0.13 vss vss vss}
        {xm1d sg13_lv_nmos 2 0.13 vb1 vb1 s1d}
        {m1_dummy_1 sg13_lv_nmos 2 0.13 vss vss vss}
        {xm1r sg13_lv_nmos 2 0.13 d1r vb1 s1r}
        {m1_dummy_2 sg13_lv_nmos 2 0.13 vss vss vss}
    }
    set items2 {
        {m2_dummy_0 sg13_lv_nmos 1.33 0.13 vss vss vss}
        {xm2r sg13_lv_nmos 1.33 0.13 vdd vb2 xr}
        {m2_dummy_1 sg13_lv_nmos 1.33 0.13 vss vss vss}
    }
    set group1_west [place_row_west $items1 $group_east [lindex [at m1/D0] 1] -1]
    set group2_west [place_row_west $items2 $group_east [lindex [at m2/D0] 1] -1]
    set joint_x [expr {$group2_west - 0.8}]
    if {$joint_x < $group1_west + 0.5} {
        error "the xr joint at $joint_x misses the M1 replicas"
    }

    # R1d, R1r and R3r under channel 1
    set tracks1 {vss s1d s1r d1r xr vb1}
    set base1 [expr {-1.2 - [channel 0 $tracks1]}]
    set x [expr {$group1_west + 0.5}]
    foreach name {xr1d xr1r r3r} {
        place_resistor stack.$name $x [expr {$base1 - 4}]
        set x [expr {[lindex [bounds $name] 2] + 0.8}]
    }
    set west [expr {min($group1_west, [lindex [bounds xr1d] 0]) - 1.5}]
    set column_east $west

    # the M2 load, then the gate feeds, each head level with the net that it meets; RB2
    # stands on its g2 head, so that its vb2 head clears channel 2
    set base2 [expr {$m1_top + 1}]
    set tracks2 {vss vb2 vdd xr}
    set top2 [expr {$base2 + [channel 0 $tracks2]}]
    if {$top2 > $m2_bottom - 1} {
        error "channel 2 reaches $top2, M2 starts at $m2_bottom"
    }
    foreach {name head y} [list stack.rd2 R2 [level [dict get $m2 drain]] stack.rb2 R2 $g2 stack.rb1 R1 $g1] {
        set inst [place $name 0 0]
        lassign [bounds $inst] x1 - x2
        shift $inst [expr {$west - $x2}] [expr {$y - [lindex [at $inst/$head] 1]}]
        set west [expr {$west - ($x2 - $x1) - 1}]
        set top [expr {max($top, [lindex [bounds $inst] 3])}]
    }

    # channel 1
    channel $base1 $tracks1
    wire_row $items1 -1 m3
    foreach name {xr1d xr1r r3r} low {s1d s1r d1r} high {vss vss xr} {
        drop $low m5 {*}[head $name R1]
        drop $high m5 {*}[head $name R2]
    }
    drop vb1 m5 {*}[head rb1 R2]
    rise xr m5 $joint_x [track xr]
    set xr_low [track xr]
    set vss_x [expr {$west + 0.5}]
    rise vss m5 $vss_x [track vss]
    set vss_low [track vss]
    ties p vss [expr {$column_east + 0.5}] $group_east
    route [expr {$west + 1}] $group_east {west {d1r} east {}}

    # channel 2, whose xr track joins that of channel 1 on Metal5 past the M1 replicas
    channel $base2 $tracks2
    wire_row $items2 -1 m3
    drop vdd m5 {*}[head rd2 R1]
    drop vb2 m5 {*}[head rb2 R1]
    rise xr m5 $joint_x $xr_low
    rise vss m5 $vss_x [track vss]
    ties p vss [expr {$column_east + 0.5}] $group_east
    route [expr {$west + 1}] $group_east {west {} east {}}
    cut 4 $joint_x $xr_low

    # g1 and g2 on Metal4 over the replicas from the gate bars of M1 and M2
    foreach g [list $g1 $g2] x [list $g1_x $g2_x] head {rb1/R1 rb2/R2} {
        wire m2 0.29 $x $g $gate_x $g
        cut 2 $gate_x $g
        cut 3 $gate_x $g
        rect m3 [expr {$gate_x - 0.375}] [expr {$g - 0.1}] [expr {$gate_x + 0.375}] [expr {$g + 0.1}]
        wire m4 0.3 $gate_x $g {*}[at $head]
        vias 2 4 {*}[head {*}[split $head /]]
    }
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
    rect m5 [expr {$vss_x - 0.3}] [expr {$vss_low - 0.5}] [expr {$vss_x + 0.3}] [expr {$base - 2}]
    cut 4 $vss_x $vss_low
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
    pin vb2 m2 {*}[at rb2/R1] 0.2
    pin vdd m2 {*}[at rd2/R1] 0.2
    pin vss m1 [expr {$west + 2}] [expr {$base - 2}]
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

# a resistor head, with a Metal2 strip for the least area of a via on it
proc head {inst which} {
    lassign [at $inst/$which] x y
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.4}] [expr {$x + 0.1}] [expr {$y + 0.4}]
    return [list $x $y]
}

# LNA_BUFFER
# M4's mirror diode stands east of M4 between dummies and rises to a channel under M4,
# so M4's drains reach the output bus on Metal4 over it.
proc draw_buffer {} {
    load lna_buffer -silent

    place buffer.m4 0 0
    set m4 [straps buffer.m4]
    lassign [bounds m4] - - m4_east m4_top
    place buffer.m3 0 [expr {$m4_top + 4}]
    set m3 [straps buffer.m3]
    lassign [bounds m3] - - m3_east m3_top
    set ym4 [lindex [at m4/D0] 1]

    # REPLICA
    channel 0 {vss vb4}
    set base [expr {-1.2 - [channel 0 {vss vb4}]}]
    channel $base {vss vb4}
    set x [row {
        {m4_dummy_0 sg13_lv_nmos 1 0.13 vss vss vss}
        {xm4d sg13_lv_nmos 1 0.13 vb4 vb4 vss}
        {m4_dummy_1 sg13_lv_nmos 1 0.13 vss vss vss}
    } [expr {$m4_east + 1}] $ym4 -1 m3]
    set bus [expr {max($m3_east, $x) + 1.5}]
    lassign [dict get $m4 gate] gate_x gate_y
    set gate_y [expr {2 * $ym4 - $gate_y}]
    rect m2 [expr {$gate_x - 0.1}] [expr {$gate_y - 0.55}] [expr {$gate_x + 0.1}] $gate_y
    cuts 2 3 $gate_x [expr {$gate_y - 0.4}]
    rise vb4 m3 $gate_x [expr {$gate_y - 0.4}]
    set vss [level [dict get $m4 source]]
    rise vss m3 -1.5 $vss
    ties p vss 0.5 [expr {$x - 0.5}]
    route -1.5 $x {west {} east {}}
    set vb4_track [list [expr {$gate_x - 1}] [track vb4]]
    set cout [place buffer.cout [expr {$bus + 4}] 0]

    # src: M4 drains and M3 sources to the top plate of Cout
    set y [expr {$m3_top + 1.5}]
    lassign [dict get $m4 drain] - m4_strap_east
    extend [dict get $m4 drain] [expr {$m4_strap_east + 0.3}]
    vias 3 4 [expr {$m4_strap_east + 0.3}] [level [dict get $m4 drain]]
    wire m4 0.4 [expr {$m4_strap_east + 0.3}] [level [dict get $m4 drain]] $bus [level [dict get $m4 drain]]
    extend [dict get $m3 source] $bus
    vias 3 4 $bus [level [dict get $m3 source]]
    wire m4 1 $bus [level [dict get $m4 drain]] $bus $y
    vias 4 6 $bus $y
    wire m6 2 $bus $y [expr {[lindex $cout 0] + 2}] $y

    # vss: M4 sources to the ring around M4 and to the channel under it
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

    # the vb4 track from the cell's corner, for the strap in lna_core
    global buffer_vb4
    select top cell
    lassign [box values] x1 y1
    set buffer_vb4 [list [expr {[lindex $vb4_track 0] - $x1}] [expr {[lindex $vb4_track 1] - $y1}]]
    finish lna_buffer
}

# LNA_BIAS
# PMOS row above a channel of tracks, NMOS row below it, the resistors under the NMOS
# row and the capacitors over the PMOS row.
proc bank {} {
    set half {mi1 mfb mi4 mi1 mfb mc md mfb mi1 mi4 mfb mi1}
    set order [concat $half {mref mi4 mdet mt} [lreverse $half]]
    set drains {mi1 i1 mfb servo mi4 i4 mc vp md vgn mref vref mdet idn mt it}
    set items [list {bank_dummy_0 sg13_lv_pmos 8 1 vdd vdd vdd}]
    set count 0
    foreach unit $order {
        set w [expr {$unit eq "mdet" ? 8.5 : 8}]
        lappend items [list x${unit}_[incr count] sg13_lv_pmos $w 1 [dict get $drains $unit] vp vdd]
    }
    lappend items {bank_dummy_1 sg13_lv_pmos 8 1 vdd vdd vdd}
    return $items
}

proc draw_bias {} {
    load lna_bias -silent

    set base 0
    set top [channel $base {vss ns scs rbs st vgn vp bias_b lna lna_b na n1 servo vb1 vb4
        vref vb2 d1r tail it idn idet det_b det bias i1 i4 vss.top vdd}]

    # PMOS ROW
    # the mirror bank interdigitated between two dummies, then the switches, and the
    # servo pair as A B B A between dummies in a well of its own on tail
    set yp [expr {$top + 5.8}]
    set x [row {
        {xms2 sg13_lv_pmos 0.3 4 st bias_b vdd}
        {xoff1 sg13_lv_pmos 1 0.13 vp bias vdd}
    } 3 $yp -1 m3]
    set bank_west [expr {$x + 0.35}]
    set x [row [bank] $bank_west $yp -1 m3]
    set x [row {
        {xsi1_1 sg13_lv_pmos 8 0.13 vb1 lna_b i1}
        {xsi1_2 sg13_lv_pmos 8 0.13 vb1 lna_b i1}
        {xsi4_1 sg13_lv_pmos 8 0.13 vb4 lna_b i4}
        {xsi4_2 sg13_lv_pmos 8 0.13 vb4 lna_b i4}
        {xsdet sg13_lv_pmos 2 0.13 idet det_b idn}
        {xst sg13_lv_pmos 2 0.13 tail lna_b it}
        {xpu2 sg13_lv_pmos 1 0.13 vb2 lna vdd}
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
    # the constant-gm pair as B B A B B between dummies, the start-up and servo devices,
    # then the LNA disables
    set yn -4.8
    set x [row {
        {cgm_dummy_0 sg13_lv_nmos 4 1 vss vss vss}
        {xmb_1 sg13_lv_nmos 4 1 vp vgn ns}
        {xmb_2 sg13_lv_nmos 4 1 vp vgn ns}
        {xma sg13_lv_nmos 4 1 vgn vgn vss}
        {xmb_3 sg13_lv_nmos 4 1 vp vgn ns}
        {xmb_4 sg13_lv_nmos 4 1 vp vgn ns}
        {cgm_dummy_1 sg13_lv_nmos 4 1 vss vss vss}
        {xms3 sg13_lv_nmos 4 1 st vgn vss}
        {xms1 sg13_lv_nmos 0.5 0.13 vp st vss}
        {xms4 sg13_lv_nmos 0.3 0.13 st bias_b vss}
        {xoff2 sg13_lv_nmos 1 0.13 vgn bias_b vss}
        {xna sg13_lv_nmos 2 1 na na vss}
        {xnb sg13_lv_nmos 2 1 n1 na vss}
        {xncs_1 sg13_lv_nmos 2 1 servo n1 scs}
        {xncs_2 sg13_lv_nmos 2 1 servo n1 scs}
        {xncs_3 sg13_lv_nmos 2 1 servo n1 scs}
        {xncs_4 sg13_lv_nmos 2 1 servo n1 scs}
        {xncs_5 sg13_lv_nmos 2 1 servo n1 scs}
        {xncs_6 sg13_lv_nmos 2 1 servo n1 scs}
        {xncs_7 sg13_lv_nmos 2 1 servo n1 scs}
        {xncs_8 sg13_lv_nmos 2 1 servo n1 scs}
        {xscs sg13_lv_nmos 4 0.13 scs lna vss}
        {xn1off sg13_lv_nmos 0.5 0.13 n1 lna_b vss}
        {xsrb sg13_lv_nmos 1 0.13 rbs lna vss}
        {xpd1 sg13_lv_nmos 1 0.13 vb1 lna_b vss}
        {xpd4 sg13_lv_nmos 1 0.13 vb4 lna_b vss}
    } 3.5 $yn 1 m5]
    set n_east $x

    # RESISTORS
    # xrt in two halves on rows of their own under the NMOS row, xrb and xrs beside it
    set rows [expr {$yn - 4.2}]
    foreach {name w l y dx} [list xrt1 0.5 85 $rows 0 xrt2 0.5 85 [expr {$rows - 2.9}] 1] {
        resistor $name $w $l [expr {0.3 + $dx}] $y
    }
    set r1 [at xrt1/R1]
    set r2 [at xrt2/R1]
    wire m2 0.3 {*}$r1 [lindex $r2 0] [lindex $r1 1] {*}$r2
    name rt m2 {*}$r1
    resistor xrb 0.5 22.8 [expr {$x + 1.5}] $yn
    resistor xrs 1 18.6 [expr {[lindex [bounds xrb] 2] + 0.6}] $yn
    foreach {head net} {xrt1/R2 vdd xrt2/R2 vref xrb/R2 vref xrb/R1 rbs xrs/R2 ns xrs/R1 vss} {
        lassign [at $head] x y
        rect m2 [expr {$x - 0.1}] [expr {$y - 0.4}] [expr {$x + 0.1}] [expr {$y + 0.4}]
        drop $net m5 $x $y
    }
    set east [expr {max($east, [lindex [bounds xrs] 2] + 1)}]

    # CAPACITORS
    # top plate first, as in the schematic; each plate reaches its track on Metal5
    set x 3
    set yc [expr {$yp + 8.5}]
    foreach {name size top bottom} {xcref 11.5 vref vss.top xcc 16.3 n1 servo xcd2 18.3 vb2 vss.top
            xcd1 25.8 vb1 vss.top xcd4 25.8 vb4 vss.top} {
        box values [snap $x] [snap $yc] [snap $x] [snap $yc]
        magic::gencell sg13g2::cap_cmim $name w $size l $size
        lassign [bounds $name] x1 y1 x2 y2
        set xt [expr {$x1 + 2.5}]
        wire m6 2 $xt [expr {$y1 + 2}] $xt [expr {$y1 - 2.2}]
        vias 5 6 $xt [expr {$y1 - 2.2}]
        rise $top m5 $xt [expr {$y1 - 2.2}]
        set xb [expr {$x2 - 1}]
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

    route 0 $east {west {bias bias_b lna lna_b det det_b idet vss} east {vb1 vb2 servo d1r vb4 vdd}}
    foreach net {vp vgn ns st i1 i4 idn it tail na n1 scs rbs vref} {
        name_track $net
    }
    finish lna_bias
}

# a resistor turned to lie along x, its west end at x and its centre line at y
proc resistor {name w l x y} {
    box values 0 0 0 0
    magic::gencell sg13g2::rppd $name w $w l $l bar 0
    select cell $name
    clockwise 90
    select clear
    lassign [bounds $name] x1 y1 x2 y2
    shift $name [expr {$x - $x1}] [expr {$y - ($y1 + $y2) / 2}]
}

# LNA_CORE
# The three cells placed as lna_core for the picture and for the lengths of the straps
# between them, which no check extracts: lna_bias to the west of lna_stack, lna_buffer
# under M1 and C2. Supplies are left to the level above.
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
    shift xbias [expr {$stack_west - 7 - $x2}] 0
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
        cut 4 $bx $by
        strap $net $bx $by $lane $by $lane $sy $sx $sy
        set lane [expr {$lane - 1}]
    }
    lassign [at xbias/servo] bx by
    lassign [at xbias/vb2] - vb2_y
    strap servo $bx $by $lane $by $lane $vb2_y [expr {$lane + 1}] $vb2_y

    # vb4 down the gap and along the track under M4
    global buffer_vb4
    lassign [at xbias/vb4] bx by
    lassign [bounds xbuffer] buffer_x buffer_y
    set gx [expr {$buffer_x + [lindex $buffer_vb4 0]}]
    set gy [expr {$buffer_y + [lindex $buffer_vb4 1]}]
    set lane [expr {$lane - 1}]
    strap vb4 $bx $by $lane $by $lane $gy $gx $gy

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
