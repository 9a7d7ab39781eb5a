namespace eval blest::budget {
    variable shift 0.005      ;# V, gate step of one device
    variable span 16          ;# uA, input step for the LSB
    variable corner tt        ;# mismatch samples run at the typical corner
    variable integrator_share 0.067   ;# LSB of sigma, the integrator term of the offset budget
    variable random_limit 0.7         ;# LSB at 3 sigma, offset_random
}

# MATCHING BUDGET
# The random inter-channel offset is the sum over channel A's own devices of
# each device's offset sensitivity times its mismatch, and the same again for
# channel B.  Shared devices (Gmf, bias, pedestal) move both channels alike
# and drop out.  The sensitivity of an amplifier device is read from DC
# operating points of the schematic: a channel's tracked value is its held
# value less the switch step, so the offset of the tracked values carries
# every error that reaches the summing node.  The steering switch carries no
# DC current in track, so its part is the mismatch of its channel charge.

# Channel A's devices: the integrator of xia and the pass gates of xsa, xfa
# and xoa, each as {role instance cell device}.
proc blest::budget::devices {text} {
    set cards [blest::loop::cards $text]
    set subcircuits [blest::loop::subcircuits $cards]
    set cells [dict create xia th_integ xsa th_steer xfa th_fbsel xoa th_outsel]
    set roles [dict create th_integ {xtail integ.tail xpair1 integ.pair xpair2 integ.pair xmirror1 integ.mirror \
        xmirror2 integ.mirror xdrive integ.drive xload integ.load xfollow integ.follower xsinkleg integ.sinkleg \
        xsinkref integ.sinkref xsink integ.sink xboost integ.boost} \
        th_steer {xn steer.n xp steer.p} th_fbsel {xn fbsel.n xp fbsel.p} th_outsel {xn outsel.n xp outsel.p}]
    set found {}
    dict for {instance cell} $cells {
        if {![dict exists $subcircuits $cell]} {
            blest::fail "the netlist has no subcircuit $cell"
        }
        set names [dict create]
        foreach index [dict get $subcircuits $cell devices] {
            set words [blest::loop::words [lindex $cards $index]]
            dict set names [string tolower [lindex $words 0]] [lindex $words 5]
        }
        dict for {name role} [dict get $roles $cell] {
            if {![dict exists $names $name]} {
                blest::fail "subcircuit $cell has no device $name"
            }
            lappend found [dict create role $role instance $instance.$name cell $cell \
                model [string tolower [dict get $names $name]]]
        }
    }
    return $found
}

# The netlist with one device of channel A moved by volts at its gate: the
# cell gets a copy for that instance only, in which a DC source joins the
# device's gate to its old gate node.
proc blest::budget::shifted {text device volts} {
    lassign [split [dict get $device instance] .] instance name
    set cell [dict get $device cell]
    set copy ${cell}_shifted
    set cards [blest::loop::cards $text]
    set body {}
    set inside 0
    foreach card $cards {
        set words [blest::loop::words $card]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt" && [string tolower [lindex $words 1]] eq $cell} {
            set inside 1
            lappend body [join [lreplace $words 1 1 $copy]]
            continue
        }
        if {!$inside} {
            continue
        }
        if {$keyword eq ".ends"} {
            lappend body ".ends $copy"
            break
        }
        if {$keyword eq $name} {
            set gate [lindex $words 2]
            lappend body [join [lreplace $words 2 2 budget_gate]] "vbudget budget_gate $gate dc $volts"
        } else {
            lappend body $card
        }
    }
    if {!$inside} {
        blest::fail "the netlist has no subcircuit $cell"
    }

    set result {}
    set moved 0
    foreach card $cards {
        set words [blest::loop::words $card]
        if {[string tolower [lindex $words 0]] eq $instance && [string tolower [lindex $words end]] eq $cell} {
            set card [join [lreplace $words end end $copy]]
            set moved 1
        }
        lappend result $card
    }
    if {!$moved} {
        blest::fail "the netlist has no instance $instance of $cell"
    }
    return [join [concat $result $body] \n]
}

