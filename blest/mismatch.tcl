namespace eval blest::mismatch {
    variable corner tt
    variable pairs 200                    ;# per area and density
    variable areas {{2 0.5} {8 2}}        ;# W L in um
    variable densities {n {0.5 10} p {0.1 2}}   ;# uA per square (ID L / W), moderate and strong
    variable seed 1301                    ;# first device of the kit, the others count up
    variable limit 0.3                    ;# largest deviation of a point from the fitted law
    variable chunk 30                     ;# vectors per save line
}

# DECKS
# One deck per device holds its pairs at both areas.  Both current densities
# are solved in the same run, so each density sees the same sampled devices
# and the density term is not buried under a second draw.

proc blest::mismatch::seeds {devices} {
    variable seed
    set seeds [dict create]
    set index 0
    foreach device $devices {
        dict set seeds $device [expr {$seed + $index}]
        incr index
    }
    return $seeds
}

proc blest::mismatch::densities {device} {
    variable densities
    return [dict get $densities [blest::kit::get devices $device type]]
}

proc blest::mismatch::label {device w l density} {
    return "$device at $w x $l um, $density uA/sq"
}

# The corner header keeps mismatch off.  Switch it on in place, as the
# sign-off samples do, and refuse a header that no longer sets it.
proc blest::mismatch::header {} {
    variable corner
    set text [blest::kit::model_lines $corner]
    set count [regsub -all -line {^\.param MC_MM_SWITCH=0\s*$} $text {.param MC_MM_SWITCH=1} text]
    if {$count != 1} {
        blest::fail "the $corner model header sets MC_MM_SWITCH=0 on $count lines, not one"
    }
    return $text
}

proc blest::mismatch::deck {device seed {pairs {}} {areas {}}} {
    variable corner
    variable chunk
    if {$pairs eq ""} {
        set pairs $blest::mismatch::pairs
    }
    if {$areas eq ""} {
        set areas $blest::mismatch::areas
    }
    set entry [blest::kit::get devices $device]
    set model [dict get $entry model]
    set lengths [dict get $entry lengths]
    if {![string is integer -strict $pairs] || $pairs < 2} {
        blest::fail "mismatch of $device: $pairs pairs, at least 2 are needed"
    }
    if {![string is integer -strict $seed] || $seed < 1} {
        blest::fail "mismatch of $device: seed '$seed' is not a positive integer"
    }
    foreach area $areas {
        lassign $area w l
        if {$l < [tcl::mathfunc::min {*}$lengths] || $l > [tcl::mathfunc::max {*}$lengths]} {
            blest::fail "mismatch of $device: l=$l um is outside the kit's lengths $lengths"
        }
    }

    # pairs, every source on ground
    set inward [expr {[dict get $entry type] eq "n"}]
    set densities [densities $device]
    set lines [list "* $device mismatch pairs at $corner, seed $seed" \
        ".option seed=$seed" \
        [header] \
        ".temp [blest::kit::get corners $corner temp]" ""]
    set saves {}
    set index 0
    foreach area $areas {
        incr index
        lassign $area w l
        set current [current [lindex $densities 0] $w $l]
        for {set pair 1} {$pair <= $pairs} {incr pair} {
            foreach side {a b} {
                set node $side${index}_$pair
                lappend lines "x$node $node $node 0 0 $model w=$w l=$l nf=1"
                if {$inward} {
                    lappend lines "i$node 0 $node dc $current"
                } else {
                    lappend lines "i$node $node 0 dc $current"
                }
                lappend saves v($node) [probe $model $node gm] [probe $model $node id]
            }
        }
    }

    # OPERATING POINTS
    # Only the saved vectors are printed, by print all.  Naming each one on
    # a print or let line instead costs time that grows with the square of
    # the device count.
    lappend lines "" ".control" "option numdgt=7"
    for {set start 0} {$start < [llength $saves]} {incr start $chunk} {
        lappend lines "save [join [lrange $saves $start [expr {$start + $chunk - 1}]]]"
    }
    set step 0
    foreach density $densities {
        incr step
        if {$step > 1} {
            set index 0
            foreach area $areas {
                incr index
                lassign $area w l
                set current [current $density $w $l]
                for {set pair 1} {$pair <= $pairs} {incr pair} {
                    lappend lines "alter ia${index}_$pair dc = $current" \
                        "alter ib${index}_$pair dc = $current"
                }
            }
        }
        lappend lines "op" "echo [marker $step]" "print all"
    }
    lappend lines ".endc" ".end" ""
    return [join $lines \n]
}

