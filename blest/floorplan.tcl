namespace eval blest::floorplan {
    variable hold_aspect 2.0     ;# preferred width over height of the inner array
    variable dummy_fingers 1     ;# fingers of each dummy at an integrator row end
    variable split {gmf.mirror gmf.tail gmf.pair integ.*}   ;# drawn as two interleaved halves
}

# FLOORPLAN COUNTS
# The layout draws dummies that LVS must also find in the schematic, so the
# counts live here and both the Magic script and the netlist writer read them.

proc blest::floorplan::is_mos {device} {
    return [dict exists $device nf]
}

# Finger counts of the pieces that the layout draws for one device: the
# interleaved roles come in two halves, the first one the larger.
proc blest::floorplan::pieces {role fingers} {
    variable split
    set halved 0
    foreach pattern $split {
        if {[string match $pattern $role]} {
            set halved 1
        }
    }
    if {!$halved || $fingers < 2} {
        return [list $fingers]
    }
    set first [expr {($fingers + 1) / 2}]
    return [list $first [expr {$fingers - $first}]]
}

# JUNCTIONS
# Drain and source diffusion of the pieces as the kit's generator draws them:
# contacted strips between the fingers, the drain on the even strips counted
# from the left end.  Areas in um2 and perimeters in um, each strip's whole
# perimeter, as Magic extracts them.
proc blest::floorplan::junctions {geometry role w l fingers} {
    set end [dict get $geometry end]
    set inner [dict get $geometry inner]
    set stretch [dict get $geometry stretch]
    set sums [dict create ad 0.0 pd 0.0 as 0.0 ps 0.0]
    foreach count [pieces $role $fingers] {
        set extra [expr {$count > 1 && $l < $stretch ? $stretch - $l : 0.0}]
        for {set strip 0} {$strip <= $count} {incr strip} {
            set length [expr {$strip == 0 || $strip == $count ? $end + $extra / 2.0 : $inner + $extra}]
            set side [expr {$strip % 2 ? "s" : "d"}]
            dict set sums a$side [expr {[dict get $sums a$side] + $w * $length}]
            dict set sums p$side [expr {[dict get $sums p$side] + 2 * ($w + $length)}]
        }
    }
    return $sums
}

# Hold capacitor array: inner columns are all A or all B, in BAAB order, and a
# ring of dummy units surrounds them.  When a channel's units do not fill its
# columns, the spare places at the column tops hold dummies too.
proc blest::floorplan::hold_array {record} {
    variable hold_aspect
    set unit [blest::record::device $record integ.hold]
    set units [dict get $unit units]

    set best {}
    for {set cols 4} {$cols <= 4 * $units} {incr cols 4} {
        set rows [expr {($units + $cols / 2 - 1) / ($cols / 2)}]
        set spare [expr {$rows * $cols / 2 - $units}]
        set score [expr {$spare + abs(log(double($cols) / $rows / $hold_aspect))}]
        if {$best eq "" || $score < [lindex $best 0]} {
            set best [list $score $cols $rows $spare]
        }
    }
    lassign $best score cols rows spare

    set pattern {}
    for {set col 0} {$col < $cols} {incr col} {
        lappend pattern [lindex {B A A B} [expr {$col % 4}]]
    }

    # spare places, taken from the top of each channel's columns in turn
    set spares {}
    foreach channel {A B} {
        set columns [lsearch -all $pattern $channel]
        for {set index 0} {$index < $spare} {incr index} {
            set col [lindex $columns [expr {$index % [llength $columns]}]]
            set row [expr {$rows - 1 - $index / [llength $columns]}]
            lappend spares [list $row $col]
        }
    }
    set dummies [expr {($cols + 2) * ($rows + 2) - $cols * $rows + 2 * $spare}]
    return [dict create model [dict get $unit model] w [dict get $unit w] l [dict get $unit l] \
        rows $rows cols $cols pattern $pattern spares $spares dummies $dummies]
}

# Integrator roles drawn as interleaved rows, each with a dummy at both ends.
proc blest::floorplan::integrator_rows {record} {
    variable dummy_fingers
    set rows {}
    dict for {role device} [dict get $record devices] {
        if {[string match integ.* $role] && [is_mos $device]} {
            lappend rows [dict create role $role model [dict get $device model] \
                w [dict get $device w] l [dict get $device l] nf $dummy_fingers ends 2]
        }
    }
    return $rows
}

# Net that a dummy transistor is tied to, from its polarity.
proc blest::floorplan::dummy_net {model} {
    if {[regexp {pfet|pmos} $model]} {
        return vdd
    }
    return vss
}

# Every dummy instance the layout draws, one dictionary each.
proc blest::floorplan::dummies {record} {
    set list {}
    foreach row [integrator_rows $record] {
        for {set index 0} {$index < [dict get $row ends]} {incr index} {
            lappend list [dict create kind mos model [dict get $row model] w [dict get $row w] \
                l [dict get $row l] nf [dict get $row nf] net [dummy_net [dict get $row model]]]
        }
    }
    set array [hold_array $record]
    for {set index 0} {$index < [dict get $array dummies]} {incr index} {
        lappend list [dict create kind cap model [dict get $array model] w [dict get $array w] \
            l [dict get $array l] net vss]
    }
    return $list
}