# Tracked values of both channels at mid scale and the LSB, and the
# operating point of every device of channel A while it tracks.
proc blest::budget::deck {header netlist devices level note} {
    variable span
    set low [expr {$level - $span / 2.0}]
    set high [expr {$level + $span / 2.0}]
    set lines [list "* $note" ".include $header" ".include $netlist" \
        "xdut iin iref out clk vdd 0 th_pingpong" \
        "vdd vdd 0 {vdd}" \
        "iref vdd iref 20u" \
        "iin 0 iin dc ${level}u" \
        "vclk clk 0 dc {vdd}" \
        "* The held channel has no DC path at its input, so 1 Gohm across its hold capacitor sets it." \
        "* The tracking channel's takes 1e15 ohm, because 1 Gohm there would add (1 + A) nS at iin." \
        "rhold_a xdut.vh_a xdut.ga 1e15" \
        "rhold_b xdut.vh_b xdut.gb 1e9" \
        "" ".control" "op" "let tracked_a = v(xdut.vh_a)" {set tracked_a = "$&tracked_a"}]
    set index 0
    foreach device $devices {
        incr index
        set path "@m.xdut.[dict get $device instance].m[dict get $device model]"
        lappend lines "let gm_$index = $path\[gm\]" "let id_$index = abs($path\[id\])" "print gm_$index id_$index"
    }
    lappend lines "alter vclk dc = 0" "alter rhold_a = 1e9" "alter rhold_b = 1e15" "op" "let tracked_b = v(xdut.vh_b)" {set tracked_b = "$&tracked_b"} \
        "dc iin ${low}u ${high}u [expr {$high - $low}]u" \
        "let lsb = abs(v(xdut.vh_b)\[1\] - v(xdut.vh_b)\[0\]) / [format %g [expr {$high - $low}]]" \
        {let offset_lsb = ($tracked_a - $tracked_b) / lsb} \
        "print offset_lsb lsb" ".endc" ".end" ""
    return [join $lines \n]
}

proc blest::budget::read_run {log path count} {
    set names {offset_lsb lsb}
    for {set number 1} {$number <= $count} {incr number} {
        lappend names gm_$number id_$number
    }
    set values [blest::spice::named_values $log $path $names]
    if {[dict get $values lsb] <= 0} {
        blest::fail "$path: LSB is [dict get $values lsb] V"
    }
    return $values
}

# Offset per volt of gate shift of every device of channel A, and its gm/ID
# while the channel tracks.
proc blest::budget::sensitivities {text header folder level} {
    variable shift
    set devices [devices $text]
    set folder [file normalize $folder]
    file mkdir $folder
    set base [file join $folder base.spice]
    blest::write_file $base $text
    set jobs [list [list [file join $folder base] [deck $header $base $devices $level "matching budget, no shift"]]]
    set index 0
    foreach device $devices {
        incr index
        set copy [file join $folder shift_$index.spice]
        blest::write_file $copy [shifted $text $device $shift]
        lappend jobs [list [file join $folder shift_$index] \
            [deck $header $copy {} $level "matching budget, [dict get $device instance] gate +[expr {$shift * 1e3}] mV"]]
    }
    set logs [blest::spice::run_many $jobs $blest::spice::workers]

    set base_values [read_run [lindex $logs 0] [file join $folder base] [llength $devices]]
    set reference [dict get $base_values offset_lsb]
    set result {}
    set index 0
    foreach device $devices log [lrange $logs 1 end] {
        incr index
        set values [read_run $log [file join $folder shift_$index] 0]
        set id [dict get $base_values id_$index]
        if {$id <= 0} {
            blest::fail "matching budget: [dict get $device instance] carries no drain current"
        }
        lappend result [dict merge $device [dict create \
            sensitivity [expr {([dict get $values offset_lsb] - $reference) / $shift}] \
            gm_id [expr {[dict get $base_values gm_$index] / $id}]]]
    }
    return [dict create devices $result offset [dict get $base_values offset_lsb] lsb [dict get $base_values lsb]]
}

# ONE DEVICE
# Pelgrom gives the sigma of the gate-voltage difference of a pair; one
# device carries that over sqrt(2).
proc blest::budget::device_sigma {kit device gm_id w l} {
    return [expr {[blest::mismatch::offset_sigma $kit $device $w $l $gm_id] / sqrt(2.0)}]
}

# Budget entries: each device of channel A with its width, length, mismatch,
# sensitivity and part of the offset sigma (both channels counted).
proc blest::budget::entries {kit record measured switch} {
    set entries {}
    foreach device [dict get $measured devices] {
        set role [dict get $device role]
        set fields [blest::record::device $record $role]
        set kind [kind $kit [dict get $fields model]]
        set w [expr {[dict get $fields w] * [dict get $fields nf]}]
        set l [dict get $fields l]
        set sensitivity [dict get $device sensitivity]
        if {[regexp {^(steer|fbsel|outsel)\.} $role]} {
            # a pass gate in triode has no gm/ID of a gain device; its threshold is what moves
            set sigma [expr {[blest::mismatch::threshold_sigma $kit $kind $w $l] / sqrt(2.0)}]
        } else {
            set sigma [device_sigma $kit $kind [dict get $device gm_id] $w $l]
        }
        if {[string match steer.* $role]} {
            set sensitivity [dict get $switch $role]
        }
        lappend entries [dict create role $role instance [dict get $device instance] w $w l $l sigma $sigma \
            sensitivity $sensitivity part [expr {abs($sensitivity) * $sigma * sqrt(2.0)}]]
    }
    return $entries
}