proc blest::mismatch::current {density w l} {
    return [blest::format_number [expr {$density * 1e-6 * $w / $l}]]
}

proc blest::mismatch::probe {model node name} {
    return "@m.x$node.m$model\[$name\]"
}

proc blest::mismatch::marker {step} {
    return "operating point $step"
}

# RUN LOG
# Identical pairs have no systematic offset, so sigma is taken about zero.

proc blest::mismatch::points {device log {pairs {}} {areas {}}} {
    if {$pairs eq ""} {
        set pairs $blest::mismatch::pairs
    }
    if {$areas eq ""} {
        set areas $blest::mismatch::areas
    }
    set model [blest::kit::get devices $device model]
    set densities [densities $device]
    set sections [sections $device $log [llength $densities]]

    set points {}
    foreach density $densities text $sections {
        try {
            set values [blest::spice::values $text]
        } trap BLEST {message} {
            blest::fail "mismatch of $device: $message"
        }
        set index 0
        foreach area $areas {
            incr index
            lassign $area w l
            set label [label $device $w $l $density]
            set squares 0.0
            set sum 0.0
            for {set pair 1} {$pair <= $pairs} {incr pair} {
                set voltages {}
                foreach side {a b} {
                    set node $side${index}_$pair
                    set found {}
                    foreach name [list $node [probe $model $node gm] [probe $model $node id]] {
                        if {![dict exists $values $name]} {
                            blest::fail "$label: ngspice printed no $name"
                        }
                        set value [dict get $values $name]
                        if {abs($value) == Inf} {
                            blest::fail "$label: $name is $value, not a finite number"
                        }
                        lappend found $value
                    }
                    lassign $found voltage gm id
                    if {$id == 0} {
                        blest::fail "$label: x$node carries no drain current"
                    }
                    lappend voltages $voltage
                    set sum [expr {$sum + $gm / abs($id)}]
                }
                set squares [expr {$squares + ([lindex $voltages 0] - [lindex $voltages 1]) ** 2}]
            }
            # Below a microvolt the pairs differ only by rounding, so
            # mismatch is off.
            set sigma [expr {sqrt($squares / $pairs)}]
            set gm_id [expr {$sum / (2 * $pairs)}]
            if {$sigma < 1e-6 || $gm_id <= 0} {
                blest::fail "$label: sigma(dVgs) [blest::table::number $sigma] V and gm/ID\
                    [blest::table::number $gm_id] 1/V, so mismatch is not sampled"
            }
            lappend points [dict create w $w l $l density $density gm_id $gm_id sigma $sigma]
        }
    }
    return $points
}

# The log text after each operating point's marker, up to the next one.
proc blest::mismatch::sections {device log count} {
    set step 0
    foreach line [split $log \n] {
        if {[regexp {^operating point (\d+)\s*$} $line -> number]} {
            if {$number != $step + 1 || $number > $count} {
                blest::fail "mismatch of $device: [marker $number] follows [marker $step] in the log"
            }
            set step $number
            set lines($step) {}
            continue
        }
        if {$step > 0} {
            lappend lines($step) $line
        }
    }
    if {$step != $count} {
        blest::fail "mismatch of $device: the log ends after [marker $step] of $count"
    }
    set sections {}
    for {set step 1} {$step <= $count} {incr step} {
        lappend sections [join $lines($step) \n]
    }
    return $sections
}

# FIT
# sigma(dVgs)^2 = A_vt^2 / (W L) + A_beta^2 / (W L) / (gm/ID)^2 is linear in
# both squares.  The residuals are weighted by the measured variance, so that
# the small area does not outvote the large one.  Coefficients come back in
# mV um and (% um)^2.  The second square may come out negative: the kit's
# model moves the threshold alone, and in strong inversion the gate voltage
# of pfet_01v8_lvt follows only about 0.74 of that shift (0.86 in moderate
# inversion), so its sigma falls with current density.  The signed square
# keeps that, and the law is read only inside the measured range of gm/ID.

