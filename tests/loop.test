package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases loop]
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

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] blest-loop-[pid]]
file delete -force $scratch
file mkdir $scratch

# T = fu / (j f) / (1 + j f / fp)^poles at 100 points a decade from 1 kHz to 10 GHz.
proc loop_gain {fu fp {poles 1} {sign 1}} {
    set frequencies {}
    set reals {}
    set imaginaries {}
    for {set step 0} {$step <= 700} {incr step} {
        set f [expr {1e3 * pow(10, $step / 100.0)}]
        set magnitude [expr {$sign * $fu / $f / pow(1 + ($f / $fp) ** 2, $poles / 2.0)}]
        set phase [expr {-acos(0) - $poles * atan($f / $fp)}]
        lappend frequencies $f
        lappend reals [expr {$magnitude * cos($phase)}]
        lappend imaginaries [expr {$magnitude * sin($phase)}]
    }
    return [list $frequencies $reals $imaginaries]
}

# fu and fp of a one-pole loop with a given phase margin, crossing over at
# 113 MHz, between two points of the sweep.
proc pole_for {degrees} {
    set ratio [expr {tan((90 - $degrees) * acos(-1) / 180)}]
    return [list [expr {1.13e8 * sqrt(1 + $ratio * $ratio)}] [expr {1.13e8 / $ratio}]]
}

proc margin_of {degrees} {
    return [dict get [blest::loop::margin {*}[loop_gain {*}[pole_for $degrees]]] margin_deg]
}

# Break vectors as a run writes them: v(loop) - v(piece) = 1 and v(piece) = -T v(loop).
proc break_vectors {data piece fu fp} {
    lassign [loop_gain $fu $fp] frequencies reals imaginaries
    set x_real {}
    set x_imaginary {}
    set y_real {}
    set y_imaginary {}
    foreach real $reals imaginary $imaginaries {
        set size [expr {(1 + $real) ** 2 + $imaginary ** 2}]
        set yr [expr {(1 + $real) / $size}]
        set yi [expr {-$imaginary / $size}]
        lappend y_real $yr
        lappend y_imaginary $yi
        lappend x_real [expr {$yr - 1}]
        lappend x_imaginary $yi
    }
    dict set data frequencies $frequencies
    dict set data vectors "v(xdut.$piece)" [list $x_real $x_imaginary]
    dict set data vectors "v(xdut.loop_$piece)" [list $y_real $y_imaginary]
    return $data
}

proc channel_vectors {gain} {
    set count 701
    set data [dict create]
    dict set data vectors v(xdut.ga) [list [lrepeat $count 1e-3] [lrepeat $count 0.0]]
    dict set data vectors v(xdut.vh_a) [list [lrepeat $count [expr {-1e-3 * $gain}]] [lrepeat $count 0.0]]
    return $data
}

# Cards of a broken netlist that differ from the original, less the added sources.
proc moved {original broken} {
    set before [blest::loop::cards $original]
    set after {}
    foreach card [split $broken \n] {
        if {![string match vloop_* $card]} {
            lappend after $card
        }
    }
    if {[llength $before] != [llength $after]} {
        return "card count [llength $before] became [llength $after]"
    }
    set changed {}
    foreach old $before new $after {
        if {$old ne $new} {
            lappend changed [lindex $new 0]
        }
    }
    return $changed
}

# CUT, FLAT NETLISTS

test loop-1.1 {a flat netlist without fb fails} -body {
    failure {blest::loop::cut [blest::read_file [file join $cases flat_unlabelled.spice]] th_pingpong}
} -result {BLEST {no gate on net fb or its pieces fb__* in th_pingpong, so the loop cannot be broken}}

test loop-1.2 {gates on two resistance pieces both get sources and nothing else moves} -body {
    set text [blest::read_file [file join $cases flat_rc.spice]]
    set broken [blest::loop::cut $text th_pingpong]
    set breaks {}
    foreach break [dict get $broken breaks] {
        lappend breaks [dict get $break piece] [dict get $break devices]
    }
    list $breaks [moved $text [dict get $broken text]] \
        [regexp -all -line {^vloop_\S+ loop_(\S+) \1 dc 0 ac 1$} [dict get $broken text]]
} -result {{fb__2 X24 fb__a_4649_34446t11 X68} {X24 X68} 2}

test loop-1.3 {a moved gate keeps its other nodes and its parameters} -body {
    set broken [blest::loop::cut [blest::read_file [file join $cases flat_rc.spice]] th_pingpong]
    lsearch -inline -all -regexp [split [dict get $broken text] \n] {^X(24|68) }
} -result {{X24 xgmf_s1 loop_fb__2 xgmf_dd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.35} {X68 xgmf_dd loop_fb__a_4649_34446t11 xgmf_s1 vdd sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.58 as=1.45 ps=10.29 w=10 l=0.35}}