# Kit device of a model name.
proc blest::budget::kind {kit model} {
    dict for {device fields} [blest::kit::get devices] {
        if {[string tolower [dict get $fields model]] eq [string tolower $model]} {
            return $device
        }
    }
    blest::fail "kit $kit has no device with model $model"
}

# Sigma in LSB of the entries together, and of the integrator's own devices,
# with the integrator term split into its two factors: the offset per mV of
# the integrator's input offset (the pair's gate) and the sigma of the two
# integrators' offset difference.
proc blest::budget::totals {entries} {
    set total 0.0
    set integrator 0.0
    set pair {}
    foreach entry $entries {
        set part [dict get $entry part]
        set total [expr {$total + $part * $part}]
        if {[string match integ.* [dict get $entry role]]} {
            set integrator [expr {$integrator + $part * $part}]
        }
        if {[dict get $entry role] eq "integ.pair"} {
            lappend pair [expr {abs([dict get $entry sensitivity])}]
        }
    }
    if {$pair eq ""} {
        blest::fail "matching budget has no integrator pair"
    }
    set input [expr {[tcl::mathop::+ {*}$pair] / [llength $pair] * 1e-3}]
    set integrator [expr {sqrt($integrator)}]
    return [dict create sigma [expr {sqrt($total)}] integrator $integrator per_mv $input \
        difference_mv [expr {$integrator / $input}]]
}

# REPORT
proc blest::budget::report {budget} {
    variable integrator_share
    variable random_limit
    set entries [dict get $budget entries]
    set totals [dict get $budget totals]
    set total [expr {[dict get $totals sigma] ** 2}]
    set lines [list "Matching budget at [dict get $budget corner] (sigma of the held offset A - B; each device of channel A with its" \
        "twin in B; mismatch from the fitted Pelgrom coefficients at the device's gm/ID, sensitivity from the" \
        "schematic's tracked values with the device's gate moved, the steering switch from its channel charge)"]
    lappend lines [format "%-16s %-14s %8s %6s %9s %10s %9s %6s" device role W_um L_um sigma_mV LSB_per_mV part_LSB share]
    foreach entry [lsort -real -decreasing -index end [lmap entry $entries {list $entry [dict get $entry part]}]] {
        set entry [lindex $entry 0]
        dict with entry {}
        lappend lines [format "%-16s %-14s %8.2f %6.2f %9.3f %+10.4f %9.4f %5.1f%%" $instance $role $w $l \
            [expr {$sigma * 1e3}] [expr {$sensitivity * 1e-3}] $part [expr {100.0 * $part * $part / $total}]]
    }
    lappend lines [format "predicted sigma %.3f LSB, 3 sigma %.3f LSB against %.1f LSB (offset_random)" \
        [dict get $totals sigma] [expr {3 * [dict get $totals sigma]}] $random_limit]
    lappend lines [format "integrator term %.3f LSB of sigma against %.3f LSB: %.4f LSB per mV of integrator offset times %.2f mV," \
        [dict get $totals integrator] $integrator_share [dict get $totals per_mv] [dict get $totals difference_mv]]
    lappend lines [format "the sigma of the two integrators' offset difference; at this sensitivity that difference must come under %.2f mV" \
        [expr {$integrator_share / [dict get $totals per_mv]}]]
    set ratio [expr {[dict get $totals integrator] / $integrator_share}]
    set resistance [expr {1.0 / [dict get $totals per_mv]}]
    if {$ratio > 1} {
        lappend lines [format "the sensitivity is that of %.2f kohm at iin; the term needs %.0f kohm there with these devices, or %.0f times" \
            $resistance [expr {$resistance * $ratio}] [expr {$ratio * $ratio}]]
        lappend lines "the gate area of the integrator's pair and mirror at this resistance"
    } else {
        lappend lines [format "the sensitivity is that of %.2f kohm at iin, and the term is met" $resistance]
    }
    return $lines
}