proc blest::mismatch::fit {name points} {
    if {[llength $points] < 2} {
        blest::fail "$name: [llength $points] mismatch points, at least 2 are needed"
    }
    lassign {0.0 0.0 0.0 0.0 0.0} s11 s12 s22 t1 t2
    foreach point $points {
        dict with point {}
        set area [expr {$w * $l}]
        set first [expr {1.0 / $area}]
        set second [expr {1.0 / ($area * $gm_id ** 2)}]
        set variance [expr {$sigma ** 2}]
        set weight [expr {1.0 / $variance ** 2}]
        set s11 [expr {$s11 + $weight * $first ** 2}]
        set s12 [expr {$s12 + $weight * $first * $second}]
        set s22 [expr {$s22 + $weight * $second ** 2}]
        set t1 [expr {$t1 + $weight * $first * $variance}]
        set t2 [expr {$t2 + $weight * $second * $variance}]
    }
    set determinant [expr {$s11 * $s22 - $s12 ** 2}]
    if {$determinant <= 1e-9 * $s11 * $s22} {
        blest::fail "$name: the mismatch points do not separate A_vt from A_beta (their gm/ID values are too close)"
    }
    set vt [expr {($t1 * $s22 - $t2 * $s12) / $determinant}]
    set beta [expr {($s11 * $t2 - $s12 * $t1) / $determinant}]
    if {$vt <= 0} {
        blest::fail "$name: the fit gives A_vt^2 = [blest::table::number [expr {1e6 * $vt}]] (mV um)^2, which is not positive"
    }
    set law [dict create avt [expr {1e3 * sqrt($vt)}] abeta2 [expr {1e4 * $beta}]]
    check $name $points [dict get $law avt] [dict get $law abeta2]
    return $law
}

# Deviation of every point from the law, as a fraction of the law's sigma.
proc blest::mismatch::check {name points avt abeta2} {
    variable limit
    set deviations {}
    foreach point $points {
        dict with point {}
        set expected [sigma $avt $abeta2 $w $l $gm_id]
        set deviation [expr {$sigma / $expected - 1}]
        if {abs($deviation) > $limit} {
            blest::fail "$name: the point at $w x $l um, $density uA/sq (gm/ID [blest::table::number $gm_id])\
                has sigma [blest::table::number [expr {1e3 * $sigma}]] mV,\
                [format %.0f [expr {100 * $deviation}]] % off the fitted\
                [blest::table::number [expr {1e3 * $expected}]] mV (limit [format %.0f [expr {100 * $limit}]] %)"
        }
        lappend deviations $deviation
    }
    return $deviations
}

# Sigma of dVgs in V for one pair, from A_vt in mV um and the signed A_beta
# square in (% um)^2.
proc blest::mismatch::sigma {avt abeta2 w l gm_id} {
    set area [expr {$w * $l}]
    set variance [expr {(1e-3 * $avt) ** 2 / $area + 1e-4 * $abeta2 / $area / $gm_id ** 2}]
    if {$variance <= 0} {
        blest::fail "the mismatch law gives no positive variance at gm/ID [blest::table::number $gm_id]"
    }
    return [expr {sqrt($variance)}]
}

# TABLE

proc blest::mismatch::path {kit} {
    return [file join [blest::table::folder $kit] mismatch.tcl]
}

proc blest::mismatch::record {kit devices} {
    variable corner
    return [dict create \
        kit $kit \
        corner $corner \
        temp [blest::kit::get corners $corner temp] \
        units {avt {mV um} abeta2 {(% um)^2} w um l um density uA/sq gm_id 1/V sigma mV} \
        devices $devices]
}

proc blest::mismatch::entry {device seed points law} {
    variable pairs
    set rows {}
    foreach point $points {
        dict with point {}
        lappend rows [dict create w $w l $l density $density \
            gm_id [blest::table::number $gm_id] \
            sigma [blest::table::number [expr {1e3 * $sigma}]]]
    }
    return [dict create \
        model [blest::kit::get devices $device model] \
        avt [blest::table::number [dict get $law avt]] \
        abeta2 [blest::table::number [dict get $law abeta2]] \
        pairs $pairs \
        seed $seed \
        points $rows]
}

