namespace eval blest::hold {
    variable nets {ga hold_ga gb hold_gb}   ;# integrator input -> node of its moved pair gates
    variable names {tracked_vh vri held_vh}  ;# values printed by every run
    variable tolerance 1e-3                  ;# V, held level against the tracked one
}

# HOLD LOOP
# The held integrator is closed on its own hold capacitor with g floating.
# The loop is broken at the pair gate by double injection: the gates go to a
# new node y, vbreak runs from y to g (node x) and ibreak drives y.  With
# voltage injection Tv = -v(x) / v(y); with current injection Ti = ix / iy,
# where ix flows through vbreak into the x side and iy = 1 - ix into the
# gates.  T = (Tv Ti - 1) / (Tv + Ti + 2) holds whatever the gate side loads.

proc blest::hold::environment {} {
    return [blest::bench_environment hold]
}

proc blest::hold::run {kit netlist header folder} {
    variable nets
    set spec [blest::load_data [file join $blest::root spec th.tcl] spec]
    set cell [dict get $spec cell]
    set full [dict get $spec full_scale_ua]
    set levels [list 0 [format %g [expr {$full / 2.0}]] [format %g $full]]
    set template [blest::read_file [file join $blest::root benches $kit hold.sp]]
    set instance [instance $template $cell]
    if {![file readable $header]} {
        blest::fail "cannot read the model header $header"
    }

    # broken copy
    set broken [cut [blest::read_file $netlist] $cell $nets]
    set folder [file normalize $folder]
    set copy [file join $folder $cell.hold.spice]
    set moved {}
    dict for {net devices} [dict get $broken moved] {
        lappend moved "$net: [join $devices {, }]"
    }
    blest::write_file $copy "* Written by bin/blest hold $kit from $netlist, pair gates moved ([join $moved {; }])\n[dict get $broken text]\n"

    # one run per held channel and input level
    set jobs {}
    set runs {}
    foreach held {a b} tracking {b a} clock {0 {{vdd}}} {
        foreach level $levels {
            set run [file join $folder hold_${held}_$level]
            set deck [deck $template [file normalize $header] $copy $level $clock $held $tracking \
                "channel $held holding at $level uA, written by bin/blest hold $kit"]
            lappend jobs [list $run $deck]
            lappend runs [dict create channel $held level $level folder $run]
        }
    }
    blest::spice::run_many $jobs $blest::spice::workers

    set results {}
    foreach run $runs {
        lappend results [measure $run $instance]
    }
    return $results
}

# The run with its logged values, margin and crossover.
proc blest::hold::measure {run instance} {
    dict with run {}
    try {
        set values [read_values [file join $folder ngspice.log]]
        check_level $values
        set gain [loop_gain [file join $folder voltage.dat] [file join $folder current.dat] \
            $instance $channel]
        set margin [blest::loop::margin {*}$gain]
        dict set margin gain_margin_db [gain_margin {*}$gain [dict get $margin crossover_hz]]
    } trap BLEST {message} {
        blest::fail "channel $channel held at $level uA, run [file tail $folder]: $message"
    }
    return [dict merge $run $values $margin]
}

proc blest::hold::instance {template cell} {
    foreach card [blest::loop::cards $template] {
        set words [string tolower [blest::loop::words $card]]
        if {[string match x* [lindex $words 0]] && [lindex $words end] eq [string tolower $cell]} {
            return [lindex $words 0]
        }
    }
    blest::fail "the hold template has no instance of $cell"
}

proc blest::hold::deck {template header netlist level clock held tracking note} {
    foreach needed [list "{input_current}" "{clock_level}" "\$held" "\$tracking"] {
        if {[string first $needed $template] < 0} {
            blest::fail "the hold template does not use $needed"
        }
    }
    set lines [split $template \n]
    set control [lsearch -regexp -nocase $lines {^\s*\.control\s*$}]
    if {$control < 0} {
        blest::fail "the hold template has no .control line"
    }
    set lines [linsert $lines [expr {$control + 1}] "set held = $held" "set tracking = $tracking"]
    return [join [linsert $lines 1 "* $note" \
        ".include $header" \
        ".include $netlist" \
        ".param input_current=${level}u clock_level=$clock"] \n]
}