test loop-1.4 {fb on sources and drains stays; only the Gmf gates move} -body {
    set text [blest::read_file [file join $cases flat_drains.spice]]
    set broken [blest::loop::cut $text th_pingpong]
    list [dict get [lindex [dict get $broken breaks] 0] devices] [llength [dict get $broken breaks]] \
        [moved $text [dict get $broken text]]
} -result {{X24 X134} 1 {X24 X134}}

test loop-1.5 {the sources go in before the cell's .ends} -body {
    set broken [blest::loop::cut [blest::read_file [file join $cases flat_drains.spice]] th_pingpong]
    lrange [split [string trim [dict get $broken text]] \n] end-1 end
} -result {{vloop_fb loop_fb fb dc 0 ac 1} .ends}

test loop-1.6 {a node name the cut needs that is already taken fails} -body {
    failure {blest::loop::cut ".subckt th_pingpong a b\nX1 d fb s b sky130_fd_pr__nfet_01v8 w=1 l=1\nR1 loop_fb 0 1k\n.ends" th_pingpong}
} -result {BLEST {loop_fb is already used in th_pingpong}}

test loop-1.7 {a netlist without the cell fails} -body {
    failure {blest::loop::cut [blest::read_file [file join $cases hierarchical.spice]] th_other}
} -result {BLEST {the netlist has no subcircuit th_other}}

# CUT, HIERARCHY

test loop-2.1 {the break goes on the xgmf pin, not on the fbsel pins} -body {
    set text [blest::read_file [file join $cases hierarchical.spice]]
    set broken [blest::loop::cut $text th_pingpong]
    list [dict get [lindex [dict get $broken breaks] 0] devices] [moved $text [dict get $broken text]] \
        [lsearch -inline -regexp [split [dict get $broken text] \n] {^xgmf }]
} -result {xgmf xgmf {xgmf loop_fb vrg iin vbp vdd vss th_gmf}}

test loop-2.2 {a pin that reaches a gate through two levels is cut} -body {
    set text ".subckt inner g d s\nm1 d g s s nmos\n.ends\n.subckt outer p q\nx1 p q 0 inner\n.ends\n.subckt th_pingpong a\nxo fb a outer\nxd fb a a a sky130_fd_pr__nfet_01v8\n.ends"
    set broken [blest::loop::cut $text th_pingpong]
    list [dict get [lindex [dict get $broken breaks] 0] devices] [moved $text [dict get $broken text]]
} -result {xo xo}

test loop-2.3 {a pin that reaches a gate and a drain stays, so no gate is found} -body {
    failure {blest::loop::cut ".subckt mixed g\nm1 g g 0 0 nmos\n.ends\n.subckt th_pingpong a\nxm fb mixed\nxd fb a a a sky130_fd_pr__nfet_01v8\n.ends" th_pingpong}
} -result {BLEST {no gate on net fb or its pieces fb__* in th_pingpong, so the loop cannot be broken}}

test loop-2.4 {an instance with the wrong number of nodes fails} -body {
    failure {blest::loop::cut [string map {"xfa vh_a fb" "xfa fb"} [blest::read_file [file join $cases hierarchical.spice]]] th_pingpong}
} -result {BLEST {xfa has 5 nodes, but th_fbsel has 6 pins}}

test loop-2.5 {the sensing nodes of a controlled source count as gates} -body {
    blest::loop::terminals {gmf 0 iin fb vss 6.28e-4} {}
} -result {1 other 2 other 3 gate 4 gate}

# RUN FILES

test loop-3.1 {a missing netlist fails} -body {
    failure {blest::loop::run sky130 [file join $cases none.spice] [file join $cases header.spice] [file join $scratch missing]}
} -match glob -result {BLEST {cannot read */none.spice}}

test loop-3.2 {a garbled result line fails} -body {
    failure {blest::loop::read_data [file join $cases garbled.dat]}
} -match glob -result {BLEST {*garbled.dat: line 3 has 4 values, not 5}}

test loop-3.3 {nan in a result fails} -body {
    set path [file join $scratch nan.dat]
    blest::write_file $path " frequency v(x) v(x)\n 1e3 1 0\n 2e3 nan 0\n"
    failure {blest::loop::read_data $path}
} -match glob -result {BLEST {*nan.dat: 'nan' on line 3 is not a number}}

