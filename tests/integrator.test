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

# An amplifier far faster than the loops: gm1 = 0.6 mS into Cc = 0.2 pF,
# second stage and follower poles above 20 GHz, DC gain 1000.
proc fast_amplifier {} {
    return [dict create gm1 0.6e-3 g1 0.6e-5 gm2 10e-3 g2 1e-4 gm_f 1.0 go 1.0 c1 1e-16 c2 1e-16]
}

proc ideal_caps {hold comp} {
    return [dict create hold $hold comp $comp cg 0.1e-12 c1 1e-16 c2 1e-16 track_load 1e-16 hold_load 1e-16]
}

# BOUNDS, A CASE ON EACH SIDE

test integrator-1.1 {gain just under 40 dB fails and names the corner} -body {
    failure {blest::size::check_gain fast_hot 39.95 40}
} -result {BLEST {integrator gain 40.0 dB is under 40.0 dB at fast_hot}}

test integrator-1.2 {gain just over 40 dB passes} -body {
    blest::size::check_gain fast_hot 40.05 40
} -result {}

test integrator-1.3 {phase margin just under 60 degrees fails} -body {
    failure {blest::size::check_margin track tt 59.9 60}
} -result {BLEST {track loop phase margin 59.9 deg is under 60.0 deg at tt}}

test integrator-1.4 {phase margin just over 60 degrees passes} -body {
    blest::size::check_margin track tt 60.1 60
} -result {}

# NUMERICS

test integrator-2.1 {complex solve of a 2 x 2 system} -body {
    # (1+j) x + 2 y = 3 + j,  x - j y = 1 - 2j  ->  x = 1, y = 1 - ... checked by substitution
    set rows {{{1 1} {2 0} {3 1}} {{1 0} {0 -1} {1 -2}}}
    lassign [blest::size::solve $rows] x y
    set first [blest::size::cadd [blest::size::cmul {1 1} $x] [blest::size::cmul {2 0} $y]]
    set second [blest::size::cadd $x [blest::size::cmul {0 -1} $y]]
    list [format %.6f [lindex $first 0]] [format %.6f [lindex $first 1]] \
        [format %.6f [lindex $second 0]] [format %.6f [lindex $second 1]]
} -result {3.000000 1.000000 1.000000 -2.000000}

test integrator-2.2 {crossing interpolates on the log grid and unwraps through -180} -body {
    set frequencies {1e6 1e7 1e8 1e9}
    set magnitudes {100 10 1.0000001 0.1}
    set phases {-90 -120 -170 170}
    lassign [blest::size::crossing $frequencies $magnitudes $phases 1.0] frequency phase
    list [near $frequency 1e8 1e-6] [expr {round($phase)}]
} -result {1 -170}

test integrator-2.3 {a phase past -180 is not read as a positive angle} -body {
    lassign [blest::size::crossing {1e6 1e7 1e8} {10 2 0.5} {-150 -179 175} 1.0] frequency phase
    expr {$phase < -180}
} -result 1

test integrator-2.4 {a magnitude that never falls through the level gives nothing} -body {
    blest::size::crossing {1e6 1e7} {0.5 0.2} {-90 -90} 1.0
} -result {}

# HAND CALCULATIONS
# Hold loop: C / (C + Cg) gm1 / (2 pi Cc) = (1.5 / 1.6) 0.6 mS / (2 pi 0.2 pF)
# = 447.6 MHz, with 90 degrees because the other poles are far away.
# Track loop: the integrator Gmf / (2 pi f C) crosses at 127.32 MHz alone; the
# closed hold loop adds a pole at 447.6 MHz, so |T| = 1 where
# f sqrt(1 + (f / 447.6)^2) = 127.32, at 122.8 MHz, and the margin is
# 90 - atan(122.8 / 447.6) = 74.7 degrees.

test integrator-3.1 {track crossover is Gmf / (2 pi C) behind the closed hold loop} -body {
    set figures [blest::size::loop_figures [fast_amplifier] [ideal_caps 1.5e-12 0.2e-12] 1.2e-3 0 0]
    list [near [dict get $figures track_crossover] 122.8e6 0.01] \
        [expr {abs([dict get $figures track_margin] - 74.7) < 1}]
} -result {1 1}

test integrator-3.2 {doubling C halves the track crossover} -body {
    set single [blest::size::loop_figures [fast_amplifier] [ideal_caps 1.5e-12 0.2e-12] 1.2e-3 0 0]
    set double [blest::size::loop_figures [fast_amplifier] [ideal_caps 3e-12 0.2e-12] 1.2e-3 0 0]
    near [expr {[dict get $single track_crossover] / [dict get $double track_crossover]}] 2.0 0.03
} -result 1

test integrator-3.3 {hold crossover is the divider times gm1 / (2 pi Cc)} -body {
    set figures [blest::size::loop_figures [fast_amplifier] [ideal_caps 1.5e-12 0.2e-12] 1.2e-3 0 0]
    near [dict get $figures hold_crossover] 447.6e6 0.03
} -result 1

