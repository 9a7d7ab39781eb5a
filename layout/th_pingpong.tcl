set root [file dirname [file dirname [file normalize [info script]]]]
if {[info exists env(BLEST_ROOT)]} {
    set root $env(BLEST_ROOT)
}
set kit_name sky130
if {[info exists env(BLEST_KIT)]} {
    set kit_name $env(BLEST_KIT)
}
lappend auto_path $root

namespace eval floor {
    variable record {}
    variable top th_pingpong
    variable built {}                               ;# device abstracts by cell name
    variable ports {iin iref out clk vdd vss}
    variable probes {vh_a vh_b ga gb trk_a trk_b trk_a_n trk_b_n}
    variable wide {vdd vss}                         ;# double tracks and trunks
    variable sensitive {iin ga gb vh_a vh_b}        ;# spines placed first
    variable b_outer {integ.pair}                   ;# ABBA rows drawn BAAB, to even out ga and gb
}

# PIECES
# A piece is one drawn cell in a row: its abstract, the net on each pin and
# the offset of each pin's vertical stub from the piece centre.

proc floor::cell_name {role fingers} {
    return th_[string map {. _} $role]_$fingers
}

# A mirrored piece has its source stub on the right and its gate stub on the
# left, so that two pieces can face each other.
proc floor::mos {role fingers nets {mirror 0}} {
    variable record
    variable built
    set device [blest::record::device $record $role]
    set cell [cell_name $role $fingers]
    set pitch [kit::rule stub_pitch]
    if {![dict exists $built $cell]} {
        dict set built $cell [kit::mos $cell [dict get $device model] [dict get $device w] \
            [dict get $device l] $fingers [expr {2 * $pitch + 0.8}]]
    }
    set side [expr {$mirror ? -1 : 1}]
    return [dict create abstract [dict get $built $cell] nets $nets \
        stubs [dict create s [expr {-$side * $pitch}] d 0 g [expr {$side * $pitch}]]]
}

proc floor::resistor {role nets} {
    variable record
    variable built
    set device [blest::record::device $record $role]
    set cell [cell_name $role 1]
    if {![dict exists $built $cell]} {
        dict set built $cell [kit::resistor $cell [dict get $device model] \
            [dict get $device w] [dict get $device l]]
    }
    set half [expr {[kit::rule stub_pitch] / 2.0}]
    return [dict create abstract [dict get $built $cell] nets $nets \
        stubs [dict create p $half m [expr {-$half}]]]
}

proc floor::capacitor {role nets} {
    variable record
    variable built
    set device [blest::record::device $record $role]
    set cell [cell_name $role 1]
    set pitch [kit::rule stub_pitch]
    if {![dict exists $built $cell]} {
        dict set built $cell [kit::mim_piece $cell [dict get $device w] [dict get $device l] $pitch]
    }
    return [dict create abstract [dict get $built $cell] nets $nets metal4 1 \
        stubs [dict create t [expr {-$pitch}] b $pitch]]
}

# Dummy with every pin on the net that holds it off.
proc floor::dummy {role} {
    variable record
    foreach row [blest::floorplan::integrator_rows $record] {
        if {[dict get $row role] eq $role} {
            set net [blest::floorplan::dummy_net [dict get $row model]]
            return [mos $role [dict get $row nf] [pins $net $net $net]]
        }
    }
    error "no dummy for $role"
}

proc floor::pins {drain gate source} {
    return [dict create d $drain g $gate s $source]
}

proc floor::fingers {role} {
    variable record
    return [dict get [blest::record::device $record $role] nf]
}

# Fingers of a device split in two halves for interleaving; the netlist
# writer reads the same split for the junction areas.
proc floor::halves {role} {
    return [blest::floorplan::pieces $role [fingers $role]]
}

# ABBA group: first halves of A then B, second halves mirrored (BAAB when B
# is outer).  devices maps each channel to its list of pin dictionaries, one
# per device.  Channel A sits outside in most rows and B in the hold array
# and the integrator pair, which evens out the wire on ga, gb, vh_a and vh_b.
proc floor::interleave {role devices {dummies 0} {outer A}} {
    set halves [halves $role]
    set order [expr {$outer eq "A" ? {A B} : {B A}}]
    set pieces {}
    if {$dummies} {
        lappend pieces [dummy $role]
    }
    foreach channel $order {
        foreach nets [dict get $devices $channel] {
            lappend pieces [mos $role [lindex $halves 0] $nets]
        }
    }
    if {[llength $halves] > 1} {
        foreach channel [lreverse $order] {
            foreach nets [lreverse [dict get $devices $channel]] {
                lappend pieces [mos $role [lindex $halves 1] $nets]
            }
        }
    }
    if {$dummies} {
        lappend pieces [dummy $role]
    }
    return $pieces
}

