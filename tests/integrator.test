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

# AMPLIFIER POLES

test integrator-5.1 {three separate poles come back lowest first, whichever node holds the lowest} -body {
    set caps {c1 1e-13 c2 1e-13 comp 0 hold 2e-12 hold_load 0}
    set first [blest::size::amplifier_poles {gm2 0 gm_f 0 g1 1e-5 g2 2e-5 go 4e-3} $caps]
    set second [blest::size::amplifier_poles {gm2 0 gm_f 0 g1 2e-5 g2 1e-5 go 4e-3} $caps]
    set expected [list [expr {1e-5 / 1e-13 / (2 * $blest::size::pi)}] [expr {2e-5 / 1e-13 / (2 * $blest::size::pi)}] \
        [expr {4e-3 / 2e-12 / (2 * $blest::size::pi)}]]
    set ok 1
    foreach poles [list $first $second] {
        foreach pole $poles frequency $expected {
            if {![near [lindex $pole 0] $frequency 1e-6] || [lindex $pole 1] != 0.5} {
                set ok 0
            }
        }
    }
    set ok
} -result 1

# The same small-signal circuit as a netlist of conductances, controlled
# sources and capacitors, through ngspice's pole-zero analysis.
test integrator-5.2 {the poles agree with ngspice pz on the same circuit} -body {
    set amplifier {gm2 4e-4 gm_f 4e-3 g1 1e-5 g2 1e-5 go 4e-3}
    set caps {c1 1e-13 c2 7.5e-14 comp 2e-13 hold 2.5e-12 hold_load 0.2e-12}
    set folder [file join [temporaryDirectory] poles]
    file mkdir $folder
    set deck [file join $folder pz.sp]
    set out [open $deck w]
    puts $out "* amplifier poles, second method\nvin g 0 dc 0 ac 1\ngin 0 o1 g 0 1e-3\nr1 o1 0 1e5\nc1 o1 0 1e-13"
    puts $out "cc o1 vh 2e-13\ng2 o2 0 o1 0 4e-4\nr2 o2 0 1e5\nc2 o2 0 7.5e-14\ngf 0 vh o2 0 4e-3\nro vh 0 250"
    puts $out "ch vh 0 2.7e-12\n.control\npz g 0 vh 0 vol pol\nprint all\n.endc\n.end"
    close $out
    set log [exec ngspice -b $deck 2>@1]
    set spice {}
    foreach {- real imaginary} [regexp -all -inline {pole\(\d\) = ([-0-9.e+]+),\s*([-0-9.e+]+)} $log] {
        if {$imaginary >= 0} {
            lappend spice [list [expr {hypot($real, $imaginary) / (2 * $blest::size::pi)}] \
                [expr {$imaginary == 0 ? 0.5 : hypot($real, $imaginary) / (-2 * $real)}]]
        }
    }
    set spice [lsort -real -index 0 $spice]
    set model [blest::size::amplifier_poles $amplifier $caps]
    set ok [expr {[llength $spice] == 2 && [llength $model] == 2}]
    foreach a $model b $spice {
        if {![near [lindex $a 0] [lindex $b 0] 1e-3] || ![near [lindex $a 1] [lindex $b 1] 1e-3]} {
            set ok 0
        }
    }
    list $ok [format %.3g [lindex $model 1 1]]
} -cleanup {
    file delete -force [file join [temporaryDirectory] poles]
} -result {1 1.44}

test integrator-5.3 {an amplifier without its follower conductance fails} -body {
    catch {blest::size::amplifier_poles {gm2 4e-4 gm_f 4e-3 g1 1e-5 g2 1e-5} \
        {c1 1e-13 c2 7.5e-14 comp 2e-13 hold 2.5e-12 hold_load 0.2e-12}}
} -result 1

test integrator-5.4 {no capacitance at all fails rather than giving poles} -body {
    failure {blest::size::amplifier_poles {gm2 4e-4 gm_f 4e-3 g1 1e-5 g2 1e-5 go 4e-3} \
        {c1 0 c2 0 comp 0 hold 0 hold_load 0}}
} -result {BLEST {the amplifier model has fewer than three poles}}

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

test integrator-4.10 {the dominant pole is gm1/Cc over the DC gain within 15 % at every corner} -body {
    set ok 1
    dict for {corner fields} [dict get $sizing report] {
        set hand [expr {[dict get $fields gbw] / pow(10, [lindex [dict get $fields gains] 1] / 20.0)}]
        set model [lindex [dict get $fields poles] 0 0]
        if {abs($model / $hand - 1) > 0.15} {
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

test integrator-4.11 {a margin limit just over the least corner misses, just under it does not} -body {
    set plan [dict get $sizing plan]
    set report [dict get $sizing report]
    set amplifier [dict create unit [dict get $sizing summary unit] tail [dict get $sizing summary gain_tail] \
        stage2 [dict get $sizing summary stage2] quiescent [dict get $sizing summary quiescent] \
        sinkleg [expr {[dict get $sizing summary unit] * [blest::size::width $plan integ.sinkleg]}]]
    set units [dict get $plan integ.hold units]
    set least Inf
    dict for {corner fields} $report {
        set least [expr {min($least, [dict get $fields track_margin])}]
    }
    lmap limit [list [expr {$least + 0.01}] [expr {$least - 0.01}]] {
        blest::size::misses_margin $spec $plan $corners $report $report $passives $amplifier $units track $limit
    }
} -result {1 0}

test integrator-4.12 {a loop that the model does not know fails} -body {
    set plan [dict get $sizing plan]
    set amplifier [dict create unit [dict get $sizing summary unit] tail [dict get $sizing summary gain_tail] \
        stage2 [dict get $sizing summary stage2] quiescent [dict get $sizing summary quiescent] \
        sinkleg [expr {[dict get $sizing summary unit] * [blest::size::width $plan integ.sinkleg]}]]
    catch {blest::size::misses_margin $spec $plan $corners [dict get $sizing report] [dict get $sizing report] \
        $passives $amplifier [dict get $plan integ.hold units] outer 60}
} -result 1

test integrator-4.5 {the follower sink covers the full-scale peak} -body {
    expr {[dict get $sizing summary quiescent] >= 256e-6}
} -result 1

cleanupTests
