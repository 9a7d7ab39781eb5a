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

proc near {value expected {tolerance 1e-6}} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

set pi [expr {acos(-1)}]

# NODAL SOLUTION

# RC low pass: 1 A into node a across 1 kohm and 1 nF.  At the corner,
# 159.155 kHz, v(a) = 1000 / (1 + j) = 500 - 500j.
test network-1.1 {an RC node at its corner frequency} -body {
    set point [lindex [blest::network::response {{r a 0 1000} {c a 0 1e-9}} a a [list [expr {1e6 / (2 * $pi)}]]] 0 0]
    list [format %.6f [lindex $point 0]] [format %.6f [lindex $point 1]]
} -result {500.000000 -500.000000}

# A transconductor of 2 mS from a into b's 10 kohm load: v(b) = -20 v(a)
# with v(a) = 1 kohm x 1 A, whatever the order of the elements.
test network-1.2 {a controlled source, in both element orders} -body {
    set elements {{r a 0 1000} {vccs b 0 a 0 2e-3} {g b 0 1e-4}}
    lmap order [list $elements [lreverse $elements]] {
        format %.3f [lindex [blest::network::response $order a b {1e3}] 0 0 0]
    }
} -result {-20000.000 -20000.000}

test network-1.3 {a node with no path to ground is singular} -body {
    failure {blest::network::response {{r a b 1000} {r a 0 1000} {c b c 1e-12}} a {a} {0.0}}
} -result {BLEST {the small-signal network is singular (node 3 of 3)}}

test network-1.4 {an unknown element fails} -body {
    failure {blest::network::response {{l a 0 1e-9}} a a {1e6}}
} -result {BLEST {unknown network element 'l a 0 1e-9'}}

test network-1.5 {an element without a numeric value fails} -body {
    failure {blest::network::response {{r a 0 1k}} a a {1e6}}
} -result {BLEST {network element 'r a 0 1k' has no numeric value}}

test network-1.6 {a resistor of zero ohm fails} -body {
    failure {blest::network::response {{r a 0 0}} a a {1e6}}
} -result {BLEST {network resistor 'r a 0 0' must be positive}}

test network-1.7 {a probe that is not a node fails} -body {
    failure {blest::network::response {{r a 0 1}} a {b} {1e6}}
} -result {BLEST {the network has no node b}}

# LOOP BROKEN BY DOUBLE INJECTION
# y drives a 1 mS transconductor into 1 pF at o (an integrator with unity
# gain at 159.15 MHz); o drives x through a unit buffer into 1 ohm and
# 0.53 nF, a pole at 300 MHz; x (node xp, where the hold model breaks)
# returns to y.  T = fu / (j f) / (1 + j f / fp):
# |T| = 1 where f sqrt(1 + (f / 300 MHz)^2) = 159.15 MHz, at 143.6 MHz, and
# the margin is 90 - atan(143.6 / 300) = 64.4 deg.
proc toy {{gate 0}} {
    set elements [list {vccs o 0 y 0 1e-3} {c o 0 1e-12} {vccs 0 xp o 0 1.0} {r xp 0 1.0} \
        [list c xp 0 [expr {1 / (2 * acos(-1) * 300e6)}]]]
    if {$gate > 0} {
        lappend elements [list c y 0 $gate]
    }
    return $elements
}

proc hand_crossover {} {
    set fu 159.1549e6
    set fp 300e6
    # f^2 (1 + f^2 / fp^2) = fu^2, a quadratic in f^2
    set a [expr {1 / ($fp * $fp)}]
    set f2 [expr {(-1 + sqrt(1 + 4 * $a * $fu * $fu)) / (2 * $a)}]
    return [expr {sqrt($f2)}]
}

test network-2.1 {the toy loop's crossover and margin against the hand numbers} -body {
    set figures [blest::size::loop_margin [list blest::size::hold_gain [toy]]]
    set hand [hand_crossover]
    list [near [dict get $figures crossover] $hand 1e-3] \
        [near [dict get $figures margin] [expr {90 - atan($hand / 300e6) * 180 / acos(-1)}] 1e-3] \
        [format %.1f [expr {$hand / 1e6}]]
} -result {1 1 143.6}

# A capacitance on the gate side loads the break; double injection still
# gives T of the closed loop, which that capacitor does not change (it hangs
# on y, and y is driven from x through the break).
test network-2.2 {a loaded gate side leaves the margin as it was} -body {
    set clean [blest::size::loop_margin [list blest::size::hold_gain [toy]]]
    set loaded [blest::size::loop_margin [list blest::size::hold_gain [toy 1e-12]]]
    near [dict get $loaded margin] [dict get $clean margin] 1e-3
} -result 1

test network-2.3 {a loop of positive feedback fails} -body {
    set elements [lreplace [toy] 0 0 {vccs 0 o y 0 1e-3}]
    failure {blest::size::loop_margin [list blest::size::hold_gain $elements]}
} -match glob -result {BLEST {loop model is not negative feedback with gain at 2e+06 Hz*}}

test network-2.4 {a loop whose gain never falls through 1 on the grid fails} -body {
    set elements [lreplace [toy] 1 1 {c o 0 1e-18}]
    failure {blest::size::loop_margin [list blest::size::hold_gain $elements]}
} -result {BLEST {loop model gain stays above 1 up to 5.02e+09 Hz}}

test network-2.5 {breaking at a node the network does not have fails} -body {
    failure {blest::network::break_gain [toy] xq y {1e6}}
} -result {BLEST {the network has no node xq to break}}

# SECOND METHOD
# The same loop, its gate side loaded by 1 pF, as an ngspice netlist broken
# by the double injection of the hold bench: a voltage source from y to x
# and a current source into y, in two ac runs.
test network-3.1 {double injection agrees with ngspice on the same loop} -body {
    set folder [file join [temporaryDirectory] network-[pid]]
    file mkdir $folder
    set body "gm o 0 y 0 1e-3\nco o 0 1e-12\nge x 0 o 0 -1\nrx x 0 1\ncx x 0 [expr {1 / (2 * $pi * 300e6)}]\ncy y 0 1e-12"
    set deck [file join $folder toy.sp]
    blest::write_file $deck "* toy loop, double injection\n$body\nvb y x dc 0 ac 1\nib 0 y dc 0 ac 0\n.control\nset wr_singlescale\nac lin 1 100meg 100meg\nwrdata [file join $folder v.dat] v(x) v(y)\nalter vb acmag = 0\nalter ib acmag = 1\nac lin 1 100meg 100meg\nwrdata [file join $folder i.dat] i(vb)\n.endc\n.end\n"
    exec ngspice -b $deck >& [file join $folder ngspice.log]
    lassign [lrange [regexp -all -inline {\S+} [blest::read_file [file join $folder v.dat]]] 1 4] xr xi yr yi
    lassign [lrange [regexp -all -inline {\S+} [blest::read_file [file join $folder i.dat]]] 1 2] ir ii
    # i(vb) flows from y through the source to x, so it is the current into
    # the x side; the gate side takes the rest of the 1 A.
    lassign [blest::hold::double_injection {1e8} [list $xr] [list $xi] [list $yr] [list $yi] \
        [list $ir] [list $ii]] -> spice_real spice_imaginary
    lassign [lindex [blest::network::break_gain [toy 1e-12] xp y {1e8}] 0] real imaginary
    list [near $real [lindex $spice_real 0] 1e-4] [near $imaginary [lindex $spice_imaginary 0] 1e-4] \
        [expr {abs($real - $xr / -$yr) > 0.01}]
} -cleanup {
    file delete -force $folder
} -result {1 1 1}

cleanupTests
