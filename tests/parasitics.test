package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases parasitics]
set auto_path [linsert $auto_path 0 [file dirname $here]]
package require blest

proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    return [list [dict get $options -errorcode] $message]
}

proc femto {value} {
    return [format %.3f [expr {$value * 1e15}]]
}

set caps [blest::parasitics::read [blest::read_file [file join $cases small.spice]]]

# HAND SUMS
# ga: 2 + 1 + 0.5 + 0.25 fF (C2 lies within ga); gb: 4 + 0.5 fF; vh_a and vh_b: 7 fF;
# iin: 0.25 + 3 fF

test parasitics-1.1 {each net sums its capacitors, a continued card included} -body {
    lmap net {ga gb vh_a vh_b iin} {femto [blest::parasitics::total $caps $net]}
} -result {3.750 4.500 7.000 7.000 3.250}

test parasitics-1.2 {a coupling reads the same in either order} -body {
    list [femto [blest::parasitics::coupling $caps ga gb]] [femto [blest::parasitics::coupling $caps gb ga]] \
        [femto [blest::parasitics::coupling $caps vh_b vh_a]]
} -result {0.500 0.500 7.000}

test parasitics-1.3 {a net with no capacitor fails} -body {
    failure {blest::parasitics::total $caps fb}
} -result {BLEST {no capacitance on net fb in the extracted netlist}}

test parasitics-1.4 {a value that is not a number fails} -body {
    failure {blest::parasitics::read [blest::read_file [file join $cases garbled.spice]]}
} -result {BLEST {capacitor C0 has value '2f5'}}

test parasitics-1.5 {a card cut short fails} -body {
    lindex [failure {blest::parasitics::read [blest::read_file [file join $cases short.spice]]}] 0
} -result BLEST

test parasitics-1.6 {the report fails on a netlist without the probed nets} -body {
    lindex [failure {blest::parasitics::report [file join $cases garbled.spice]}] 0
} -result BLEST

test parasitics-1.7 {a missing netlist fails} -body {
    lindex [failure {blest::parasitics::report [file join $cases none.spice]}] 0
} -result BLEST

cleanupTests
