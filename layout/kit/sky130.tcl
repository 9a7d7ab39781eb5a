namespace eval kit {
    variable name sky130
    variable grid 0.005

    # ROUTING RULES (um)
    variable rules [dict create \
        track_width   0.40 \
        track_pitch   0.60 \
        stub_width    0.40 \
        stub_pitch    0.80 \
        tap_width     0.50 \
        ring_width    0.60 \
        well_margin   1.20 \
        device_gap    0.80 \
        row_gap       0.60 \
        mim_gap       1.20 \
        strap_width   1.60 \
        horizontal    2 \
        vertical      3 \
    ]

    variable metal {1 m1 2 m2 3 m3 4 m4 5 m5}
    variable via {1 via1 2 via2 3 via3 4 via4}
    variable via_size {1 0.26 2 0.28 3 0.32 4 1.18}
    variable pad {1 0.18 2 0.2 3 0.25 4 0.3 5 1.0}
}

proc kit::rule {key} {
    variable rules
    return [dict get $rules $key]
}

proc kit::snap {value} {
    variable grid
    return [expr {round($value / $grid) * $grid}]
}

# BOX AND PAINT
proc kit::area {x1 y1 x2 y2} {
    set values {}
    foreach value [list $x1 $y1 $x2 $y2] {
        lappend values [format %.3fum [snap $value]]
    }
    magic::box values {*}$values
}

proc kit::rect {layer x1 y1 x2 y2} {
    variable metal
    if {[dict exists $metal $layer]} {
        set layer [dict get $metal $layer]
    }
    area $x1 $y1 $x2 $y2
    paint $layer
}

proc kit::layer_box {layer {window {-1000 -1000 1000 1000}}} {
    area {*}$window
    select clear
    select area $layer
    set found [select bbox]
    select clear
    if {$found eq "" || $found eq {0 0 1 1}} {
        return {}
    }
    set scale [cif scale out]
    return [lmap value $found {expr {$value * $scale}}]
}

proc kit::cell_box {} {
    select top cell
    set scale [cif scale out]
    set found [lmap value [magic::box values] {expr {$value * $scale}}]
    select clear
    return $found
}

# Generators draw at the origin of the edit cell, so every device gets its own
# cell and is placed as an instance.
proc kit::open_cell {cell} {
    load $cell -silent
    select top cell
    erase *
    select clear
    magic::box values 0 0 0 0
}

proc kit::place {cell x y} {
    area $x $y $x $y
    getcell $cell child 0 0
    select clear
}