test loop-3.4 {a result without its header fails} -body {
    set path [file join $scratch bare.dat]
    blest::write_file $path " 1e3 1 0\n 2e3 1 0\n"
    failure {blest::loop::read_data $path}
} -match glob -result {BLEST {*bare.dat: header is not frequency and pairs of vector names*}}

test loop-3.5 {a missing result file fails} -body {
    failure {blest::loop::read_data [file join $scratch none.dat]}
} -match glob -result {BLEST {cannot read *none.dat}}

test loop-3.6 {a missing vector fails} -body {
    failure {blest::loop::measure [channel_vectors 100] xdut b {}}
} -result {BLEST {no vector v(xdut.vh_b) in the loop results}}

test loop-3.7 {an ngspice error fails the run} -body {
    failure {blest::loop::run sky130 [file join $cases flat_drains.spice] [file join $cases header.spice] [file join $scratch error]}
} -match glob -result {BLEST {*ngspice*}}

test loop-3.8 {the run deck sets the level, the clock and the breaks} -body {
    set template [blest::decks::loop [blest::load_data [file join $blest::root spec th.tcl] spec]]
    set lines [split [blest::loop::deck $template /h.spice /n.spice 128 {{vdd}} {v(xdut.fb) v(xdut.loop_fb)} note] \n]
    list [string match {\* th_pingpong*} [lindex $lines 0]] [lrange $lines 1 4] \
        [lindex $lines [expr {[lsearch $lines .control] + 1}]]
} -result {1 {{* note} {.include /h.spice} {.include /n.spice} {.param input_current=128u clock_level={vdd}}} {set breaks = ( v(xdut.fb) v(xdut.loop_fb) )}}

test loop-3.9 {a template that does not use the clock level fails} -body {
    failure {blest::loop::deck "* t\nvclk clk 0 dc 0\n{input_current}\n.control\n\$breaks\n.endc" h n 0 0 {} note}
} -result {BLEST {the loop template does not use {clock_level}}}

test loop-3.10 {the front end fails without the signoff variables} -body {
    set saved [array get env SIGNOFF_*]
    array unset env SIGNOFF_*
    set status [catch {exec [info nameofexecutable] [file join $blest::root bin blest] loop sky130 2>@1} output]
    array set env $saved
    list $status [lindex [split $output \n] 0]
} -result {1 {blest: SIGNOFF_NETLIST is not set; bin/blest loop runs as a signoff command bench}}

test loop-3.11 {a missing SIGNOFF_DIR is named} -setup {
    set saved [array get env SIGNOFF_*]
    array unset env SIGNOFF_*
    set env(SIGNOFF_NETLIST) n.spice
    set env(SIGNOFF_HEADER) h.spice
} -body {
    failure {blest::loop::environment}
} -cleanup {
    array unset env SIGNOFF_*
    array set env $saved
} -result {BLEST {SIGNOFF_DIR is not set; bin/blest loop runs as a signoff command bench}}

# PHASE MARGIN

test loop-4.1 {a loop just past 60 degrees reads above 60} -body {
    set margin [margin_of 60.3]
    list [expr {$margin > 60}] [near $margin 60.3 0.05]
} -result {1 1}

test loop-4.2 {a loop just under 60 degrees reads below 60} -body {
    set margin [margin_of 59.7]
    list [expr {$margin < 60}] [near $margin 59.7 0.05]
} -result {1 1}

test loop-4.3 {the crossover frequency is interpolated} -body {
    lassign [pole_for 65] fu fp
    near [dict get [blest::loop::margin {*}[loop_gain $fu $fp]] crossover_hz] 1.13e8 1e5
} -result 1

test loop-4.4 {a phase that wraps through -180 gives a negative margin, not 350 degrees} -body {
    # two poles at fc / tan(50 deg): the phase at crossover is -90 - 100 = -190 deg
    set fp [expr {1.13e8 / tan(50 * acos(-1) / 180)}]
    set fu [expr {1.13e8 * (1 + tan(50 * acos(-1) / 180) ** 2)}]
    near [dict get [blest::loop::margin {*}[loop_gain $fu $fp 2]] margin_deg] -10 0.05
} -result 1

test loop-4.5 {unwrapping through -180 in both directions} -body {
    list [blest::loop::unwrap {-170 -179 179 170 -175}] [blest::loop::unwrap {170 179 -179 -170}]
} -result {{-170.0 -179.0 -181.0 -190.0 -175.0} {170.0 179.0 181.0 190.0}}

