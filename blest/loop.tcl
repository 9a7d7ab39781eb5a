namespace eval blest::loop {
    variable net fb          ;# Gmf input, driven by the feedback-select gates
}

# TRACK LOOP
# The loop is cut where the follower output drives the Gmf gate.  Every gate
# on fb, or on any of its resistance pieces fb__*, is moved to a new node
# loop_PIECE and fed back through "vloop_PIECE loop_PIECE PIECE dc 0 ac 1",
# so the bias point is unchanged and T = -v(PIECE) / v(loop_PIECE).

proc blest::loop::environment {} {
    return [blest::bench_environment loop]
}

proc blest::loop::run {kit netlist header folder} {
    set spec [blest::load_data [file join $blest::root spec th.tcl] spec]
    set cell [dict get $spec cell]
    set full [dict get $spec full_scale_ua]
    set levels [list 0 [format %g [expr {$full / 2.0}]] [format %g $full]]
    set template [blest::read_file [file join $blest::root benches $kit loop.sp]]
    set instance [instance $template $cell]
    if {![file readable $header]} {
        blest::fail "cannot read the model header $header"
    }

    # broken copy
    set broken [cut [blest::read_file $netlist] $cell]
    set folder [file normalize $folder]
    set copy [file join $folder $cell.loop.spice]
    blest::write_file $copy "* Written by bin/blest loop $kit from $netlist, track loop broken at the Gmf gate\n[dict get $broken text]\n"
    set vectors {}
    foreach break [dict get $broken breaks] {
        lappend vectors "v($instance.[dict get $break piece])" "v($instance.[dict get $break node])"
    }

    # one run per channel and input level
    set jobs {}
    set runs {}
    foreach channel {a b} clock {{{vdd}} 0} {
        foreach level $levels {
            set run [file join $folder loop_${channel}_$level]
            set deck [deck $template [file normalize $header] $copy $level $clock $vectors \
                "channel $channel tracking at $level uA, written by bin/blest loop $kit"]
            lappend jobs [list $run $deck]
            lappend runs [dict create channel $channel level $level folder $run]
        }
    }
    blest::spice::run_many $jobs $blest::spice::workers

    set results {}
    foreach run $runs {
        set data [read_data [file join [dict get $run folder] loop.dat]]
        lappend results [dict merge $run \
            [measure $data $instance [dict get $run channel] [dict get $broken breaks]]]
    }
    return $results
}

# The instance of the cell in the template, so the probes follow its name.
proc blest::loop::instance {template cell {bench loop}} {
    foreach card [cards $template] {
        set words [string tolower [words $card]]
        if {[string match x* [lindex $words 0]] && [lindex $words end] eq [string tolower $cell]} {
            return [lindex $words 0]
        }
    }
    blest::fail "the $bench template has no instance of $cell"
}

proc blest::loop::deck {template header netlist level clock vectors note} {
    foreach needed [list "{input_current}" "{clock_level}" "\$breaks"] {
        if {[string first $needed $template] < 0} {
            blest::fail "the loop template does not use $needed"
        }
    }
    set lines [split $template \n]
    set control [lsearch -regexp -nocase $lines {^\s*\.control\s*$}]
    if {$control < 0} {
        blest::fail "the loop template has no .control line"
    }
    set lines [linsert $lines [expr {$control + 1}] "set breaks = ( $vectors )"]
    return [join [linsert $lines 1 "* $note" \
        ".include $header" \
        ".include $netlist" \
        ".param input_current=${level}u clock_level=$clock"] \n]
}

# NETLIST CARDS
# Continuation lines are joined to their card.  Comments and blank lines stay
# as they are.
proc blest::loop::cards {text} {
    set cards {}
    set last -1
    foreach line [split [string map {\r {}} $text] \n] {
        if {[regexp {^\s*\+(.*)$} $line -> rest]} {
            if {$last < 0} {
                blest::fail "netlist continuation line without a card: '$line'"
            }
            lset cards $last "[lindex $cards $last] $rest"
            continue
        }
        lappend cards $line
        if {![regexp {^\s*(\*|$)} $line]} {
            set last [expr {[llength $cards] - 1}]
        }
    }
    return $cards
}

proc blest::loop::words {card} {
    regsub -all {\s*=\s*} [string trim $card] = card
    return [regexp -all -inline {\S+} $card]
}

