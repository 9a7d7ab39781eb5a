package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set auto_path [linsert $auto_path 0 [file dirname $here]]
package require blest

proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    return [list [dict get $options -errorcode] $message]
}

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] blest-budget-[pid]]
file delete -force $scratch
file mkdir $scratch
blest::kit::load sky130
set schematic [blest::read_file [file join $blest::root design sky130 th_pingpong.spice]]

# DEVICES AND SHIFTS

test budget-1.1 {channel A's own devices are found in the integrator and its pass gates} -body {
    set devices [blest::budget::devices $schematic]
    list [llength $devices] [dict get [lindex $devices 1] instance] [dict get [lindex $devices 1] role] \
        [dict get [lindex $devices end] instance]
} -result {18 xia.xpair1 integ.pair xoa.xp}

test budget-1.2 {a netlist without the steering cell fails} -body {
    failure {blest::budget::devices [regsub -all {th_steer} $schematic th_other]}
} -result {BLEST {the netlist has no subcircuit th_steer}}

test budget-1.3 {a shifted device gets its own cell copy and a series source at its gate} -body {
    set device [lindex [blest::budget::devices $schematic] 1]
    set text [blest::budget::shifted $schematic $device 0.005]
    list [regexp -line {^xia ga vh_a vri vbp vdd vss th_integ_shifted$} $text] \
        [regexp -line {^xib gb vh_b vri vbp vdd vss th_integ$} $text] \
        [regexp -line {^xpair1 d budget_gate s vdd } $text] \
        [regexp -line {^vbudget budget_gate g dc 0.005$} $text] \
        [llength [regexp -all -inline -line {^\.subckt th_integ} $text]]
} -result {1 1 1 1 2}

test budget-1.4 {a shift of an instance that the netlist lacks fails} -body {
    failure {blest::budget::shifted $schematic {role integ.pair instance xic.xpair1 cell th_integ model x} 0.005}
} -result {BLEST {the netlist has no instance xic of th_integ}}

# RUN LOGS

test budget-2.1 {a log without the offset fails} -body {
    failure {blest::budget::read_run "lsb = 6e-4\n" run 0}
} -result {BLEST {run has no value offset_lsb}}

test budget-2.2 {a garbled LSB fails} -body {
    failure {blest::budget::read_run "offset_lsb = 0.1\nlsb = low\n" run 0}
} -result {BLEST {ngspice value lsb is 'low', not a number}}

test budget-2.3 {an LSB of zero fails} -body {
    failure {blest::budget::read_run "offset_lsb = 0.1\nlsb = 0\n" run 0}
} -result {BLEST {run: LSB is 0.0 V}}

# TOTALS
# Parts in LSB of sigma: 0.3 and 0.4 from the integrator, 0.12 from the switch.

proc entry {role part sensitivity} {
    return [dict create role $role instance x w 1 l 1 sigma 1e-3 sensitivity $sensitivity part $part]
}

test budget-3.1 {the parts add in squares and the integrator term keeps its own} -body {
    set totals [blest::budget::totals [list [entry integ.pair 0.3 250] [entry integ.mirror 0.4 -300] \
        [entry steer.n 0.12 4]]]
    list [format %.4f [dict get $totals sigma]] [format %.4f [dict get $totals integrator]] \
        [format %.4f [dict get $totals per_mv]] [format %.3f [dict get $totals difference_mv]]
} -result {0.5142 0.5000 0.2500 2.000}

test budget-3.2 {a budget without the integrator pair fails} -body {
    failure {blest::budget::totals [list [entry integ.mirror 0.4 -300]]}
} -result {BLEST {matching budget has no integrator pair}}

test budget-3.3 {a term just over its share asks for more resistance, one just under is met} -body {
    set over [blest::budget::report [dict create corner tt entries [list [entry integ.pair 0.068 33.3]] \
        totals [blest::budget::totals [list [entry integ.pair 0.068 33.3]]]]]
    set under [blest::budget::report [dict create corner tt entries [list [entry integ.pair 0.066 33.3]] \
        totals [blest::budget::totals [list [entry integ.pair 0.066 33.3]]]]]
    list [string match "*needs 30 kohm there*" [lindex $over end-1]] [string match "*the term is met" [lindex $under end]]
} -result {1 1}

# SUMMING NODE

test budget-4.1 {the least resistance of the levels, lower one last} -body {
    dict get [blest::size::least_resistance {{level 0 resistance 4000} {level 1 resistance 3800}}] level
} -result 1

test budget-4.2 {the least resistance of the levels, lower one first} -body {
    dict get [blest::size::least_resistance {{level 0 resistance 3800} {level 1 resistance 4000}}] level
} -result 0

test budget-4.3 {a level without a resistance fails} -body {
    failure {blest::size::least_resistance {{level 0 resistance 3800} {level 1}}}
} -result {BLEST {summing-node level 1 has no resistance}}

test budget-4.4 {a garbled resistance fails} -body {
    failure {blest::size::least_resistance {{level 0 resistance low}}}
} -result {BLEST {summing-node level 0 has no resistance}}

# SENSITIVITIES ON THE SCHEMATIC
# The gate shift of channel A's integrator pair moves the offset by about
# 0.25 LSB per mV, as the transient offset deck read it (Channel matching,
# Random offset: -0.248 and +0.248), with opposite signs on its two sides.

test budget-5.1 {the pair's sensitivity on the committed schematic at tt} -body {
    set fields [blest::kit::get corners tt]
    set header [file join $scratch header.spice]
    blest::write_file $header "[blest::kit::model_lines tt]\n.temp [dict get $fields temp]\n.param vdd=[dict get $fields vdd]\n"
    set measured [blest::budget::sensitivities $schematic $header [file join $scratch run] 128]
    set pair [lmap device [dict get $measured devices] {
        if {[dict get $device role] ne "integ.pair"} continue
        format %.3f [expr {[dict get $device sensitivity] * 1e-3}]
    }]
    list $pair [expr {abs([dict get $measured offset]) < 0.01}]
} -result {{-0.251 0.251} 1}

file delete -force $scratch
cleanupTests