# READER

proc blest::mismatch::load {kit} {
    variable corner
    set entry [blest::kit::load $kit]
    set file [path $kit]
    if {![file exists $file]} {
        blest::fail "no mismatch table $file: run bin/blest sweep $kit first"
    }

    set record [blest::load_data $file mismatch]
    if {[catch {dict size $record}]} {
        blest::fail "$file: mismatch is not a dictionary"
    }
    foreach key {kit corner devices} {
        if {![dict exists $record $key]} {
            blest::fail "$file: mismatch has no key $key"
        }
    }
    if {[dict get $record kit] ne $kit} {
        blest::fail "$file: table is for kit [dict get $record kit], not $kit"
    }
    if {[dict get $record corner] ne $corner} {
        blest::fail "$file: table is for corner [dict get $record corner], not $corner"
    }
    set devices [dict get $record devices]
    if {[catch {dict size $devices}]} {
        blest::fail "$file: devices is not a dictionary"
    }
    foreach device [dict keys [dict get $entry devices]] {
        if {![dict exists $devices $device]} {
            blest::fail "$file: no mismatch for device $device"
        }
        set fields [dict get $devices $device]
        if {[catch {dict size $fields}]} {
            blest::fail "$file: $device is not a dictionary"
        }
        foreach key {avt pairs seed} {
            positive $file "$device $key" [expr {[dict exists $fields $key] ? [dict get $fields $key] : ""}]
        }
        set square [expr {[dict exists $fields abeta2] ? [dict get $fields abeta2] : ""}]
        if {![string is double -strict $square] || $square != $square || abs($square) == Inf} {
            blest::fail "$file: $device abeta2 is '$square', not a number"
        }
        if {![dict exists $fields points] || [catch {llength [dict get $fields points]} count] || $count == 0} {
            blest::fail "$file: $device has no points"
        }
        set number 0
        foreach point [dict get $fields points] {
            incr number
            foreach key {w l density gm_id sigma} {
                if {[catch {dict get $point $key} value]} {
                    set value {}
                }
                positive $file "$device point $number $key" $value
            }
        }
    }
    dict set record file $file
    return $record
}

proc blest::mismatch::positive {file name value} {
    if {![string is double -strict $value] || $value != $value || $value <= 0 || $value == Inf} {
        blest::fail "$file: $name is '$value', not a positive number"
    }
}

# Sigma of the gate-voltage difference of one pair, in V, at a gm/ID inside
# the span that the points measured (half the least to twice the most).
proc blest::mismatch::offset_sigma {kit device w l gm_id} {
    set fields [fields $kit $device $w $l]
    if {![string is double -strict $gm_id] || $gm_id <= 0 || $gm_id == Inf} {
        blest::fail "mismatch of $device: gm/ID '$gm_id' is not a positive number"
    }
    set measured [lmap point [dict get $fields points] {dict get $point gm_id}]
    set low [expr {0.5 * [tcl::mathfunc::min {*}$measured]}]
    set high [expr {2.0 * [tcl::mathfunc::max {*}$measured]}]
    if {$gm_id < $low || $gm_id > $high} {
        blest::fail "mismatch of $device: gm/ID [blest::table::number $gm_id] lies outside the measured\
            [blest::table::number $low] to [blest::table::number $high]"
    }
    try {
        return [sigma [dict get $fields avt] [dict get $fields abeta2] $w $l $gm_id]
    } trap BLEST {message} {
        blest::fail "mismatch of $device: $message"
    }
}

# Sigma of the threshold difference of one pair, in V: the first term of the
# law alone, for a switch whose charge follows its threshold.
proc blest::mismatch::threshold_sigma {kit device w l} {
    set fields [fields $kit $device $w $l]
    return [expr {1e-3 * [dict get $fields avt] / sqrt($w * $l)}]
}

proc blest::mismatch::fields {kit device w l} {
    set record [load $kit]
    if {![dict exists $record devices $device]} {
        blest::fail "[dict get $record file]: no mismatch for device $device"
    }
    foreach name {w l} {
        if {![string is double -strict [set $name]] || [set $name] <= 0} {
            blest::fail "mismatch of $device: $name '[set $name]' is not a positive number"
        }
    }
    return [dict get $record devices $device]
}