# Subcircuit name -> pins, the index of its .ends card, and its device cards.
proc blest::loop::subcircuits {cards} {
    set found [dict create]
    set name {}
    set index -1
    foreach card $cards {
        incr index
        set words [string tolower [words $card]]
        set keyword [lindex $words 0]
        if {$keyword eq ".subckt"} {
            if {$name ne ""} {
                blest::fail "subcircuit [lindex $words 1] is defined inside $name"
            }
            set name [lindex $words 1]
            if {[dict exists $found $name]} {
                blest::fail "subcircuit $name is defined twice"
            }
            set pins {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0 || $word eq "params:"} {
                    break
                }
                lappend pins $word
            }
            dict set found $name [dict create pins $pins ends {} devices {}]
        } elseif {$keyword eq ".ends"} {
            if {$name eq ""} {
                blest::fail ".ends without .subckt at netlist card [expr {$index + 1}]"
            }
            dict set found $name ends $index
            set name {}
        } elseif {$name ne "" && [regexp {^[a-z]} $keyword]} {
            dict with found $name {
                lappend devices $index
            }
        }
    }
    if {$name ne ""} {
        blest::fail "subcircuit $name has no .ends"
    }
    return $found
}

# Node positions of a device card with their roles: gate, other, or
# {pin SUBCIRCUIT INDEX} for an instance of a subcircuit of the netlist.  A
# linear controlled source senses without drawing current, so its sensing
# nodes count as gates.  Every word of an unknown element counts as a node,
# which keeps it out of the cut.
proc blest::loop::terminals {words subcircuits} {
    set words [string tolower $words]
    set roles {}
    switch -- [string index [lindex $words 0] 0] {
        m {
            set roles {1 other 2 gate 3 other 4 other}
        }
        x {
            set nodes {}
            foreach word [lrange $words 1 end] {
                if {[string first = $word] >= 0 || $word eq "params:"} {
                    break
                }
                lappend nodes $word
            }
            set model [lindex $nodes end]
            set nodes [lrange $nodes 0 end-1]
            if {[dict exists $subcircuits $model]} {
                set count [llength [dict get $subcircuits $model pins]]
                if {[llength $nodes] != $count} {
                    blest::fail "[lindex $words 0] has [llength $nodes] nodes, but $model has $count pins"
                }
                for {set pin 0} {$pin < $count} {incr pin} {
                    lappend roles [expr {$pin + 1}] [list pin $model $pin]
                }
            } elseif {[string match *fet* $model] && [llength $nodes] == 4} {
                set roles {1 other 2 gate 3 other 4 other}
            } else {
                for {set position 1} {$position <= [llength $nodes]} {incr position} {
                    lappend roles $position other
                }
            }
        }
        e - g {
            if {[linear $words]} {
                set roles {1 other 2 other 3 gate 4 gate}
            }
        }
    }
    if {$roles eq ""} {
        for {set position 1} {$position < [llength $words]} {incr position} {
            lappend roles $position other
        }
    }
    return $roles
}

proc blest::loop::linear {words} {
    if {[llength $words] < 6} {
        return 0
    }
    foreach word [lrange $words 1 4] {
        if {[regexp {[=(){}]} $word] || $word in {poly value vol cur table}} {
            return 0
        }
    }
    return 1
}

# A pin is cut only when everything behind it, down the hierarchy, has it on
# a gate.  A pin that reaches a source or a drain is the driving side.
proc blest::loop::gate_pin {cards subcircuits name index {depth 0}} {
    if {$depth > 50} {
        blest::fail "subcircuit $name is nested more than 50 levels deep"
    }
    set net [lindex [dict get $subcircuits $name pins] $index]
    set gates 0
    foreach card [dict get $subcircuits $name devices] {
        set words [words [lindex $cards $card]]
        foreach {position role} [terminals $words $subcircuits] {
            if {[string tolower [lindex $words $position]] ne $net} {
                continue
            }
            switch -- [lindex $role 0] {
                gate {
                    incr gates
                }
                pin {
                    lassign $role -> inner pin
                    if {![gate_pin $cards $subcircuits $inner $pin [expr {$depth + 1}]]} {
                        return 0
                    }
                    incr gates
                }
                default {
                    return 0
                }
            }
        }
    }
    return [expr {$gates > 0}]
}

# Cards that join the gate side loop_PIECE back to PIECE: a series source
# that carries the AC signal and keeps the bias point.
proc blest::loop::series_source {piece} {
    return [list "vloop_$piece loop_$piece $piece dc 0 ac 1"]
}

