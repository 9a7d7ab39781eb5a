package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases hold]
set auto_path [linsert $auto_path 0 [file dirname $here]]
package require blest

proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    return [list [dict get $options -errorcode] $message]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] blest-hold-[pid]]
file delete -force $scratch
file mkdir $scratch

# TOY LOOP
# T = fu / (j f) / (1 + j f / fp) at 25 points a decade from 1 kHz to 10 GHz,
# as the bench sweeps.  fu and fp give a phase margin in degrees with the
# crossover at 113 MHz.
proc pole_for {degrees} {
    set ratio [expr {tan((90 - $degrees) * acos(-1) / 180)}]
    return [list [expr {1.13e8 * sqrt(1 + $ratio * $ratio)}] [expr {1.13e8 / $ratio}]]
}

proc loop_gain {fu fp {sign 1}} {
    set frequencies {}
    set gains {}
    for {set step 0} {$step <= 175} {incr step} {
        set f [expr {1e3 * pow(10, $step / 25.0)}]
        set magnitude [expr {$sign * $fu / $f / sqrt(1 + ($f / $fp) ** 2)}]
        set phase [expr {-acos(0) - atan($f / $fp)}]
        lappend frequencies $f
        lappend gains [list [expr {$magnitude * cos($phase)}] [expr {$magnitude * sin($phase)}]]
    }
    return [list $frequencies $gains]
}