# GMF
proc floor::gmf_n {} {
    set mirror [dict create \
        A [list [pins gmf.dd gmf.dd vss]] \
        B [list [pins iin gmf.dd vss]]]
    return [interleave gmf.mirror $mirror]
}

proc floor::gmf_p {} {
    set tail [dict create \
        A [list [pins gmf.s1 vbp vdd]] \
        B [list [pins gmf.s2 vbp vdd]]]
    set pair [dict create \
        A [list [pins gmf.dd fb gmf.s1]] \
        B [list [pins iin vrg gmf.s2]]]
    return [concat [interleave gmf.tail $tail] [interleave gmf.pair $pair]]
}

proc floor::gmf_resistor {} {
    return [list [resistor gmf.rdeg [dict create p gmf.s1 m gmf.s2]]]
}

# INTEGRATORS
# Both instances share every row; nets inside integrator A carry the prefix ia.
proc floor::integrator_nets {role} {
    set result {}
    foreach channel {A B} prefix {ia ib} input {ga gb} output {vh_a vh_b} {
        switch -- $role {
            integ.tail {
                set devices [list [pins $prefix.s vbp vdd]]
            }
            integ.pair {
                set devices [list [pins $prefix.d $input $prefix.s] [pins $prefix.o1 vri $prefix.s]]
            }
            integ.mirror {
                set devices [list [pins $prefix.d $prefix.d vss] [pins $prefix.o1 $prefix.d vss]]
            }
            integ.drive {
                set devices [list [pins $prefix.o2 $prefix.o1 vss]]
            }
            integ.load {
                set devices [list [pins $prefix.o2 vbp vdd]]
            }
            integ.follower {
                set devices [list [pins vdd $prefix.o2 $output]]
            }
            integ.sink {
                set devices [list [pins $output $prefix.sb vss]]
            }
            integ.sinkref {
                set devices [list [pins $prefix.sb $prefix.sb vss]]
            }
            integ.sinkleg {
                set devices [list [pins $prefix.sb vbp vdd]]
            }
            integ.boost {
                set devices [list [pins $output $prefix.o1 vss]]
            }
            default {
                error "no drawing for integrator role $role"
            }
        }
        dict set result $channel $devices
    }
    return $result
}

proc floor::integrator {role} {
    variable b_outer
    return [interleave $role [integrator_nets $role] 1 [expr {$role in $b_outer ? "B" : "A"}]]
}

# Miller capacitors, top plate on z behind the nulling resistor from o1 and
# bottom plate on the follower output.
proc floor::compensation {} {
    return [list \
        [resistor integ.null [dict create p ia.o1 m ia.z]] \
        [capacitor integ.comp [dict create t ia.z b vh_a]] \
        [capacitor integ.comp [dict create t ib.z b vh_b]] \
        [resistor integ.null [dict create p ib.o1 m ib.z]]]
}

# BIAS AND PEDESTAL
proc floor::bias_n {} {
    return [list \
        [mos bias.ref [fingers bias.ref] [pins iref iref vss]] \
        [mos bias.pleg [fingers bias.pleg] [pins vbp iref vss]] \
        [mos bias.ridiode [fingers bias.ridiode] [pins vri vri vss]] \
        [mos bias.rgdiode [fingers bias.rgdiode] [pins vrg vrg vss]] \
        [mos pedestal.sink [fingers pedestal.sink] [pins iin iref vss]]]
}

proc floor::bias_p {} {
    return [list \
        [mos bias.pdiode [fingers bias.pdiode] [pins vbp vbp vdd]] \
        [mos bias.rileg [fingers bias.rileg] [pins vri vbp vdd]] \
        [mos bias.rgleg [fingers bias.rgleg] [pins vrg vbp vdd]]]
}

# SWITCHES
# The switches that the track phase of A drives stand left of the middle and
# those of B right of it, mirrored, with the two steering switches facing each
# other on iin.  Each channel's g and vh then meet the other channel's clock
# lines as the other's meet its own.
proc floor::switches {type} {
    set list {
        outsel vh_b out trk_a trk_a_n 0
        fbsel  vh_a fb  trk_a trk_a_n 0
        steer  iin  ga  trk_a trk_a_n 0
        steer  iin  gb  trk_b trk_b_n 1
        fbsel  vh_b fb  trk_b trk_b_n 1
        outsel vh_a out trk_b trk_b_n 1
    }
    set pieces {}
    foreach {block a b on off mirror} $list {
        set role $block.$type
        if {$type eq "n"} {
            lappend pieces [mos $role [fingers $role] [pins $a $on $b] $mirror]
        } else {
            lappend pieces [mos $role [fingers $role] [pins $a $off $b] $mirror]
        }
    }
    return $pieces
}