# VIAS
# Via stack between two metal levels, centred on x y, with pads that meet
# the minimum area of every level.
proc kit::via_stack {x y from to} {
    variable via
    variable via_size
    if {$from > $to} {
        lassign [list $to $from] from to
    }
    for {set level $from} {$level <= $to} {incr level} {
        set grow [via_pad $level $to]
        rect $level [expr {$x - $grow}] [expr {$y - $grow}] [expr {$x + $grow}] [expr {$y + $grow}]
    }
    for {set level $from} {$level < $to} {incr level} {
        set half [expr {[dict get $via_size $level] / 2.0}]
        area [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        paint [dict get $via $level]
    }
}

# Half width of the pad on a level; a via4 needs a wider metal4 pad.
proc kit::via_pad {level {to 5}} {
    variable pad
    if {$level == 4 && $to == 5} {
        return 0.6
    }
    return [dict get $pad $level]
}

# LABELS
proc kit::label {text level x y {port 0}} {
    variable metal
    set layer [dict get $metal $level]
    area [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    magic::label $text FreeSans 0.2um 0 0 0 c $layer
    if {$port} {
        select clear
        select area label
        port make
        select clear
    }
}

# MOS DEVICE
# One device cell, strapped: drain on a metal2 bar across the contacts, source
# on a metal1 bar under the device, gate on a metal1 bar over the top poly
# contacts.  Each pin comes back as its level, bar and the y for a via stack.
proc kit::mos {cell model w l nf {span 0}} {
    open_cell $cell
    set parameters [dict merge [sky130::${model}_defaults] \
        [dict create w $w l $l nf $nf m 1 guard 0 topc 1 botc 0]]

    # Short fingers keep every poly contact on top, so the pitch is stretched
    # to clear the poly contact spacing.
    if {$nf > 1 && $l < 0.26} {
        dict set parameters min_allc 0
        dict set parameters min_effl 0.26
    }
    sky130::${model}_draw $parameters

    if {[string match *pfet* $model]} {
        set contact pdc
        set diffusion pdiff
        set type p
    } else {
        set contact ndc
        set diffusion ndiff
        set type n
    }
    lassign [layer_box $contact] cx1 cy1 cx2 cy2
    lassign [layer_box $diffusion] dx1 dy1 dx2 dy2
    lassign [layer_box pc] gx1 gy1 gx2 gy2
    set pitch [expr {($cx2 - $cx1 - 0.17) / $nf}]
    set half_span [expr {$span / 2.0}]
    set center [expr {($dx1 + $dx2) / 2.0}]
    set left [expr {min($cx1 - 0.1, $center - $half_span)}]
    set right [expr {max($cx2 + 0.1, $center + $half_span)}]

    # drain bar
    set ym [expr {($cy1 + $cy2) / 2.0}]
    set drain [list $left [expr {$ym - 0.2}] $right [expr {$ym + 0.2}]]
    rect 2 {*}$drain
    for {set k 0} {$k <= $nf} {incr k 2} {
        set x [expr {$cx1 + 0.085 + $k * $pitch}]
        area [expr {$x - 0.13}] [expr {$ym - 0.13}] [expr {$x + 0.13}] [expr {$ym + 0.13}]
        sky130::via1_draw
    }

    # source bar
    set top [expr {$dy1 - 0.25}]
    set source [list $left [expr {$top - 0.36}] $right $top]
    rect 1 {*}$source
    for {set k 1} {$k <= $nf} {incr k 2} {
        set x [expr {$cx1 + 0.085 + $k * $pitch}]
        rect 1 [expr {$x - 0.115}] [expr {$top - 0.1}] [expr {$x + 0.115}] $ym
    }

    # gate bar
    set yg [expr {($gy1 + $gy2) / 2.0}]
    set gate [list $left [expr {$yg - 0.115}] $right [expr {$yg + 0.115}]]
    rect 1 {*}$gate

    set bounds [cell_box]
    set pad [via_pad 1]
    return [dict create cell $cell type $type bbox $bounds pins [dict create \
        d [list 2 {*}$drain $ym] \
        s [list 1 {*}$source [expr {$top - $pad}]] \
        g [list 1 {*}$gate [expr {$yg - 0.115 + $pad}]]]]
}

# MIM UNIT
# One cap_mim_m3_1 unit.  The top plate is the metal4 over the capacitor, the
# bottom plate comes out on the metal4 strip at the right end.
proc kit::mim {cell w l} {
    open_cell $cell
    set parameters [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [dict create w $w l $l nx 1 ny 1]]
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $parameters
    set plate [layer_box mimcap]
    set strip [layer_box via3]
    set bounds [cell_box]
    return [dict create cell $cell bbox $bounds plate $plate strip $strip level 4]
}

# MIM PIECE
# A unit drawn as a row piece, with both plates brought up to metal3 above
# the bottom plate, so that no stub crosses the capacitor.  The top plate
# rises on metal4 to a pad offset left of the centre; the bottom plate is
# met by its stub wherever the row puts it.
proc kit::mim_piece {cell w l offset} {
    set unit [mim $cell $w $l]
    lassign [dict get $unit bbox] x1 y1 x2 y2
    lassign [dict get $unit plate] px1 py1 px2 py2
    set top_x [expr {($x1 + $x2) / 2.0 - $offset}]

    # Other metal3 must stay 1.2 um from the bottom plate (capm.2b).  The pad
    # is lifted clear of it, and the box is widened for the neighbours, whose
    # stub pads come within 0.15 um of their own boxes.
    set clear 1.25
    set pad [via_pad 3 4]
    set pad_y [expr {$y2 + $clear + $pad}]
    set riser [via_pad 4 4]
    rect 4 [expr {$top_x - $riser}] [expr {$py2 - 0.4}] [expr {$top_x + $riser}] [expr {$pad_y + $riser}]
    via_stack $top_x $pad_y 3 4

    lassign [cell_box] bx1 by1 bx2 by2
    set margin [expr {$clear - [rule device_gap] - 0.15}]
    return [dict create cell $cell \
        bbox [list [expr {$bx1 - $margin}] $by1 [expr {$bx2 + $margin}] $by2] pins [dict create \
        t [list 3 [expr {$top_x - $pad}] [expr {$pad_y - $pad}] [expr {$top_x + $pad}] \
            [expr {$pad_y + $pad}] $pad_y] \
        b [list 3 $x1 $y1 $x2 $y2 [expr {$y2 - 0.3}]]]]
}

# POLY RESISTOR UNIT
# Drawn upright; both ends land on metal1 pads.
proc kit::resistor {cell model w l} {
    open_cell $cell
    set parameters [dict merge [sky130::${model}_defaults] [dict create w $w l $l guard 0 nx 1 m 1]]
    sky130::${model}_draw $parameters
    lassign [cell_box] x1 y1 x2 y2
    set ends {}
    foreach window [list [list $x1 0 $x2 $y2] [list $x1 $y1 $x2 0]] {
        lappend ends [layer_box m1 $window]
    }
    lassign $ends upper lower
    set pins {}
    foreach pin {p m} end [list $upper $lower] {
        lassign $end ex1 ey1 ex2 ey2
        dict set pins $pin [list 1 {*}$end [expr {($ey1 + $ey2) / 2.0}]]
    }
    return [dict create cell $cell bbox [list $x1 $y1 $x2 $y2] pins $pins]
}

# TAPS
# Tap strip with contacts strapped to metal1; type p on the substrate, n in
# a well.
proc kit::tap {type x1 y1 x2 y2} {
    if {$type eq "p"} {
        set diffusion psd
        set contact psc
    } else {
        set diffusion nsd
        set contact nsc
    }
    rect $diffusion $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    set inset 0.12
    rect $contact [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    rect mcon [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    rect 1 $x1 $y1 $x2 $y2
}

# Closed tap ring, outer edge on the given box.
proc kit::tap_ring {type x1 y1 x2 y2 width} {
    tap $type $x1 $y1 $x2 [expr {$y1 + $width}]
    tap $type $x1 [expr {$y2 - $width}] $x2 $y2
    tap $type $x1 $y1 [expr {$x1 + $width}] $y2
    tap $type [expr {$x2 - $width}] $y1 $x2 $y2
}

proc kit::guard_ring {x1 y1 x2 y2} {
    tap_ring p $x1 $y1 $x2 $y2 [rule ring_width]
}

# N-well over the box with an n-tap ring just inside its edge.
proc kit::well_ring {x1 y1 x2 y2} {
    rect nwell $x1 $y1 $x2 $y2
    set inset 0.4
    tap_ring n [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}] \
        [rule ring_width]
}

# OUTPUT
# The start-up cell (UNNAMED) is left out, because Magic refuses to save it.
proc kit::write {top path} {
    load $top
    gds write $path
    set cells [lsearch -all -inline -not -exact [cellname list allcells] "(UNNAMED)"]
    set here [pwd]
    cd [file dirname $path]
    writeall force {*}$cells
    cd $here
}