test integrator-3.4 {a summing-node capacitance ahead of the switch costs track margin} -body {
    set clean [blest::size::loop_figures [fast_amplifier] [ideal_caps 1.5e-12 0.2e-12] 1.2e-3 500 0]
    set loaded [blest::size::loop_figures [fast_amplifier] [ideal_caps 1.5e-12 0.2e-12] 1.2e-3 500 1e-12]
    expr {[dict get $loaded track_margin] < [dict get $clean track_margin] - 5}
} -result 1

# WHOLE SIZING
# These read build/sky130/tables, which `make` writes before the tests run.

blest::kit::load sky130
set spec [blest::load_data [file join [file dirname $here] spec th.tcl] spec]
set corners [blest::kit::get corners]
set passives [dict create]
foreach corner [dict keys $corners] {
    dict set passives $corner [blest::table::passives sky130 $corner]
}
set sizing [blest::size::design $spec [blest::kit::get th] $corners $passives]

test integrator-4.1 {the second stage runs at the mirror's current density} -body {
    set plan [dict get $sizing plan]
    set mirror [expr {[dict get $sizing summary gain_tail] / 2 / [blest::size::width $plan integ.mirror]}]
    set drive [expr {[dict get $sizing summary stage2] / [blest::size::width $plan integ.drive]}]
    near $drive $mirror 0.05
} -result 1

test integrator-4.2 {every corner reports gains at three points of the swing, all over 40 dB} -body {
    set ok 1
    dict for {corner fields} [dict get $sizing report] {
        if {[llength [dict get $fields gains]] != 3 || [tcl::mathfunc::min {*}[dict get $fields gains]] < 40} {
            set ok 0
        }
    }
    set ok
} -result 1

test integrator-4.3 {a gain bound no amplifier meets stops the sizing} -body {
    set tight [dict replace $spec integrator_gain_db 80]
    lindex [failure {blest::size::design $tight [blest::kit::get th] $corners $passives}] 1
} -match regexp -result {^integrator gain \d+\.\d dB is under 80\.0 dB at (tt|slow_cold|fast_hot)$}

test integrator-4.4 {a hold margin no Cc meets stops the sizing} -body {
    set tight [dict replace $spec hold_margin_deg 89]
    lindex [failure {blest::size::design $tight [blest::kit::get th] $corners $passives}] 1
} -match regexp -result {^(hold|track) loop phase margin \d+\.\d deg is under (89|60)\.0 deg at (tt|slow_cold|fast_hot)$}

test integrator-4.6 {Cc is the smallest square that keeps the hold margin} -body {
    set plan [dict get $sizing plan]
    set units [dict get $plan integ.hold units]
    set side [dict get $plan integ.comp w]
    set amplifier [dict create unit [dict get $sizing summary unit] tail [dict get $sizing summary gain_tail] \
        stage2 [dict get $sizing summary stage2] quiescent [dict get $sizing summary quiescent] \
        sinkleg [expr {[dict get $sizing summary unit] * [blest::size::width $plan integ.sinkleg]}]]
    set result {}
    foreach trial [list [expr {$side - 0.5}] $side] {
        dict set plan integ.comp w $trial
        dict set plan integ.comp l $trial
        set least Inf
        dict for {corner fields} [dict get $sizing report] {
            set unit [expr {[dict get $fields hold] / $units}]
            set loops [lindex [blest::size::corner_loops $spec $plan $corner [dict get $corners $corner vdd] \
                [dict get $fields vri] [dict get $fields vrg] [dict get $fields hold] [dict get $fields gmf] \
                $passives $amplifier] 2]
            set least [expr {min($least, [dict get $loops hold_margin])}]
        }
        lappend result [expr {$least >= [dict get $spec hold_margin_deg]}]
    }
    set result
} -result {0 1}

test integrator-4.7 {every corner has a schematic bandwidth of its own, apart from the wired one} -body {
    set ok 1
    dict for {corner fields} [dict get $sizing report] {
        if {[dict get $fields schematic] <= 0 || abs([dict get $fields schematic] / [dict get $fields bandwidth] - 1) < 0.01} {
            set ok 0
        }
    }
    set ok
} -result 1

test integrator-4.8 {unwired zeroes every wiring node and keeps the rest} -body {
    set bare [blest::size::unwired {node_cap_pf 0.02 wiring_pf {iin 0.15 g 0.19}}]
    list [dict get $bare node_cap_pf] [dict get $bare wiring_pf]
} -result {0.02 {iin 0 g 0}}

test integrator-4.9 {a spec without wiring allowances fails} -body {
    catch {blest::size::unwired {node_cap_pf 0.02}}
} -result 1

test integrator-4.5 {the follower sink covers the full-scale peak} -body {
    expr {[dict get $sizing summary quiescent] >= 256e-6}
} -result 1

cleanupTests