# CLOCK PHASES
# Nets inside the generator carry the prefix ck; the phases are top nets.
# An empty stretch of row keeps the generator's devices away from the bias
# devices beside it, whose iref gate feeds the pedestal sink: a few tenths of
# a femtofarad from a clock net onto iref move the held value by an LSB.
proc floor::space {width} {
    return [dict create space $width]
}

proc floor::clock {type} {
    set rail [expr {$type eq "n" ? "vss" : "vdd"}]
    set pieces {}
    # the inverters of the two channels alternate, so that each channel's
    # gate lines stand as far from the bias devices as the other's
    set role clock.inv_$type
    foreach {in out} {clk ck.clk_n ck.a1 trk_a_n ck.b1 trk_b_n trk_a_n trk_a trk_b_n trk_b} {
        lappend pieces [mos $role [fingers $role] [pins $out $in $rail]]
    }
    set role clock.nor_$type
    foreach {name left right out} {a ck.clk_n trk_b ck.a1 b clk trk_a ck.b1} {
        if {$type eq "n"} {
            lappend pieces [mos $role [fingers $role] [pins $out $left vss]]
            lappend pieces [mos $role [fingers $role] [pins $out $right vss]]
        } else {
            lappend pieces [mos $role [fingers $role] [pins ck.${name}m $left vdd]]
            lappend pieces [mos $role [fingers $role] [pins $out $right ck.${name}m]]
        }
    }
    return $pieces
}

# HOLD CAPACITOR ARRAY
# Every inner column belongs to one channel.  Its top plates join on a strap
# over the column and its bottom plates along the end strips, lifted to the
# strap level at the top unit.  Both straps cross the top dummy row on the
# strap level and come down to the vertical routing level above the array.
proc floor::hold_array {} {
    variable record
    set array [blest::floorplan::hold_array $record]
    set rows [dict get $array rows]
    set cols [dict get $array cols]
    set spares [dict get $array spares]
    set unit [kit::mim th_hold_unit [dict get $array w] [dict get $array l]]
    lassign [dict get $unit bbox] ux1 uy1 ux2 uy2
    lassign [dict get $unit plate] px1 py1 px2 py2
    lassign [dict get $unit strip] sx1 sy1 sx2 sy2
    set plate_level [dict get $unit level]
    set strap_level [expr {$plate_level + 1}]
    set route_level [kit::rule vertical]
    set gap [kit::rule mim_gap]
    set pitch_x [expr {$ux2 - $ux1 + $gap}]
    set pitch_y [expr {$uy2 - $uy1 + $gap}]
    set plate_x [expr {($px1 + $px2) / 2.0}]
    set strip_x [expr {($sx1 + $sx2) / 2.0}]
    set all_rows [expr {$rows + 2}]
    set all_cols [expr {$cols + 2}]

    set dummy {}
    for {set row 0} {$row < $all_rows} {incr row} {
        for {set col 0} {$col < $all_cols} {incr col} {
            set inner [expr {$row > 0 && $row <= $rows && $col > 0 && $col <= $cols}]
            if {!$inner || [list [expr {$row - 1}] [expr {$col - 1}]] in $spares} {
                dict set dummy $row,$col 1
            }
        }
    }

    # units, with dummy plates tied together and to their dummy neighbours
    kit::open_cell th_hold_array
    set origin_x [expr {-$ux1}]
    set origin_y [expr {-$uy1}]
    for {set row 0} {$row < $all_rows} {incr row} {
        for {set col 0} {$col < $all_cols} {incr col} {
            set x [expr {$origin_x + $col * $pitch_x}]
            set y [expr {$origin_y + $row * $pitch_y}]
            kit::place th_hold_unit $x $y
            if {![dict exists $dummy $row,$col]} {
                continue
            }
            kit::rect $plate_level [expr {$x + $px2 - 0.5}] [expr {$y - 0.5}] \
                [expr {$x + $strip_x}] [expr {$y + 0.5}]
            if {[dict exists $dummy $row,[expr {$col + 1}]]} {
                kit::rect $plate_level [expr {$x + $strip_x}] [expr {$y - 0.5}] \
                    [expr {$x + $pitch_x + $px1 + 0.5}] [expr {$y + 0.5}]
            }
            if {[dict exists $dummy [expr {$row + 1}],$col]} {
                kit::rect $plate_level [expr {$x + $strip_x - 0.2}] [expr {$y + $sy1}] \
                    [expr {$x + $strip_x + 0.2}] [expr {$y + $pitch_y + $sy2}]
            }
        }
    }

    set exit_y [expr {$origin_y + ($all_rows - 1) * $pitch_y + $uy2 + 1.5}]
    set strap [expr {[kit::rule strap_width] / 2.0}]
    set pins {}
    foreach channel [dict get $array pattern] col [lsearch -all [dict get $array pattern] *] {
        set x [expr {$origin_x + ($col + 1) * $pitch_x}]
        set active {}
        for {set row 0} {$row < $rows} {incr row} {
            if {[list $row $col] ni $spares} {
                lappend active [expr {$origin_y + ($row + 1) * $pitch_y}]
            }
        }
        set low [lindex $active 0]
        set high [lindex $active end]
        set suffix [string tolower $channel]

        # top plates
        set xp [expr {$x + $plate_x}]
        kit::rect $strap_level [expr {$xp - $strap}] [expr {$low - 1.0}] [expr {$xp + $strap}] $exit_y
        foreach y $active {
            kit::via_stack $xp $y $plate_level $strap_level
        }
        kit::via_stack $xp $exit_y $route_level $strap_level
        lappend pins [list g$suffix $route_level $xp $exit_y]

        # bottom plates
        set xs [expr {$x + $strip_x}]
        kit::rect $plate_level [expr {$xs - 0.2}] [expr {$low + $sy1}] [expr {$xs + 0.2}] [expr {$high + $sy2}]
        kit::via_stack $xs $high $plate_level $strap_level
        kit::rect $strap_level [expr {$xs - $strap}] [expr {$high - 1.0}] [expr {$xs + $strap}] $exit_y
        kit::via_stack $xs $exit_y $route_level $strap_level
        lappend pins [list vh_$suffix $route_level $xs $exit_y]
    }

    # dummies to vss from the top left unit
    set x [expr {$origin_x + $plate_x}]
    set y [expr {$origin_y + ($all_rows - 1) * $pitch_y}]
    kit::rect $plate_level [expr {$x - 0.5}] $y [expr {$x + 0.5}] $exit_y
    kit::via_stack $x $exit_y $route_level $plate_level
    lappend pins [list vss $route_level $x $exit_y]

    lassign [kit::cell_box] x1 y1 x2 y2
    return [dict create type c placed [list [list th_hold_array 0 0]] width $x2 height $y2 blocks {} \
        pins [lmap pin $pins {
            lassign $pin net layer x y
            dict create net $net layer $layer x $x y $y bar {}
        }]]
}