proc add {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc over {a b} {
    return [blest::hold::divide $a $b "division by zero in the toy"]
}

# Both injections into a loop of gain T whose gate side loads the break: the
# g side is C + Cp driven by vh, the gate side Cg, and load = Cg / (C + Cp).
# The g side's open-circuit gain is then A = T (1 + load), and
#   voltage injection: v(y) = 1 / (1 + A + load), v(x) = v(y) - 1
#   current injection: ix = (1 + A) / (1 + A + load)
# so Tv = A + load and Ti = (1 + A) / load, and T = (Tv Ti - 1) / (Tv + Ti + 2).
proc injections {frequencies gains load} {
    set x {}
    set y {}
    set current {}
    foreach gain $gains {
        set a [list [expr {[lindex $gain 0] * (1 + $load)}] [expr {[lindex $gain 1] * (1 + $load)}]]
        set sum [add $a [list [expr {1 + $load}] 0]]
        set vy [over {1 0} $sum]
        lappend y $vy
        lappend x [add $vy {-1 0}]
        lappend current [over [add $a {1 0}] $sum]
    }
    return [dict create frequencies $frequencies x $x y $y current $current]
}

proc columns {pairs} {
    set reals {}
    set imaginaries {}
    foreach pair $pairs {
        lappend reals [lindex $pair 0]
        lappend imaginaries [lindex $pair 1]
    }
    return [list $reals $imaginaries]
}

proc toy_gain {toy} {
    return [blest::hold::double_injection [dict get $toy frequencies] \
        {*}[columns [dict get $toy x]] {*}[columns [dict get $toy y]] {*}[columns [dict get $toy current]]]
}

proc toy_margin {toy} {
    return [blest::loop::margin {*}[toy_gain $toy]]
}

# A run folder as ngspice leaves it: both result files and the log values.
proc write_run {folder toy channel {tracked 0.872} {held 0.872}} {
    file mkdir $folder
    set lines [list [format " frequency       v(xdut.g%s) v(xdut.g%s) v(xdut.hold_g%s) v(xdut.hold_g%s)" \
        $channel $channel $channel $channel]]
    foreach f [dict get $toy frequencies] x [dict get $toy x] y [dict get $toy y] {
        lappend lines [format " %.8e %.8e %.8e %.8e %.8e " $f {*}$x {*}$y]
    }
    blest::write_file [file join $folder voltage.dat] "[join $lines \n]\n"
    set lines [list " frequency       i(vbreak_$channel) i(vbreak_$channel)"]
    foreach f [dict get $toy frequencies] current [dict get $toy current] {
        lappend lines [format " %.8e %.8e %.8e " $f {*}$current]
    }
    blest::write_file [file join $folder current.dat] "[join $lines \n]\n"
    blest::write_file [file join $folder ngspice.log] \
        "tracked_vh = $tracked\nvri = 5.2e-01\nheld_vh = $held\n"
    return [dict create channel $channel level 128 folder $folder]
}

proc figures {lines} {
    set figures {}
    foreach line $lines {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# Cards of a cut netlist that differ from the original, by device name.
proc changed {original cut} {
    set before [blest::loop::cards $original]
    set after [lrange [blest::loop::cards $cut] 0 [llength $before]-1]
    set names {}
    foreach old $before new $after {
        if {$old ne $new} {
            lappend names [lindex $new 0]
        }
    }
    return $names
}

# DOUBLE INJECTION

test hold-1.1 {double injection gives back T of a toy whose gate side loads the break} -body {
    lassign [loop_gain {*}[pole_for 62]] frequencies gains
    lassign [toy_gain [injections $frequencies $gains 0.4]] -> reals imaginaries
    set worst 0
    foreach gain $gains real $reals imaginary $imaginaries {
        lassign $gain expected_real expected_imaginary
        set error [expr {hypot($real - $expected_real, $imaginary - $expected_imaginary) \
            / hypot($expected_real, $expected_imaginary)}]
        set worst [expr {max($worst, $error)}]
    }
    expr {$worst < 1e-9}
} -result 1

test hold-1.2 {the loaded toy's margin, against voltage injection alone} -body {
    lassign [loop_gain {*}[pole_for 62]] frequencies gains
    set toy [injections $frequencies $gains 0.4]
    set voltage {}
    foreach x [dict get $toy x] y [dict get $toy y] {
        lappend voltage [over [list [expr {-[lindex $x 0]}] [expr {-[lindex $x 1]}]] $y]
    }
    set alone [dict get [blest::loop::margin $frequencies {*}[columns $voltage]] margin_deg]
    list [near [dict get [toy_margin $toy] margin_deg] 62 0.05] [expr {$alone > 65}]
} -result {1 1}

test hold-1.3 {a gate side that draws no current reads as voltage injection alone} -body {
    lassign [loop_gain {*}[pole_for 62]] frequencies gains
    set toy [injections $frequencies $gains 0.0]
    list [lindex [dict get $toy current] 0] [near [dict get [toy_margin $toy] margin_deg] 62 0.05]
} -result {{1.0 0.0} 1}

test hold-1.4 {no current into the g side fails} -body {
    failure {blest::hold::double_injection {1e3 2e3} {-1 -1} {0 0} {1 1} {0 0} {0 0} {0 0}}
} -result {BLEST {no current flows into the g side at 1000 Hz under current injection}}

test hold-1.5 {no signal on the gate side fails} -body {
    failure {blest::hold::double_injection {1e3 2e3} {-1 -1} {0 0} {0 1} {0 0} {0.5 0.5} {0 0}}
} -result {BLEST {the gate side carries no signal at 1000 Hz under voltage injection}}

# MARGIN AND FIGURES

test hold-2.1 {a hold loop just past 60 degrees prints above 60} -body {
    lassign [loop_gain {*}[pole_for 60.3]] frequencies gains
    set run [write_run [file join $scratch past] [injections $frequencies $gains 0.4] a]
    set figures [figures [blest::hold::report [list [blest::hold::measure $run xdut]]]]
    list [expr {[dict get $figures margin_deg] > 60}] [near [dict get $figures margin_deg] 60.3 0.05] \
        [near [dict get $figures crossover_mhz] 113 0.5]
} -result {1 1 1}

test hold-2.2 {a hold loop just under 60 degrees prints below 60} -body {
    lassign [loop_gain {*}[pole_for 59.7]] frequencies gains
    set run [write_run [file join $scratch under] [injections $frequencies $gains 0.4] b]
    set figures [figures [blest::hold::report [list [blest::hold::measure $run xdut]]]]
    list [expr {[dict get $figures margin_deg] < 60}] [near [dict get $figures margin_deg] 59.7 0.05]
} -result {1 1}

test hold-2.3 {positive feedback at the lowest frequency fails, naming the run} -body {
    lassign [loop_gain {*}[pole_for 62] -1] frequencies gains
    set run [write_run [file join $scratch positive] [injections $frequencies $gains 0.4] a]
    failure {blest::hold::measure $run xdut}
} -match glob -result {BLEST {channel a held at 128 uA, run positive: loop gain phase is * deg at 1000 Hz, so the loop is not negative feedback there}}

test hold-2.4 {a loop that never falls through 1 fails} -body {
    lassign [loop_gain 1e13 1e16] frequencies gains
    set run [write_run [file join $scratch above] [injections $frequencies $gains 0.4] a]
    failure {blest::hold::measure $run xdut}
} -result {BLEST {channel a held at 128 uA, run above: loop gain stays above 1 up to 1e+10 Hz}}

test hold-2.5 {the worst of six, in both orders, with its own crossover} -body {
    set results {}
    foreach channel {a a a b b b} level {0 128 256 0 128 256} margin {70 68 66 64.5 64 65} crossover {3e8 3.1e8 3.2e8 3.3e8 3.4e8 3.5e8} {
        lappend results [dict create channel $channel level $level margin_deg $margin crossover_hz $crossover \
            gain_margin_db 12 held_vh 0.5 tracked_vh 0.5]
    }
    list [lrange [blest::hold::report $results] end-1 end] [lrange [blest::hold::report [lreverse $results]] end-1 end]
} -result {{{margin_deg = 64} {crossover_mhz = 340}} {{margin_deg = 64} {crossover_mhz = 340}}}

test hold-2.6 {two unequal margins, in both orders} -body {
    set low {channel b level 0 margin_deg 59.9 crossover_hz 3e8 gain_margin_db 12 held_vh 0.5 tracked_vh 0.5}
    set high {channel a level 256 margin_deg 60.1 crossover_hz 2e8 gain_margin_db 12 held_vh 0.4 tracked_vh 0.4}
    list [lindex [blest::hold::report [list $low $high]] end-1] [lindex [blest::hold::report [list $high $low]] end-1]
} -result {{margin_deg = 59.9} {margin_deg = 59.9}}

test hold-2.7 {run lines carry no "=", so only the figures are read} -body {
    set lines [blest::hold::report {{channel a level 128 margin_deg 62 crossover_hz 3e8 gain_margin_db 9.5 held_vh 0.43 tracked_vh 0.43}
        {channel b level 0 margin_deg 63 crossover_hz 3e8 gain_margin_db Inf held_vh 0.5 tracked_vh 0.5}}]
    list [lsearch -all [lrange $lines 0 end-2] *=*] [lrange $lines 0 1]
} -result {{} {{channel a held at 128 uA: margin 62.00 deg at 300 MHz, gain margin 9.50 dB, held vh 430.00 mV (tracked 430.00 mV)} {channel b held at 0 uA: margin 63.00 deg at 300 MHz, gain margin none up to the sweep's end, held vh 500.00 mV (tracked 500.00 mV)}}}

test hold-2.8 {no results fail} -body {
    failure {blest::hold::report {}}
} -result {BLEST {no results to take the least margin_deg from}}

# GAIN MARGIN
# T = fu / (j f) / (1 + j f / fp)^2 reaches -180 deg at f = fp, where
# |T| = (fu / fp) / 2: with fu = 100 MHz and fp = 300 MHz that is 1/6, a
# gain margin of 20 log10 6 = 15.56 dB.  With one pole it never gets there.

proc two_pole_gain {fu fp} {
    set frequencies {}
    set reals {}
    set imaginaries {}
    for {set step 0} {$step <= 175} {incr step} {
        set f [expr {1e3 * pow(10, $step / 25.0)}]
        set magnitude [expr {$fu / $f / (1 + ($f / $fp) ** 2)}]
        set phase [expr {-acos(0) - 2 * atan($f / $fp)}]
        lappend frequencies $f
        lappend reals [expr {$magnitude * cos($phase)}]
        lappend imaginaries [expr {$magnitude * sin($phase)}]
    }
    return [list $frequencies $reals $imaginaries]
}

test hold-7.1 {gain margin of a loop with two poles past its integrator against the hand figure} -body {
    set gain [two_pole_gain 1e8 3e8]
    set crossover [dict get [blest::loop::margin {*}$gain] crossover_hz]
    near [blest::hold::gain_margin {*}$gain $crossover] 15.563 0.05
} -result 1

test hold-7.2 {a loop whose phase never reaches -180 deg has no gain margin limit} -body {
    lassign [loop_gain {*}[pole_for 62]] frequencies gains
    blest::hold::gain_margin $frequencies {*}[columns $gains] 1.13e8
} -result Inf

test hold-7.3 {a lower second pole gives the smaller gain margin} -body {
    set near [two_pole_gain 1e8 2e8]
    set far [two_pole_gain 1e8 4e8]
    set margins [lmap gain [list $near $far] {
        blest::hold::gain_margin {*}$gain [dict get [blest::loop::margin {*}$gain] crossover_hz]
    }]
    list [near [lindex $margins 0] 12.04 0.05] [near [lindex $margins 1] 18.06 0.05]
} -result {1 1}

# RESULT FILES

proc good_run {name} {
    lassign [loop_gain {*}[pole_for 62]] frequencies gains
    return [write_run [file join $::scratch files $name] [injections $frequencies $gains 0.4] a]
}

test hold-3.1 {a missing result file fails} -body {
    set run [good_run missing]
    file delete [file join [dict get $run folder] current.dat]
    failure {blest::hold::measure $run xdut}
} -match glob -result {BLEST {channel a held at 128 uA, run missing: cannot read */missing/current.dat}}

test hold-3.2 {a garbled result file fails} -body {
    set run [good_run garbled]
    file copy -force [file join $cases garbled.dat] [file join [dict get $run folder] voltage.dat]
    failure {blest::hold::measure $run xdut}
} -match glob -result {BLEST {channel a held at 128 uA, run garbled: */garbled/voltage.dat: line 3 has 4 values, not 5}}

test hold-3.3 {result files at different frequencies fail} -body {
    set run [good_run shifted]
    set path [file join [dict get $run folder] current.dat]
    blest::write_file $path [regsub {\n 1.00000000e\+03 } [blest::read_file $path] "\n 1.00100000e+03 "]
    failure {blest::hold::measure $run xdut}
} -match glob -result {BLEST {channel a held at 128 uA, run shifted: */voltage.dat and */current.dat are not at the same frequencies}}

test hold-3.4 {a result file of the other channel fails, naming the file} -body {
    set run [good_run other]
    failure {blest::hold::measure [dict replace $run channel b] xdut}
} -match glob -result {BLEST {channel b held at 128 uA, run other: */other/voltage.dat: no vector v(xdut.gb) in the loop results}}

test hold-3.5 {a missing log value fails} -body {
    set run [good_run value]
    blest::write_file [file join [dict get $run folder] ngspice.log] "tracked_vh = 0.872\nvri = 0.52\n"
    failure {blest::hold::measure $run xdut}
} -match glob -result {BLEST {channel a held at 128 uA, run value: */value/ngspice.log has no value held_vh}}

test hold-3.6 {a garbled log value fails} -body {
    set run [good_run logged]
    blest::write_file [file join [dict get $run folder] ngspice.log] "tracked_vh = 0.872\nvri = 0.52\nheld_vh = 8.72e-01.3\n"
    failure {blest::hold::measure $run xdut}
} -result {BLEST {channel a held at 128 uA, run logged: ngspice value held_vh is '8.72e-01.3', not a number}}

test hold-3.7 {a held level just inside 1 mV of the tracked one passes, just outside fails} -body {
    lassign [loop_gain {*}[pole_for 62]] frequencies gains
    set toy [injections $frequencies $gains 0.4]
    set inside [blest::hold::measure [write_run [file join $scratch inside] $toy a 0.872 0.87291] xdut]
    list [near [dict get $inside margin_deg] 62 0.05] \
        [failure {blest::hold::measure [write_run [file join $scratch outside] $toy a 0.872 0.87091] xdut}]
} -result {1 {BLEST {channel a held at 128 uA, run outside: held vh is 870.910 mV, -1.090 mV off the tracked level 872.000 mV}}}

# CUT

test hold-4.1 {schematic: the integrator gets a copy with its pair gate on an extra pin} -body {
    set text [blest::read_file [file join $cases hierarchical.spice]]
    set cut [blest::hold::cut $text th_pingpong {ga hold_ga gb hold_gb}]
    set lines [split [dict get $cut text] \n]
    list [dict get $cut moved] [changed $text [dict get $cut text]] \
        [lsearch -inline -regexp $lines {^xia }] [lsearch -inline -regexp $lines {^\.subckt th_integ__hold_g }] \
        [lsearch -inline -all -regexp $lines {^xpair1 }] [llength [lsearch -all -regexp $lines {^\.subckt th_integ__hold_g }]]
} -result {{ga xia/xpair1 gb xib/xpair1} {xia xib} {xia ga vh_a vri vbp vdd vss hold_ga th_integ__hold_g} {.subckt th_integ__hold_g g vh vri vbp vdd vss hold_g} {{xpair1 d g s vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4} {xpair1 d hold_g s vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4}} 1}

test hold-4.2 {schematic: the hold capacitors and the steering switch stay on g} -body {
    set cut [blest::hold::cut [blest::read_file [file join $cases hierarchical.spice]] th_pingpong {ga hold_ga gb hold_gb}]
    set lines [split [dict get $cut text] \n]
    set copy [lrange $lines [lsearch -regexp $lines {^\.subckt th_integ__hold_g }] end]
    list [lsearch -inline -all -regexp $copy {^xhold}] [lsearch -inline -regexp $lines {^xsa }]
} -result {{{xhold1 g vh sky130_fd_pr__cap_mim_m3_1 w=10 l=10} {xhold2 g vh sky130_fd_pr__cap_mim_m3_1 w=10 l=10}} {xsa iin ga trk_a trk_a_n vdd vss th_steer}}

test hold-4.3 {extracted: the fingers on two pieces go to one node, diffusion and capacitors stay} -body {
    set text [blest::read_file [file join $cases flat_rc.spice]]
    set cut [blest::hold::cut $text th_pingpong {ga hold_ga gb hold_gb}]
    list [dict get $cut moved] [changed $text [dict get $cut text]] \
        [lsearch -inline -all -regexp [split [dict get $cut text] \n] {hold_g}]
} -result {{ga {X179 X200} gb X80} {X179 X200 X80} {{X179 xia_s__a_11983_20112t12 hold_ga xia_d__a_8748_16072t6 vdd sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=0.5} {X200 xia_d__a_8748_16072t7 hold_ga xia_s__a_11983_20112t14 vdd sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.58 as=1.45 ps=10.29 w=10 l=0.5} {X80 xib_s__a_10703_20112t14 hold_gb xib_d__a_10028_16072t6 vdd sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=0.5}}}

test hold-4.4 {a pin that reaches a gate and a capacitor through two levels is split at both} -body {
    set text ".subckt inner g d\nm1 d g 0 0 nmos\nc1 g d 1p\n.ends\n.subckt outer p q\nx1 p q inner\nc2 p 0 1p\n.ends\n.subckt th_pingpong a\nxo ga a outer\nc3 ga 0 1p\n.ends"
    set lines [split [dict get [blest::hold::cut $text th_pingpong {ga hold_ga}] text] \n]
    lsearch -inline -all -regexp $lines {hold}
} -result {{xo ga a hold_ga outer__hold_p} {.subckt inner__hold_g g d hold_g} {m1 d hold_g 0 0 nmos} {.ends inner__hold_g} {.subckt outer__hold_p p q hold_p} {x1 p q hold_p inner__hold_g} {.ends outer__hold_p}}

test hold-4.5 {a net without a gate fails} -body {
    failure {blest::hold::cut ".subckt th_pingpong a\nc1 ga a 1p\nm1 ga a 0 0 nmos\nm2 gb gb 0 0 nmos\n.ends" th_pingpong {ga hold_ga gb hold_gb}}
} -result {BLEST {no gate on net ga or its pieces ga__* in th_pingpong, so the hold loop cannot be broken}}

test hold-4.6 {a cell without the net itself fails} -body {
    failure {blest::hold::cut ".subckt th_pingpong a\nm1 d ga__1 0 0 nmos\n.ends" th_pingpong {ga hold_ga}}
} -result {BLEST {th_pingpong has no node ga to break the hold loop at}}

test hold-4.7 {a gate-side node name that is already used fails} -body {
    failure {blest::hold::cut ".subckt th_pingpong a\nm1 d ga 0 0 nmos\nr1 hold_ga 0 1k\n.ends" th_pingpong {ga hold_ga}}
} -result {BLEST {hold_ga is already used in th_pingpong}}

test hold-4.8 {a copy name that is already taken fails} -body {
    failure {blest::hold::cut ".subckt inner g\nm1 0 g 0 0 nmos\nc1 g 0 1p\n.ends\n.subckt inner__hold_g g\n.ends\n.subckt th_pingpong a\nx1 ga inner\n.ends" th_pingpong {ga hold_ga}}
} -result {BLEST {subcircuit inner__hold_g is already defined, so inner cannot be split}}

test hold-4.9 {a netlist without the cell fails} -body {
    failure {blest::hold::cut [blest::read_file [file join $cases hierarchical.spice]] th_other {ga hold_ga}}
} -result {BLEST {the netlist has no subcircuit th_other}}

# DECK AND FRONT END

test hold-5.1 {the run deck sets the level, the clock and the channels} -body {
    set template [blest::decks::hold [blest::load_data [file join $blest::root spec th.tcl] spec]]
    set lines [split [blest::hold::deck $template /h.spice /n.spice 256 0 a b note] \n]
    list [string match {\* th_pingpong*} [lindex $lines 0]] [lrange $lines 1 4] \
        [lrange $lines [expr {[lsearch $lines .control] + 1}] [expr {[lsearch $lines .control] + 2}]]
} -result {1 {{* note} {.include /h.spice} {.include /n.spice} {.param input_current=256u clock_level=0}} {{set held = a} {set tracking = b}}}

test hold-5.2 {a template that does not name the held channel fails} -body {
    failure {blest::hold::deck "* t\n{input_current} {clock_level}\n.control\n\$tracking\n.endc" h n 0 0 a b note}
} -result {BLEST {the hold template does not use $held}}

test hold-5.3 {a template without the cell fails} -body {
    failure {blest::hold::instance "* t\nxdut a b other\n" th_pingpong}
} -result {BLEST {the hold template has no instance of th_pingpong}}

# The command runs under env(1) because blest::spice::start restores ::env by
# unsetting the whole array, after which Tcl no longer passes changes to ::env
# on to child processes.
test hold-5.4 {the front end fails without the signoff variables} -body {
    set status [catch {exec env -u SIGNOFF_NETLIST -u SIGNOFF_HEADER -u SIGNOFF_DIR \
        [info nameofexecutable] [file join $blest::root bin blest] hold sky130 2>@1} output]
    list $status [lindex [split $output \n] 0]
} -result {1 {blest: SIGNOFF_NETLIST is not set; bin/blest hold runs as a signoff command bench}}

test hold-5.5 {a missing SIGNOFF_HEADER is named} -setup {
    set saved [array get env SIGNOFF_*]
    array unset env SIGNOFF_*
    set env(SIGNOFF_NETLIST) n.spice
    set env(SIGNOFF_DIR) [file join $scratch nowhere]
} -body {
    failure {blest::hold::environment}
} -cleanup {
    array unset env SIGNOFF_*
    array set env $saved
} -result {BLEST {SIGNOFF_HEADER is not set; bin/blest hold runs as a signoff command bench}}

test hold-5.6 {a missing netlist fails} -body {
    failure {blest::hold::run sky130 [file join $cases none.spice] [file join $cases header.spice] [file join $scratch none]}
} -match glob -result {BLEST {cannot read */none.spice}}

test hold-5.7 {an ngspice error fails the run} -body {
    failure {blest::hold::run sky130 [file join $cases hierarchical.spice] [file join $cases header.spice] [file join $scratch error]}
} -match glob -result {BLEST {*ngspice*}}

# END TO END
# Behavioural stand-in (cases/hold/behavioural.spice), margins from its
# analytic loop: channel a 69.47, 62.07 and 65.53 deg, channel b 72.99, 66.28
# and 69.47 deg at 0, 128 and 256 uA; the worst crosses over at 106.02 MHz.

proc bench {name {scale 1}} {
    set netlist [file join $::scratch $name.spice]
    set text [blest::read_file [file join $::cases behavioural.spice]]
    blest::write_file $netlist [string map [list ".param fu_scale=1" ".param fu_scale=$scale"] $text]
    set status [catch {exec env SIGNOFF_NETLIST=$netlist SIGNOFF_HEADER=[file join $::cases header.spice] \
        SIGNOFF_DIR=[file join $::scratch $name] \
        [info nameofexecutable] [file join $blest::root bin blest] hold sky130 2>@1} output]
    return [list $status [split $output \n]]
}

test hold-6.1 {behavioural stand-in through the whole command} -body {
    lassign [bench behavioural] status lines
    set margins {}
    foreach line [lrange $lines 0 end-2] {
        regexp {margin (\S+) deg} $line -> margin
        lappend margins $margin
    }
    set figures [figures $lines]
    set found {}
    foreach margin $margins expected {69.47 62.07 65.53 72.99 66.28 69.47} {
        lappend found [near $margin $expected 0.05]
    }
    list $status [llength $lines] $found [near [dict get $figures margin_deg] 62.07 0.05] \
        [near [dict get $figures crossover_mhz] 106.02 0.2] \
        [regexp {held vh 872.00 mV \(tracked 872.00 mV\)} [lindex $lines 1]]
} -result {0 8 {1 1 1 1 1 1} 1 1 1}

# x = tan(90 - margin) at fp = 200 MHz, fu = fp x sqrt(1 + x^2), against
# 120 MHz at 128 uA.
proc scale_for {degrees} {
    set x [expr {tan((90 - $degrees) * acos(-1) / 180)}]
    return [expr {200.0 * $x * sqrt(1 + $x * $x) / 120}]
}

test hold-6.2 {the stand-in just past 60 degrees prints above 60} -body {
    lassign [bench past [scale_for 60.3]] status lines
    set margin [dict get [figures $lines] margin_deg]
    list $status [expr {$margin > 60}] [near $margin 60.3 0.05]
} -result {0 1 1}

test hold-6.3 {the stand-in just under 60 degrees prints below 60} -body {
    lassign [bench under [scale_for 59.7]] status lines
    set margin [dict get [figures $lines] margin_deg]
    list $status [expr {$margin < 60}] [near $margin 59.7 0.05]
} -result {0 1 1}

test hold-6.4 {the stand-in's gate capacitance misleads voltage injection alone} -body {
    set folder [file join $scratch behavioural hold_a_128]
    set data [blest::loop::read_data [file join $folder voltage.dat]]
    lassign [blest::loop::vector $data v(xdut.ga)] x_real x_imaginary
    lassign [blest::loop::vector $data v(xdut.hold_ga)] y_real y_imaginary
    set voltage {}
    foreach xr $x_real xi $x_imaginary yr $y_real yi $y_imaginary {
        lappend voltage [over [list [expr {-$xr}] [expr {-$xi}]] [list $yr $yi]]
    }
    expr {[dict get [blest::loop::margin [dict get $data frequencies] {*}[columns $voltage]] margin_deg] > 70}
} -result 1

test hold-6.5 {a failed simulation makes the command exit non-zero} -body {
    set status [catch {exec env SIGNOFF_NETLIST=[file join $cases hierarchical.spice] \
        SIGNOFF_HEADER=[file join $cases header.spice] SIGNOFF_DIR=[file join $scratch failed] \
        [info nameofexecutable] [file join $blest::root bin blest] hold sky130 2>@1} output]
    list $status [string match "blest: ngspice exited with 1 in *" [lindex [split $output \n] 0]]
} -result {1 1}

file delete -force $scratch
cleanupTests