# CUT
# Every gate on NET or on one of its pieces NET__* moves to one new node.
# Gathering them there drops the resistance between g and each gate out of
# the loop.  After RC extraction that is the gate poly of each pair finger,
# 0.7 to 1 kohm from ga rather than a few ohms of metal.  Keeping it (the
# resistor ends moved to the new node instead of the gates) read 0.9 deg
# less at tt, so the figure is that much optimistic.
# A subcircuit pin that reaches gates and other terminals is split: the
# instance gets a copy of its subcircuit with the gates on an extra pin.
proc blest::hold::cut {text cell nets} {
    set cards [blest::loop::cards $text]
    set subcircuits [blest::loop::subcircuits $cards]
    set cell [string tolower $cell]
    if {![dict exists $subcircuits $cell]} {
        blest::fail "the netlist has no subcircuit $cell"
    }

    # nodes of the cell
    set used [dict create]
    foreach pin [dict get $subcircuits $cell pins] {
        dict set used $pin 1
    }
    foreach index [dict get $subcircuits $cell devices] {
        set words [blest::loop::words [lindex $cards $index]]
        dict set used [string tolower [lindex $words 0]] 1
        foreach {position role} [blest::loop::terminals $words $subcircuits] {
            dict set used [string tolower [lindex $words $position]] 1
        }
    }
    set targets [dict create]
    dict for {net node} $nets {
        set net [string tolower $net]
        set node [string tolower $node]
        if {![dict exists $used $net]} {
            blest::fail "$cell has no node $net to break the hold loop at"
        }
        if {[dict exists $used $node]} {
            blest::fail "$node is already used in $cell"
        }
        dict set targets $net $node
    }

    set state [dict create cards $cards subcircuits $subcircuits copies {} added {}]
    set moved [move state $cell $targets 1]
    foreach net [dict keys $targets] {
        if {![dict exists $moved $net]} {
            blest::fail "no gate on net $net or its pieces ${net}__* in $cell, so the hold loop cannot be broken"
        }
    }
    set cards [concat [dict get $state cards] [dict get $state added]]
    return [dict create text [join $cards \n] moved $moved]
}

# The net of a node among the targets: the node itself, or with pieces the
# net it is a piece of.
proc blest::hold::target {targets node pieces} {
    if {[dict exists $targets $node]} {
        return $node
    }
    if {$pieces && [regexp {^(.+?)__.} $node -> net] && [dict exists $targets $net]} {
        return $net
    }
    return {}
}

# Moves the gates on the target nets in subcircuit name, and returns net ->
# the devices moved, named by their path below name.
proc blest::hold::move {stateName name targets pieces {depth 0}} {
    upvar 1 $stateName state
    if {$depth > 50} {
        blest::fail "subcircuit $name is nested more than 50 levels deep"
    }
    set subcircuits [dict get $state subcircuits]
    set moved [dict create]
    foreach index [dict get $subcircuits $name devices] {
        set words [blest::loop::words [lindex [dict get $state cards] $index]]
        set device [lindex $words 0]
        set splits {}
        set changed 0
        foreach {position role} [blest::loop::terminals $words $subcircuits] {
            set net [target $targets [string tolower [lindex $words $position]] $pieces]
            if {$net eq ""} {
                continue
            }
            set node [dict get $targets $net]
            switch -- [lindex $role 0] {
                gate {
                    lset words $position $node
                    dict lappend moved $net $device
                    set changed 1
                }
                pin {
                    lassign $role -> inner pin
                    if {[blest::loop::gate_pin [dict get $state cards] $subcircuits $inner $pin]} {
                        lset words $position $node
                        dict lappend moved $net $device
                        set changed 1
                    } elseif {[reaches_gate [dict get $state cards] $subcircuits $inner $pin]} {
                        lappend splits $pin $net
                    }
                }
            }
        }
        if {$splits ne ""} {
            set inner [string tolower [lindex [pins_and_model $words] 1]]
            lassign [split_copy state $inner [dict keys $splits] [expr {$depth + 1}]] copy inside
            set nodes {}
            foreach {pin net} $splits {
                lappend nodes [dict get $targets $net]
                foreach path [dict get $inside $pin] {
                    dict lappend moved $net $device/$path
                }
            }
            set words [with_copy $words $copy $nodes]
            set changed 1
        }
        if {$changed} {
            set cards [dict get $state cards]
            lset cards $index [join $words]
            dict set state cards $cards
        }
    }
    return $moved
}

# The node count of an instance card and its subcircuit name.
proc blest::hold::pins_and_model {words} {
    set nodes {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0 || [string tolower $word] eq "params:"} {
            break
        }
        lappend nodes $word
    }
    return [list [expr {[llength $nodes] - 1}] [lindex $nodes end]]
}

# The instance card on a copy of its subcircuit, with the extra nodes after
# its own.
proc blest::hold::with_copy {words copy nodes} {
    lassign [pins_and_model $words] count
    return [concat [lrange $words 0 $count] $nodes [list $copy] [lrange $words $count+2 end]]
}