# ROWS
# A row holds pieces of one device type from x = 0 rightwards, over a tap
# strip along its bottom, and routes into the channel just above it.

proc floor::rows {} {
    variable record

    # The hold array sits under the integrators.  The switches and sinks share
    # rows with them, so that ga, gb, vh_a and vh_b stay in the lower four
    # channels, and the Gmf rows follow with the summing node.  The two
    # integrator rows meet at the well edge, which keeps o1 and o2 short.
    set rows [list \
        [dict create type n pieces [concat [integrator integ.sink] [integrator integ.sinkref] [switches n]]] \
        [dict create type n pieces [concat [integrator integ.follower] [integrator integ.drive] \
            [integrator integ.mirror] [integrator integ.boost] [compensation]]] \
        [dict create type p pieces [concat [switches p] [integrator integ.load] [integrator integ.pair] \
            [integrator integ.tail] [integrator integ.sinkleg]]] \
        [dict create type p pieces [concat [gmf_p] [bias_p] [list [space 4.0]] [clock p]]] \
        [dict create type n pieces [concat [gmf_n] [gmf_resistor] [bias_n] [list [space 4.0]] [clock n]]]]

    # every integrator role that the netlist gives dummies must have a row here
    set drawn {integ.tail integ.pair integ.mirror integ.drive integ.load integ.follower
        integ.sink integ.sinkref integ.sinkleg integ.boost}
    foreach row [blest::floorplan::integrator_rows $record] {
        if {[dict get $row role] ni $drawn} {
            error "integrator role [dict get $row role] has no row in the floorplan"
        }
    }
    return $rows
}

