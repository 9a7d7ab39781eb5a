namespace eval blest::summing {
    variable inductance 1e9     ;# H, from each Gmf gate back to its piece of fb
    variable capacitance 1      ;# F, from each Gmf gate to ground
    variable agreement 0.05     ;# the two lowest frequencies must read within this fraction
}

# SUMMING NODE
# The track loop is closed for the operating point and open for AC: every
# gate on fb, or on one of its pieces fb__*, moves to loop_PIECE, which an
# inductor joins to the piece and a capacitor grounds.  A 1 A AC current into
# iin then reads Z = v(iin), and the resistance is 1 / Re(1 / Z), because the
# integrator behind the closed steering switch adds a capacitive part that
# |Z| would count.

proc blest::summing::environment {} {
    return [blest::bench_environment summing]
}

proc blest::summing::break_element {piece} {
    variable inductance
    variable capacitance
    return [list "lloop_$piece loop_$piece $piece $inductance" \
        "cloop_$piece loop_$piece 0 $capacitance"]
}

proc blest::summing::run {kit netlist header folder} {
    set spec [blest::load_data [file join $blest::root spec th.tcl] spec]
    set cell [dict get $spec cell]
    set full [dict get $spec full_scale_ua]
    # The ends of the input range only: each run is an operating point of the whole
    # RC-extracted block (about 26 s on one core), and the figure is monotonic
    # over the range on every netlist measured so far.
    set levels [list 0 [format %g $full]]
    set template [blest::read_file [file join $blest::root benches $kit summing.sp]]
    blest::loop::instance $template $cell summing
    if {![file readable $header]} {
        blest::fail "cannot read the model header $header"
    }

    # broken copy
    set broken [blest::loop::cut [blest::read_file $netlist] $cell {} blest::summing::break_element]
    set folder [file normalize $folder]
    set copy [file join $folder $cell.summing.spice]
    set gates {}
    foreach break [dict get $broken breaks] {
        lappend gates "[dict get $break piece]: [join [dict get $break devices] {, }]"
    }
    blest::write_file $copy "* Written by bin/blest summing $kit from $netlist, Gmf gates at AC ground ([join $gates {; }])\n[dict get $broken text]\n"

    # one run per tracking channel and input level
    set jobs {}
    set runs {}
    foreach channel {a b} held {b a} clock {{{vdd}} 0} {
        foreach level $levels {
            set run [file join $folder summing_${channel}_$level]
            set deck [deck $template [file normalize $header] $copy $level $clock $held \
                "channel $channel tracking at $level uA, written by bin/blest summing $kit"]
            lappend jobs [list $run $deck]
            lappend runs [dict create channel $channel level $level folder $run]
        }
    }
    blest::spice::run_many $jobs $blest::spice::workers
    return [collect $runs]
}

proc blest::summing::collect {runs} {
    set results {}
    foreach run $runs {
        try {
            set figures [measure [file join [dict get $run folder] summing.dat]]
        } trap BLEST {message} {
            blest::fail "channel [dict get $run channel] tracking at [dict get $run level] uA: $message"
        }
        lappend results [dict merge $run $figures]
    }
    return $results
}

proc blest::summing::deck {template header netlist level clock held note} {
    foreach needed [list "{input_current}" "{clock_level}" "{held}"] {
        if {[string first $needed $template] < 0} {
            blest::fail "the summing template does not use $needed"
        }
    }
    set lines [split [string map [list "{held}" $held] $template] \n]
    return [join [linsert $lines 1 "* $note" \
        ".include $header" \
        ".include $netlist" \
        ".param input_current=${level}u clock_level=$clock"] \n]
}

# RESULTS

proc blest::summing::measure {path} {
    variable agreement
    set data [blest::loop::read_data $path]
    if {![dict exists $data vectors v(iin)]} {
        blest::fail "$path has no vector v(iin)"
    }
    lassign [dict get $data vectors v(iin)] reals imaginaries
    set frequencies [dict get $data frequencies]

    set readings {}
    foreach index {0 1} {
        lappend readings [resistance [lindex $frequencies $index] \
            [lindex $reals $index] [lindex $imaginaries $index]]
    }
    lassign $readings low next
    if {abs($next - $low) > $agreement * $low} {
        blest::fail [format "%s: %s ohm at %s Hz but %s ohm at %s Hz, so iin does not look like a resistance" \
            $path [blest::format_number $low] [blest::format_number [lindex $frequencies 0]] \
            [blest::format_number $next] [blest::format_number [lindex $frequencies 1]]]
    }
    return [dict create resistance_ohm $low frequency_hz [lindex $frequencies 0] \
        next_ohm $next next_hz [lindex $frequencies 1] \
        magnitude_ohm [expr {hypot([lindex $reals 0], [lindex $imaginaries 0])}]]
}

# 1 / Re(1 / Z) for Z = real + j imaginary.
proc blest::summing::resistance {frequency real imaginary} {
    set size [expr {$real * $real + $imaginary * $imaginary}]
    if {$size == 0 || $real <= 0} {
        blest::fail [format "the real part of the impedance at iin is %s ohm at %s Hz, so it has no resistance to ground" \
            [blest::format_number $real] [blest::format_number $frequency]]
    }
    return [expr {$size / $real}]
}

# REPORT
# Only the figure carries "=".  The channel and level of the least go in a
# line of their own, because signoff would judge "name = a" as a figure.
proc blest::summing::report {results} {
    set lines {}
    foreach result $results {
        dict with result {
            lappend lines [format "channel %s tracking at %s uA: %.3f kohm at %g Hz (%.3f kohm at %.4g Hz, |Z| %.3f kohm)" \
                $channel $level [expr {$resistance_ohm / 1e3}] $frequency_hz \
                [expr {$next_ohm / 1e3}] $next_hz [expr {$magnitude_ohm / 1e3}]]
        }
    }
    set least [blest::loop::least $results resistance_ohm]
    lappend lines \
        "least: channel [dict get $least channel] tracking at [dict get $least level] uA" \
        "resistance_kohm = [blest::format_number [expr {[dict get $least resistance_ohm] / 1e3}]]"
    return $lines
}