# The netlist with the loop broken in cell, and the breaks as a list of
# {piece PIECE node NODE elements NAMES devices {...}}.  The break element is
# a command that takes the piece and returns the cards of the break.
proc blest::loop::cut {text cell {net {}} {element blest::loop::series_source}} {
    if {$net eq ""} {
        set net $blest::loop::net
    }
    set net [string tolower $net]
    set cards [cards $text]
    set subcircuits [subcircuits $cards]
    set cell [string tolower $cell]
    if {![dict exists $subcircuits $cell]} {
        blest::fail "the netlist has no subcircuit $cell"
    }

    set used [dict create]
    foreach pin [dict get $subcircuits $cell pins] {
        dict set used $pin 1
    }
    set moved [dict create]
    foreach index [dict get $subcircuits $cell devices] {
        set words [words [lindex $cards $index]]
        dict set used [string tolower [lindex $words 0]] 1
        set changed 0
        foreach {position role} [terminals $words $subcircuits] {
            set node [string tolower [lindex $words $position]]
            dict set used $node 1
            if {$node ne $net && ![string match ${net}__?* $node]} {
                continue
            }
            switch -- [lindex $role 0] {
                gate {
                    set gate 1
                }
                pin {
                    set gate [gate_pin $cards $subcircuits [lindex $role 1] [lindex $role 2]]
                }
                default {
                    set gate 0
                }
            }
            if {$gate} {
                lset words $position loop_$node
                dict lappend moved $node [lindex $words 0]
                set changed 1
            }
        }
        if {$changed} {
            lset cards $index [join $words]
        }
    }
    if {[dict size $moved] == 0} {
        blest::fail "no gate on net $net or its pieces ${net}__* in $cell, so the loop cannot be broken"
    }

    set added {}
    set breaks {}
    foreach piece [lsort -dictionary [dict keys $moved]] {
        set elements {}
        set parts [{*}$element $piece]
        foreach card $parts {
            lappend elements [string tolower [lindex [words $card] 0]]
        }
        foreach name [concat [list loop_$piece] $elements] {
            if {[dict exists $used $name]} {
                blest::fail "$name is already used in $cell"
            }
        }
        lappend added {*}$parts
        lappend breaks [dict create piece $piece node loop_$piece elements $elements \
            devices [dict get $moved $piece]]
    }
    set cards [linsert $cards [dict get $subcircuits $cell ends] {*}$added]
    return [dict create text [join $cards \n] breaks $breaks]
}

# RESULTS
# wrdata with wr_singlescale and wr_vecnames: a header "frequency NAME NAME
# ...", then the frequency and the real and imaginary part of every vector.
proc blest::loop::read_data {path} {
    set lines [split [string trim [blest::read_file $path]] \n]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set columns [llength $names]
    if {[lindex $names 0] ne "frequency" || $columns < 3 || $columns % 2 == 0} {
        blest::fail "$path: header is not frequency and pairs of vector names: '[lindex $lines 0]'"
    }
    for {set column 1} {$column < $columns} {incr column 2} {
        if {[lindex $names $column] ne [lindex $names $column+1]} {
            blest::fail "$path: column [expr {$column + 1}] is [lindex $names $column+1], not the imaginary part of [lindex $names $column]"
        }
    }

    set rows {}
    set number {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
    foreach line [lrange $lines 1 end] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $columns} {
            blest::fail "$path: line [expr {[llength $rows] + 2}] has [llength $values] values, not $columns"
        }
        foreach value $values {
            if {![regexp $number $value] || abs(double($value)) == Inf} {
                blest::fail "$path: '$value' on line [expr {[llength $rows] + 2}] is not a number"
            }
        }
        lappend rows $values
    }
    if {[llength $rows] < 2} {
        blest::fail "$path: fewer than two frequencies"
    }

    set frequencies {}
    foreach row $rows {
        set frequency [lindex $row 0]
        if {$frequencies ne "" && $frequency <= [lindex $frequencies end]} {
            blest::fail "$path: frequency $frequency does not rise"
        }
        lappend frequencies $frequency
    }
    set vectors [dict create]
    for {set column 1} {$column < $columns} {incr column 2} {
        set reals {}
        set imaginaries {}
        foreach row $rows {
            lappend reals [lindex $row $column]
            lappend imaginaries [lindex $row $column+1]
        }
        dict set vectors [lindex $names $column] [list $reals $imaginaries]
    }
    return [dict create frequencies $frequencies vectors $vectors]
}

proc blest::loop::vector {data name} {
    if {![dict exists $data vectors $name]} {
        blest::fail "no vector $name in the loop results"
    }
    return [dict get $data vectors $name]
}

# Gain at the lowest frequency, and the least phase margin over the breaks.
proc blest::loop::measure {data instance channel breaks} {
    lassign [vector $data "v($instance.vh_$channel)"] vh_real vh_imaginary
    lassign [vector $data "v($instance.g$channel)"] g_real g_imaginary
    set gain [gain_db [lindex $vh_real 0] [lindex $vh_imaginary 0] \
        [lindex $g_real 0] [lindex $g_imaginary 0]]

    set margins {}
    foreach break $breaks {
        set piece [dict get $break piece]
        lassign [vector $data "v($instance.$piece)"] x_real x_imaginary
        lassign [vector $data "v($instance.[dict get $break node])"] y_real y_imaginary
        set reals {}
        set imaginaries {}
        foreach xr $x_real xi $x_imaginary yr $y_real yi $y_imaginary {
            set size [expr {$yr * $yr + $yi * $yi}]
            if {$size == 0} {
                blest::fail "the gate side of the break at $piece carries no signal"
            }
            lappend reals [expr {-($xr * $yr + $xi * $yi) / $size}]
            lappend imaginaries [expr {-($xi * $yr - $xr * $yi) / $size}]
        }
        set margin [margin [dict get $data frequencies] $reals $imaginaries]
        lappend margins [dict merge $margin [dict create piece $piece]]
    }
    return [dict merge [least $margins margin_deg] [dict create gain_db $gain]]
}