# A copy of subcircuit name whose pins (indices) have their gates on extra
# pins hold_NET, added once and shared by every instance that needs it.
# Returns the copy's name and pin -> the devices moved inside.
proc blest::hold::split_copy {stateName name pins depth} {
    upvar 1 $stateName state
    set pins [lsort -integer -unique $pins]
    set nets {}
    foreach pin $pins {
        lappend nets [lindex [dict get $state subcircuits $name pins] $pin]
    }
    set copy ${name}__hold_[join $nets _]
    if {[dict exists $state copies $copy]} {
        return [list $copy [dict get $state copies $copy]]
    }
    if {[dict exists $state subcircuits $copy]} {
        blest::fail "subcircuit $copy is already defined, so $name cannot be split"
    }

    # inner targets: pin net -> hold_NET, which must be free inside
    set cards [dict get $state cards]
    set targets [dict create]
    set used [dict create]
    foreach index [dict get $state subcircuits $name devices] {
        foreach word [blest::loop::words [lindex $cards $index]] {
            dict set used [string tolower $word] 1
        }
    }
    foreach net $nets {
        if {[dict exists $used hold_$net] || "hold_$net" in [dict get $state subcircuits $name pins]} {
            blest::fail "hold_$net is already used in $name"
        }
        dict set targets $net hold_$net
    }

    # the copy's cards, moved by the same rules as the cell
    set first -1
    foreach card $cards {
        incr first
        set words [string tolower [blest::loop::words $card]]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $name} {
            break
        }
    }
    set last [dict get $state subcircuits $name ends]
    set inner [dict create cards $cards subcircuits [dict get $state subcircuits] \
        copies [dict get $state copies] added {}]
    set moved [move inner $name $targets 0 $depth]
    set body [lrange [dict get $inner cards] $first $last]
    set header [blest::loop::words [lindex $body 0]]
    set count [llength [dict get $state subcircuits $name pins]]
    set header [concat [list [lindex $header 0] $copy] [lrange $header 2 [expr {$count + 1}]] \
        [dict values $targets] [lrange $header [expr {$count + 2}] end]]
    lset body 0 [join $header]
    lset body end ".ends $copy"

    set inside [dict create]
    foreach pin $pins net $nets {
        if {![dict exists $moved $net]} {
            blest::fail "no gate on pin $net of $name"
        }
        dict set inside $pin [dict get $moved $net]
    }
    dict set state copies [dict get $inner copies]
    dict set state copies $copy $inside
    dict set state added [concat [dict get $state added] [dict get $inner added] $body]
    return [list $copy $inside]
}

# Whether a pin reaches at least one gate down the hierarchy.
proc blest::hold::reaches_gate {cards subcircuits name index {depth 0}} {
    if {$depth > 50} {
        blest::fail "subcircuit $name is nested more than 50 levels deep"
    }
    set net [lindex [dict get $subcircuits $name pins] $index]
    foreach card [dict get $subcircuits $name devices] {
        set words [blest::loop::words [lindex $cards $card]]
        foreach {position role} [blest::loop::terminals $words $subcircuits] {
            if {[string tolower [lindex $words $position]] ne $net} {
                continue
            }
            switch -- [lindex $role 0] {
                gate {
                    return 1
                }
                pin {
                    lassign $role -> inner pin
                    if {[reaches_gate $cards $subcircuits $inner $pin [expr {$depth + 1}]]} {
                        return 1
                    }
                }
            }
        }
    }
    return 0
}

# RESULTS

proc blest::hold::read_values {path} {
    variable names
    return [blest::spice::named_values [blest::read_file $path] $path $names]
}

proc blest::hold::check_level {values} {
    variable tolerance
    dict with values {}
    if {!(abs($held_vh - $tracked_vh) <= $tolerance)} {
        blest::fail [format "held vh is %.3f mV, %.3f mV off the tracked level %.3f mV" \
            [expr {$held_vh * 1e3}] [expr {($held_vh - $tracked_vh) * 1e3}] [expr {$tracked_vh * 1e3}]]
    }
}