# Cells, pin positions and size of a row, relative to its origin.
proc floor::lay_row {row} {
    set gap [kit::rule device_gap]
    set base [expr {[kit::rule tap_width] + 0.6}]
    set x $gap
    set height 0
    set placed {}
    set pins {}
    set blocks {}
    foreach piece [dict get $row pieces] {
        if {[dict exists $piece space]} {
            set x [expr {$x + [dict get $piece space]}]
            continue
        }
        set abstract [dict get $piece abstract]
        lassign [dict get $abstract bbox] x1 y1 x2 y2
        set width [expr {max($x2 - $x1, 2 * [kit::rule stub_pitch] + 0.8)}]
        set center [expr {$x + $width / 2.0}]
        set origin_x [expr {$center - ($x1 + $x2) / 2.0}]
        set origin_y [expr {$base - $y1}]
        lappend placed [list [dict get $abstract cell] $origin_x $origin_y]
        dict for {pin net} [dict get $piece nets] {
            lassign [dict get $abstract pins $pin] layer bx1 by1 bx2 by2 y
            lappend pins [dict create net $net layer $layer \
                x [expr {$center + [dict get $piece stubs $pin]}] y [expr {$origin_y + $y}] \
                bar [list [expr {$origin_x + $bx1}] [expr {$origin_y + $by1}] \
                          [expr {$origin_x + $bx2}] [expr {$origin_y + $by2}]]]
        }
        if {[dict exists $piece metal4]} {
            lappend blocks [list $x [expr {$x + $width}]]
        }
        set height [expr {max($height, $base + $y2 - $y1)}]
        set x [expr {$x + $width + $gap}]
    }
    return [dict create type [dict get $row type] placed $placed pins $pins width $x height $height \
        blocks $blocks]
}

# CHANNELS, RAILS AND SPINES
# Horizontal tracks run in the channel above each row.  vdd and vss also run
# on double trunks left of the rows, where the row taps meet them.  Every
# other net found in more than one channel rises on a metal4 spine near its
# own pins, over the rows, to its track in each of those channels.

proc floor::slots {net} {
    variable wide
    return [expr {$net in $wide ? 2 : 1}]
}

proc floor::trunks {} {
    variable wide
    set pitch [kit::rule stub_pitch]
    set trunks {}
    set count 0
    foreach net $wide {
        set slots [slots $net]
        dict set trunks $net [expr {-1.5 - ($count + ($slots - 1) / 2.0) * $pitch}]
        incr count $slots
    }
    return [dict create x $trunks left [expr {-1.5 - $count * $pitch}]]
}

proc floor::spine_level {} {
    return [expr {[kit::rule vertical] + 1}]
}

# Free x for a metal4 spine from the channel over row low to the one over
# row high.  Its vias must stay clear of the stubs from the rows named in
# checked, unless they land on a stub of the same net, the rows it crosses must have no capacitor piece there
# (their top plates rise on metal4), and every spine placed so far whose
# channels overlap its own keeps the pitch, three pitches between a clock
# spine and an analog one.
proc floor::spine_free {x net rows checked low high placed} {
    set clear [expr {[kit::rule stub_width] / 2.0 + [kit::via_pad 3 [spine_level]] + 0.35}]
    set pitch 0.9
    foreach index $checked {
        foreach pin [dict get [lindex $rows $index] pins] {
            set distance [expr {abs([dict get $pin x] - $x)}]
            if {$distance < $clear && ([dict get $pin net] ne $net || $distance > 0.01)} {
                return 0
            }
        }
    }
    for {set index [expr {$low + 1}]} {$index <= $high} {incr index} {
        foreach block [dict get [lindex $rows $index] blocks] {
            lassign $block x1 x2
            if {$x > $x1 - 0.6 && $x < $x2 + 0.6} {
                return 0
            }
        }
    }
    foreach other $placed {
        lassign $other other_net other_x other_low other_high
        set need [expr {[apart $net $other_net] ? 3 * $pitch : $pitch}]
        if {$other_low <= $high && $low <= $other_high && abs($other_x - $x) < $need} {
            return 0
        }
    }
    return 1
}

# A net in more than one channel joins each pair of neighbouring channels
# with a spine.  The spine stands on one of the net's own stubs in one of
# the two channels, nearest the middle of the net's pins there, so only its
# other end needs a clear place; failing that, any x clear in both channels.
# Returns {net x low high} per spine.
proc floor::spines {rows trunks} {
    variable sensitive
    set right [expr {[tcl::mathfunc::max {*}[lmap row $rows {dict get $row width}]] - 0.5}]

    set found {}
    foreach row $rows index [lsearch -all $rows *] {
        foreach pin [dict get $row pins] {
            set net [dict get $pin net]
            if {![dict exists $trunks $net]} {
                dict lappend found $net [list $index [dict get $pin x]]
            }
        }
    }
    set order {}
    foreach net [concat $sensitive [lsort [dict keys $found]]] {
        if {[dict exists $found $net] && $net ni $order} {
            lappend order $net
        }
    }

    set placed {}
    foreach net $order {
        set places [dict get $found $net]
        set indices [lsort -integer -unique [lmap place $places {lindex $place 0}]]
        foreach low [lrange $indices 0 end-1] high [lrange $indices 1 end] {
            set xs [lsort -real [lmap place $places {
                if {[lindex $place 0] ni [list $low $high]} continue
                lindex $place 1
            }]]
            set middle [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}]

            # own stubs first, nearest the middle
            set candidates {}
            foreach place $places {
                lassign $place index x
                if {$index == $low} {
                    lappend candidates [list $x $high [expr {abs($x - $middle)}]]
                } elseif {$index == $high} {
                    lappend candidates [list $x $low [expr {abs($x - $middle)}]]
                }
            }
            set chosen {}
            foreach candidate [lsort -real -index 2 $candidates] {
                lassign $candidate x other
                if {[spine_free $x $net $rows [list $other] $low $high $placed]} {
                    set chosen $x
                    break
                }
            }
            for {set step 0} {$chosen eq "" && $step <= 2 * $right / 0.05} {incr step} {
                set x [kit::snap [expr {$middle + ($step + 1) / 2 * 0.05 * ($step % 2 ? 1 : -1)}]]
                if {$x >= 0.5 && $x <= $right && [spine_free $x $net $rows [list $low $high] $low $high $placed]} {
                    set chosen $x
                }
            }
            if {$chosen eq ""} {
                error "no room for a spine of $net from row $low to row $high"
            }
            lappend placed [list $net $chosen $low $high]
        }
    }
    return $placed
}