# NUMBERS

proc blest::loop::gain_db {out_real out_imaginary in_real in_imaginary} {
    set input [expr {hypot($in_real, $in_imaginary)}]
    set output [expr {hypot($out_real, $out_imaginary)}]
    if {$input == 0 || $output == 0} {
        blest::fail "integrator gain is undefined: |vh| = $output, |g| = $input"
    }
    return [expr {20 * log10($output / $input)}]
}

# Phases in degrees, unwrapped from the first one.
proc blest::loop::unwrap {phases} {
    set unwrapped {}
    set offset 0.0
    foreach phase $phases {
        set value [expr {$phase + $offset}]
        if {$unwrapped ne ""} {
            set previous [lindex $unwrapped end]
            while {$value - $previous > 180} {
                set value [expr {$value - 360}]
                set offset [expr {$offset - 360}]
            }
            while {$value - $previous <= -180} {
                set value [expr {$value + 360}]
                set offset [expr {$offset + 360}]
            }
        }
        lappend unwrapped $value
    }
    return $unwrapped
}

# The first frequency where the magnitude falls through 1, interpolated on
# log scales, and the phase there.
proc blest::loop::crossing {frequencies magnitudes phases} {
    if {[lindex $magnitudes 0] < 1} {
        blest::fail "loop gain is [blest::format_number [lindex $magnitudes 0]] at [blest::format_number [lindex $frequencies 0]] Hz, under 1 at the lowest frequency"
    }
    for {set index 1} {$index < [llength $magnitudes]} {incr index} {
        if {[lindex $magnitudes $index] >= 1} {
            continue
        }
        set low [expr {log10([lindex $magnitudes $index-1])}]
        set high [expr {log10(max([lindex $magnitudes $index], 1e-300))}]
        set fraction [expr {$low / ($low - $high)}]
        set f0 [lindex $frequencies $index-1]
        set f1 [lindex $frequencies $index]
        set p0 [lindex $phases $index-1]
        set p1 [lindex $phases $index]
        return [list [expr {$f0 * pow($f1 / $f0, $fraction)}] [expr {$p0 + $fraction * ($p1 - $p0)}]]
    }
    blest::fail "loop gain stays above 1 up to [blest::format_number [lindex $frequencies end]] Hz"
}

# A loop that is not negative feedback at the lowest frequency (phase outside
# -180 to +45 degrees there) would unwrap to a margin near 270 or 360, so it
# fails instead.
proc blest::loop::margin {frequencies reals imaginaries} {
    set magnitudes {}
    set phases {}
    foreach real $reals imaginary $imaginaries {
        lappend magnitudes [expr {hypot($real, $imaginary)}]
        lappend phases [expr {atan2($imaginary, $real) * 180 / acos(-1)}]
    }
    set phases [unwrap $phases]
    set start [lindex $phases 0]
    if {!($start > -180 && $start <= 45)} {
        blest::fail "loop gain phase is [blest::format_number $start] deg at [blest::format_number [lindex $frequencies 0]] Hz, so the loop is not negative feedback there"
    }
    lassign [crossing $frequencies $magnitudes $phases] frequency phase
    return [dict create margin_deg [expr {180 + $phase}] crossover_hz $frequency]
}

proc blest::loop::least {entries key} {
    if {$entries eq ""} {
        blest::fail "no results to take the least $key from"
    }
    set least [lindex $entries 0]
    foreach entry [lrange $entries 1 end] {
        if {[dict get $entry $key] < [dict get $least $key]} {
            set least $entry
        }
    }
    return $least
}

# REPORT
# Run lines carry no "=", so signoff reads only the three figures.
proc blest::loop::report {results} {
    set lines {}
    foreach result $results {
        dict with result {
            lappend lines [format "channel %s at %s uA: gain %.2f dB, phase margin %.2f deg at %.4g MHz (break at %s)" \
                $channel $level $gain_db $margin_deg [expr {$crossover_hz / 1e6}] $piece]
        }
    }
    set gain [least $results gain_db]
    set margin [least $results margin_deg]
    lappend lines \
        "gain_db = [blest::format_number [dict get $gain gain_db]]" \
        "phase_margin_deg = [blest::format_number [dict get $margin margin_deg]]" \
        "crossover_mhz = [blest::format_number [expr {[dict get $margin crossover_hz] / 1e6}]]"
    return $lines
}