# Frequencies and the real and imaginary parts of T from the two result files.
proc blest::hold::loop_gain {voltage current instance channel} {
    set first [blest::loop::read_data $voltage]
    set second [blest::loop::read_data $current]
    if {[dict get $first frequencies] ne [dict get $second frequencies]} {
        blest::fail "$voltage and $current are not at the same frequencies"
    }
    try {
        lassign [blest::loop::vector $first "v($instance.g$channel)"] x_real x_imaginary
        lassign [blest::loop::vector $first "v($instance.hold_g$channel)"] y_real y_imaginary
    } trap BLEST {message} {
        blest::fail "$voltage: $message"
    }
    try {
        lassign [blest::loop::vector $second "i(vbreak_$channel)"] i_real i_imaginary
    } trap BLEST {message} {
        blest::fail "$current: $message"
    }
    return [double_injection [dict get $first frequencies] \
        $x_real $x_imaginary $y_real $y_imaginary $i_real $i_imaginary]
}

# T is taken as (Tv - 1 / Ti) / (1 + (Tv + 2) / Ti), the same quotient divided
# through by Ti.  A gate side that draws no current (iy = 0, Ti infinite)
# then gives T = Tv instead of a division by zero.
proc blest::hold::double_injection {frequencies x_real x_imaginary y_real y_imaginary i_real i_imaginary} {
    set reals {}
    set imaginaries {}
    foreach f $frequencies xr $x_real xi $x_imaginary yr $y_real yi $y_imaginary ir $i_real ii $i_imaginary {
        set at [blest::format_number $f]
        lassign [divide [list [expr {-$xr}] [expr {-$xi}]] [list $yr $yi] \
            "the gate side carries no signal at $at Hz under voltage injection"] vr vi
        lassign [divide [list [expr {1 - $ir}] [expr {-$ii}]] [list $ir $ii] \
            "no current flows into the g side at $at Hz under current injection"] rr ri
        lassign [multiply [list [expr {$vr + 2}] $vi] [list $rr $ri]] pr pi
        lassign [divide [list [expr {$vr - $rr}] [expr {$vi - $ri}]] [list [expr {1 + $pr}] $pi] \
            "Tv + Ti + 2 is zero at $at Hz"] real imaginary
        lappend reals $real
        lappend imaginaries $imaginary
    }
    return [list $frequencies $reals $imaginaries]
}

proc blest::hold::multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc blest::hold::divide {a b message} {
    lassign $a ar ai
    lassign $b br bi
    set size [expr {$br * $br + $bi * $bi}]
    if {$size == 0} {
        blest::fail $message
    }
    return [list [expr {($ar * $br + $ai * $bi) / $size}] [expr {($ai * $br - $ar * $bi) / $size}]]
}

# GAIN MARGIN
# -20 log10 |T| where the phase, unwrapped from the lowest frequency, first
# reaches -180 deg above the crossover, interpolated on log f; Inf when it
# never does within the sweep.  A loop whose |T| hovers just under 1 past its
# crossover keeps a good phase margin but rings, and a full-scale step can
# keep it ringing.
proc blest::hold::gain_margin {frequencies reals imaginaries crossover} {
    set phases {}
    foreach real $reals imaginary $imaginaries {
        lappend phases [expr {atan2($imaginary, $real) * 180 / acos(-1)}]
    }
    set phases [blest::loop::unwrap $phases]
    for {set index 1} {$index < [llength $frequencies]} {incr index} {
        if {[lindex $frequencies $index] <= $crossover || [lindex $phases $index] > -180} {
            continue
        }
        set before [lindex $phases $index-1]
        set after [lindex $phases $index]
        set share [expr {$before > -180 ? (-180 - $before) / ($after - $before) : 0.0}]
        set low [expr {log10(hypot([lindex $reals $index-1], [lindex $imaginaries $index-1]))}]
        set high [expr {log10(max(hypot([lindex $reals $index], [lindex $imaginaries $index]), 1e-300))}]
        return [expr {-20 * ($low + $share * ($high - $low))}]
    }
    return Inf
}

# REPORT
# Run lines carry no "=", so signoff reads only the two figures.
proc blest::hold::report {results} {
    set lines {}
    foreach result $results {
        dict with result {
            lappend lines [format "channel %s held at %s uA: margin %.2f deg at %.4g MHz, gain margin %s, held vh %.2f mV (tracked %.2f mV)" \
                $channel $level $margin_deg [expr {$crossover_hz / 1e6}] \
                [expr {$gain_margin_db == Inf ? "none up to the sweep's end" : [format "%.2f dB" $gain_margin_db]}] \
                [expr {$held_vh * 1e3}] [expr {$tracked_vh * 1e3}]]
        }
    }
    set worst [blest::loop::least $results margin_deg]
    lappend lines \
        "margin_deg = [blest::format_number [dict get $worst margin_deg]]" \
        "crossover_mhz = [blest::format_number [expr {[dict get $worst crossover_hz] / 1e6}]]"
    return $lines
}