# Extra x per row index and net: where spines meet the tracks.
proc floor::spine_ends {spines} {
    set ends {}
    foreach spine $spines {
        lassign $spine net x low high
        dict lappend ends $low $net $x
        dict lappend ends $high $net $x
    }
    return $ends
}

# Integrator that a net belongs to, or "" for a shared net.
proc floor::side {net} {
    if {[regexp {^ia\.|^ga$|^vh_a$} $net]} {
        return a
    }
    if {[regexp {^ib\.|^gb$|^vh_b$} $net]} {
        return b
    }
    return ""
}

# A clock net (clk, the track phases and the generator's own nets) runs
# beside another clock net or a supply only, never beside an analog net.
proc floor::clock_pattern {} {
    return {^(clk|trk_[ab](_n)?|ck\..*)$}
}

proc floor::apart {first second} {
    set clock [clock_pattern]
    set quiet [list vdd vss ""]
    foreach {one other} [list $first $second $second $first] {
        if {[regexp $clock $one] && ![regexp $clock $other] && $other ni $quiet} {
            return 1
        }
    }
    return 0
}

# Left-edge track assignment: a net takes the lowest free track (two for a
# wide net) whose last span ends short of its own; the clock nets go first.  A net of one integrator
# never takes over a track from the other's, so that it does not end up
# beside the other's nets further along the channel.
proc floor::tracks {pins trunks {extra {}}} {
    set spans {}
    foreach {net x} [concat [concat {*}[lmap pin $pins {list [dict get $pin net] [dict get $pin x]}]] $extra] {
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] low high
            dict set spans $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    dict for {net span} $spans {
        if {[dict exists $trunks $net]} {
            lassign $span low high
            dict set spans $net [list [expr {min($low, [dict get $trunks $net])}] $high]
        }
    }

    # clock nets first, so that they take the lowest tracks and their stubs
    # stay short beside the analog stubs of the same pieces
    set order [lsort -real -index 1 [lmap {net span} $spans {list $net [lindex $span 0]}]]
    set order [concat [lsearch -all -inline -regexp -index 0 $order [clock_pattern]] \
        [lsearch -all -inline -not -regexp -index 0 $order [clock_pattern]]]
    set ends {}
    set owners {}
    set result {}
    set margin 0.8
    foreach item $order {
        set net [lindex $item 0]
        set slots [slots $net]
        lassign [dict get $spans $net] low high
        for {set track 0} {1} {incr track} {
            set free 1
            set last [expr {$track + $slots - 1}]
            foreach end [lrange $ends $track $last] owner [lrange $owners $track $last] {
                set sides [list [side $owner] [side $net]]
                if {$end + $margin >= $low || ("" ni $sides && [lindex $sides 0] ne [lindex $sides 1])} {
                    set free 0
                }
            }
            foreach index [list [expr {$track - 1}] [expr {$last + 1}]] {
                if {$index >= 0 && $index < [llength $ends] && [lindex $ends $index] + $margin >= $low
                        && [apart [lindex $owners $index] $net]} {
                    set free 0
                }
            }
            if {$free} {
                break
            }
        }
        while {[llength $ends] < $track + $slots} {
            lappend ends -Inf
            lappend owners ""
        }
        for {set index $track} {$index < $track + $slots} {incr index} {
            lset ends $index $high
            lset owners $index $net
        }
        dict set result $net [list $track $low $high]
    }
    return [dict create tracks $result count [llength $ends]]
}