test loop-4.6 {a loop gain under 1 at the lowest frequency fails} -body {
    failure {blest::loop::margin {*}[loop_gain 500 1e8]}
} -result {BLEST {loop gain is 0.5 at 1000 Hz, under 1 at the lowest frequency}}

test loop-4.7 {a loop gain that never falls through 1 fails} -body {
    failure {blest::loop::margin {*}[loop_gain 1e12 1e15]}
} -result {BLEST {loop gain stays above 1 up to 1e+10 Hz}}

test loop-4.8 {positive feedback at the lowest frequency fails} -body {
    failure {blest::loop::margin {*}[loop_gain 1e8 2e8 1 -1]}
} -match glob -result {BLEST {loop gain phase is 89.9* deg at 1000 Hz, so the loop is not negative feedback there}}

# GAIN AND WORST CASES

test loop-5.1 {integrator gain just past and just under 40 dB} -body {
    set past [expr {pow(10, 40.1 / 20)}]
    set under [expr {pow(10, 39.9 / 20)}]
    list [near [blest::loop::gain_db [expr {-$past * 0.6}] [expr {$past * 0.8}] 0.6 -0.8] 40.1 1e-9] \
        [near [blest::loop::gain_db [expr {$under * 1e-3}] 0 1e-3 0] 39.9 1e-9]
} -result {1 1}

test loop-5.2 {no signal on g fails} -body {
    failure {blest::loop::gain_db 1 0 0 0}
} -result {BLEST {integrator gain is undefined: |vh| = 1.0, |g| = 0.0}}

test loop-5.3 {the least of unequal values, in both orders} -body {
    list [dict get [blest::loop::least {{name a value 61} {name b value 59}} value] name] \
        [dict get [blest::loop::least {{name b value 59} {name a value 61}} value] name]
} -result {b b}

test loop-5.4 {nothing to pick from fails} -body {
    failure {blest::loop::least {} margin_deg}
} -result {BLEST {no results to take the least margin_deg from}}

test loop-5.5 {the worse of two breaks is kept, in both orders} -body {
    set data [break_vectors [channel_vectors 1e3] fb__1 {*}[pole_for 62]]
    set data [break_vectors $data fb__2 {*}[pole_for 58]]
    set first [blest::loop::measure $data xdut a {{piece fb__1 node loop_fb__1} {piece fb__2 node loop_fb__2}}]
    set second [blest::loop::measure $data xdut a {{piece fb__2 node loop_fb__2} {piece fb__1 node loop_fb__1}}]
    list [dict get $first piece] [dict get $second piece] [near [dict get $first margin_deg] 58 0.05] \
        [near [dict get $first gain_db] 60 1e-9]
} -result {fb__2 fb__2 1 1}

test loop-5.6 {the report takes the least gain and the least margin with its own crossover} -body {
    set low_gain {channel a level 0 gain_db 39 margin_deg 70 crossover_hz 5e7 piece fb}
    set low_margin {channel b level 256 gain_db 45 margin_deg 58 crossover_hz 1.2e8 piece fb}
    list [lrange [blest::loop::report [list $low_gain $low_margin]] end-2 end] \
        [lrange [blest::loop::report [list $low_margin $low_gain]] end-2 end]
} -result {{{gain_db = 39} {phase_margin_deg = 58} {crossover_mhz = 120}} {{gain_db = 39} {phase_margin_deg = 58} {crossover_mhz = 120}}}

test loop-5.7 {run lines carry no "=", so only the figures are read} -body {
    set lines [blest::loop::report {{channel a level 128 gain_db 50 margin_deg 70 crossover_hz 1e8 piece fb}}]
    lsearch -all [lrange $lines 0 end-3] *=*
} -result {}

# END TO END
# Ideal integrator with one extra pole (cases/loop/behavioural.spice): 65.53 deg
# at 91.02 MHz, 80 dB from g to vh.

test loop-6.1 {behavioural loop through the whole bench} -body {
    set results [blest::loop::run sky130 [file join $cases behavioural.spice] \
        [file join $cases header.spice] [file join $scratch behavioural]]
    set figures {}
    foreach line [lrange [blest::loop::report $results] end-2 end] {
        regexp {^(\S+) = (\S+)$} $line -> name value
        dict set figures $name $value
    }
    list [llength $results] [near [dict get $figures phase_margin_deg] 65.53 1.0] \
        [near [dict get $figures crossover_mhz] 91.02 0.9] [near [dict get $figures gain_db] 80 0.01] \
        [file exists [file join $scratch behavioural th_pingpong.loop.spice]]
} -result {6 1 1 1 1}

file delete -force $scratch
cleanupTests
