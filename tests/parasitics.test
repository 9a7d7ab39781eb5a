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

# CLOCK TABLE
# cases/parasitics/clock.spice: trk_a to ga 2.5 fF in two pieces, trk_b to gb
# 1 fF, trk_a to gb 0.75 fF; trk_b_n to iin 3 fF against trk_a_n 0.25 fF;
# clk_n to vbp 0.01 fF (under the floor); clk to Gmf's s2 0.4 fF; a
# clock-to-clock and a clock-to-vss card, which the table leaves out.

set clocked [blest::parasitics::read [blest::read_file [file join $cases clock.spice]]]

proc clock_cells {rows} {
    lmap row $rows {
        dict with row {}
        set cells [list $clock_a $net_a $net_b]
        foreach value [list $own_a $own_b $cross_a $cross_b] {
            if {$value eq ""} {
                lappend cells -
            } else {
                lappend cells [femto $value]
            }
        }
        set cells
    }
}

test parasitics-2.1 {own and cross couplings of each channel, larger on A in one row and on B in another} -body {
    clock_cells [blest::parasitics::clock_rows $clocked]
} -result {{trk_a ga gb 2.500 1.000 0.750 0.000} {trk_a_n iin iin 0.250 3.000 - -} {xclk_clk_n xgmf_s2 xgmf_s2 0.000 0.400 - -}}

test parasitics-2.2 {a coupling just over the floor stands, just under it goes} -body {
    list [llength [blest::parasitics::clock_rows $clocked 0.009e-15]] \
        [llength [blest::parasitics::clock_rows $clocked 0.011e-15]]
} -result {4 3}

test parasitics-2.3 {the printed table puts A beside B} -body {
    lrange [blest::parasitics::clock_table $clocked] 1 2
} -result {{clock A / B            analog A / B         own_a   own_b  cross_a  cross_b} {trk_a / trk_b          ga / gb               2.50    1.00     0.75     0.00}}

test parasitics-2.4 {a netlist without any clock net fails} -body {
    failure {blest::parasitics::clock_rows $caps}
} -result {BLEST {no clock net in the extracted netlist}}

cleanupTests