# Moves the bottom row left under the trunks, as far as its stubs stay clear
# of the trunks that start in its channel.
proc floor::slide {row trunks left} {
    set pitch [kit::rule stub_pitch]
    set nets [lsort -unique [lmap pin [dict get $row pins] {dict get $pin net}]]
    for {set shift [expr {$left - [lindex [dict get $row placed] 0 1]}]} {$shift < 0} \
            {set shift [expr {$shift + 0.1}]} {
        set clear 1
        foreach pin [dict get $row pins] {
            foreach net $nets {
                if {![dict exists $trunks $net] || $net eq [dict get $pin net]} {
                    continue
                }
                set reach [expr {$pitch * (1 + ([slots $net] - 1) / 2.0)}]
                if {abs([dict get $pin x] + $shift - [dict get $trunks $net]) < $reach} {
                    set clear 0
                }
            }
        }
        if {$clear} {
            break
        }
    }
    set shift [expr {min($shift, 0)}]
    dict set row placed [lmap item [dict get $row placed] {
        lassign $item cell x y
        list $cell [expr {$x + $shift}] $y
    }]
    dict set row pins [lmap pin [dict get $row pins] {
        dict set pin x [expr {[dict get $pin x] + $shift}]
    }]
    dict set row width [expr {[dict get $row width] + $shift}]
    return $row
}

# Row origins and channels from the bottom up.
proc floor::stack {rows trunks spines} {
    set ends [spine_ends $spines]
    set pitch [kit::rule track_pitch]
    set gap [kit::rule row_gap]
    set y 0
    set stacked {}
    set previous ""
    foreach row $rows index [lsearch -all $rows *] {
        if {$previous eq "p" && [dict get $row type] ne "p"} {
            set y [expr {$y + [kit::rule well_margin] + 1.5}]
        }
        set previous [dict get $row type]
        set extra [expr {[dict exists $ends $index] ? [dict get $ends $index] : {}}]
        set channel [tracks [dict get $row pins] $trunks $extra]
        set channel_y [expr {$y + [dict get $row height] + $gap + 0.4}]
        set top [expr {$channel_y + [dict get $channel count] * $pitch}]
        lappend stacked [dict merge $row [dict create y $y channel_y $channel_y top $top \
            tracks [dict get $channel tracks]]]
        set y [expr {$top + $gap}]
    }
    return $stacked
}

# DRAWING
# Returns the y of every via on a trunk, by net, and the label places of
# the nets that have no trunk.
proc floor::draw_row {row trunks} {
    set horizontal [kit::rule horizontal]
    set vertical [kit::rule vertical]
    set pitch [kit::rule track_pitch]
    set row_y [dict get $row y]
    set channel_y [dict get $row channel_y]
    set tracks [dict get $row tracks]
    foreach item [dict get $row placed] {
        lassign $item cell x y
        kit::place $cell $x [expr {$row_y + $y}]
    }

    # stubs
    set half [expr {[kit::rule stub_width] / 2.0}]
    foreach pin [dict get $row pins] {
        set net [dict get $pin net]
        set x [dict get $pin x]
        set y [expr {$row_y + [dict get $pin y]}]
        set track_y [expr {$channel_y + [lindex [dict get $tracks $net] 0] * $pitch}]
        set layer [dict get $pin layer]
        set bar [dict get $pin bar]
        if {$bar ne ""} {
            lassign $bar bx1 by1 bx2 by2
            if {$x < $bx1 || $x > $bx2} {
                set jog [kit::via_pad $layer]
                kit::rect $layer [expr {min($x, $bx1 + 0.1)}] [expr {$y - $jog}] \
                    [expr {max($x, $bx2 - 0.1)}] [expr {$y + $jog}]
            }
        }
        if {$layer < $vertical} {
            kit::via_stack $x $y $layer $vertical
        }
        kit::rect $vertical [expr {$x - $half}] $y [expr {$x + $half}] $track_y
        kit::via_stack $x $track_y $horizontal $vertical
    }

    # tracks
    set half [expr {[kit::rule track_width] / 2.0}]
    set vias {}
    set labels {}
    dict for {net track} $tracks {
        lassign $track index low high
        set y [expr {$channel_y + $index * $pitch}]
        set extra [expr {([slots $net] - 1) * $pitch}]
        kit::rect $horizontal [expr {$low - 0.2}] [expr {$y - $half}] [expr {$high + 0.2}] \
            [expr {$y + $half + $extra}]
        if {[dict exists $trunks $net]} {
            kit::via_stack [dict get $trunks $net] $y $horizontal $vertical
            dict lappend vias $net $y
        } else {
            dict set labels $net [list $horizontal [expr {($low + $high) / 2.0}] $y]
        }
    }
    return [dict create vias $vias labels $labels]
}

proc floor::build {} {
    variable top
    variable ports
    variable probes

    set rows [list [hold_array]]
    foreach row [rows] {
        lappend rows [lay_row $row]
    }
    set trunk [trunks]
    set trunks [dict get $trunk x]
    lset rows 0 [slide [lindex $rows 0] $trunks [expr {[dict get $trunk left] - 1.0}]]
    set spines [spines $rows $trunks]
    set rows [stack $rows $trunks $spines]
    set right [tcl::mathfunc::max {*}[lmap row $rows {dict get $row width}]]

    kit::open_cell $top

    set vias {}
    set labels {}
    foreach row $rows {
        set drawn [draw_row $row $trunks]
        dict for {net list} [dict get $drawn vias] {
            dict lappend vias $net {*}$list
        }
        set labels [dict merge $labels [dict get $drawn labels]]
    }

    # wells and rings
    set margin [kit::rule well_margin]
    set ring [kit::rule ring_width]
    set left [expr {[dict get $trunk left] - 1.0}]
    set prows [lsearch -all -inline -index 1 [lmap row $rows {list $row [dict get $row type]}] p]
    set well_x1 [expr {$left - $margin}]
    set well_x2 [expr {$right + 1.0 + $margin}]
    set well_y1 [expr {[dict get [lindex $prows 0 0] y] - $margin - $ring}]
    set well_y2 [expr {[dict get [lindex $prows end 0] top] + $margin}]
    kit::well_ring $well_x1 $well_y1 $well_x2 $well_y2
    set guard_x1 [expr {$well_x1 - 1.5 - $ring}]
    set guard_x2 [expr {$well_x2 + 1.5 + $ring}]
    set guard_y1 [expr {-1.5 - $ring}]
    set guard_y2 [expr {max($well_y2, [dict get [lindex $rows end] top]) + 1.5 + $ring}]
    kit::guard_ring $guard_x1 $guard_y1 $guard_x2 $guard_y2

    # row taps, tied to the rails where they cross the trunks
    # The p strips run into the left side of the guard ring, and that is the
    # only tie of the ring to vss.
    foreach row $rows {
        set y1 [dict get $row y]
        set y2 [expr {$y1 + [kit::rule tap_width]}]
        switch -- [dict get $row type] {
            n {
                kit::tap p $guard_x1 $y1 [dict get $row width] $y2
                set rail vss
            }
            p {
                kit::tap n [expr {$well_x1 + 0.4}] $y1 [expr {$well_x2 - 0.4}] $y2
                set rail vdd
            }
            default {
                continue
            }
        }
        set y [expr {($y1 + $y2) / 2.0}]
        kit::via_stack [dict get $trunks $rail] $y 1 [kit::rule vertical]
        dict lappend vias $rail $y
    }

    # spines
    set half [expr {[kit::rule stub_width] / 2.0}]
    set pitch [kit::rule track_pitch]
    foreach spine $spines {
        lassign $spine net x low high
        set ys {}
        foreach index [list $low $high] {
            set row [lindex $rows $index]
            set y [expr {[dict get $row channel_y] + [lindex [dict get $row tracks $net] 0] * $pitch}]
            kit::via_stack $x $y [kit::rule horizontal] [spine_level]
            lappend ys $y
        }
        kit::rect [spine_level] [expr {$x - $half}] [expr {[lindex $ys 0] - 0.25}] \
            [expr {$x + $half}] [expr {[lindex $ys 1] + 0.25}]
    }

    # trunks
    set pitch [kit::rule stub_pitch]
    dict for {net x} $trunks {
        set half [expr {([kit::rule stub_width] + ([slots $net] - 1) * $pitch) / 2.0}]
        set list [lsort -real [dict get $vias $net]]
        set low [lindex $list 0]
        set high [lindex $list end]
        kit::rect [kit::rule vertical] [expr {$x - $half}] [expr {$low - 0.25}] \
            [expr {$x + $half}] [expr {$high + 0.25}]
        dict set labels $net [list [kit::rule vertical] $x [expr {($low + $high) / 2.0 + 0.5}]]
    }

    foreach net [concat $ports $probes] {
        lassign [dict get $labels $net] layer x y
        kit::label $net $layer $x $y [expr {$net in $ports}]
    }

    set path [file join $::root build $::kit_name th_pingpong.gds]
    file mkdir [file dirname $path]
    kit::write $top $path
    lassign [kit::cell_box] x1 y1 x2 y2
    puts [format "wrote %s, %.1f x %.1f um, %.0f um2" $path [expr {$x2 - $x1}] [expr {$y2 - $y1}] \
        [expr {($x2 - $x1) * ($y2 - $y1)}]]
}

drc off
if {[catch {
    package require blest
    source [file join $root layout kit $kit_name.tcl]
    set floor::record [blest::record::load $kit_name th_pingpong]
    floor::build
} message]} {
    puts stderr "th_pingpong: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
