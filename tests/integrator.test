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

# WIRING IN THE LOOP MODEL
# A record with vh_a at 300 fF of which 100 fF couple to ga and 20 fF to the
# other channel's gb, and ga at 150 fF: the model puts 200 fF from vc to
# ground (gb is not a node of channel A), 50 fF from x to ground and the
# 100 fF between them.

set record {totals {vh_a 300 ga 150 gb 170} couplings {{ga vh_a} 100 {gb vh_a} 20} resistance {}}

test integrator-3.1 {couplings between model nodes stay couplings, the rest goes to ground} -body {
    lsort [blest::size::wire_elements $record a {x xp y vc vf}]
} -result {{c vc 0 2e-13} {c x 0 5e-14} {c x vc 1e-13}}

test integrator-3.2 {channel B reads its own nets and none of channel A} -body {
    blest::size::wire_elements $record b {x vc}
} -result {{c x 0 1.7e-13}}

test integrator-3.3 {a recorded resistance is read, a missing one fails, the schematic has none} -body {
    set wired {source extraction totals {} couplings {} resistance {{vh_a follower hold} 75}}
    list [blest::size::wire_resistance $wired vh_a follower hold] \
        [failure {blest::size::wire_resistance $wired vh_b follower hold}] \
        [blest::size::wire_resistance [blest::size::bare_wiring] vh_a follower hold]
} -result {75 {BLEST {wiring record has no resistance vh_b follower hold}} 0.0}

test integrator-3.4 {no wiring at all is empty} -body {
    blest::size::wire_elements [blest::size::bare_wiring] a {x vc}
} -result {}

# WHOLE SIZING
# These read build/sky130/tables, which `make` writes before the tests run,
# and the committed wiring record.  The sizing is the loop model's alone;
# the simulated hold margin needs a kit name (bin/blest size does that).

blest::kit::load sky130
set spec [blest::load_data [file join [file dirname $here] spec th.tcl] spec]
set corners [blest::kit::get corners]
set passives [dict create]
foreach corner [dict keys $corners] {
    dict set passives $corner [blest::table::passives sky130 $corner]
}
set wiring [blest::size::wiring sky130]
set sizing [blest::size::design $spec [blest::kit::get th] $corners $passives $wiring]

proc reversed {dictionary} {
    set result [dict create]
    foreach key [lreverse [dict keys $dictionary]] {
        dict set result $key [dict get $dictionary $key]
    }
    return $result
}

proc amplifier_of {sizing} {
    set plan [dict get $sizing plan]
    return [dict create unit [dict get $sizing summary unit] tail [dict get $sizing summary gain_tail] \
        stage2 [dict get $sizing summary stage2] quiescent [dict get $sizing summary quiescent] \
        sinkleg [expr {[dict get $sizing summary unit] * [blest::size::width $plan integ.sinkleg]}]]
}

# The drive has whole fingers, so its density is the mirror's to within
# half a finger.
test integrator-4.1 {the second stage runs at the mirror's current density} -body {
    set plan [dict get $sizing plan]
    set mirror [expr {[dict get $sizing summary gain_tail] / 2 / [blest::size::width $plan integ.mirror]}]
    set exact [expr {[dict get $sizing summary stage2] / $mirror / [dict get $plan integ.drive w]}]
    expr {abs([dict get $plan integ.drive nf] - $exact) <= 0.5}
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
    lindex [failure {blest::size::design $tight [blest::kit::get th] $corners $passives $wiring}] 1
} -match glob -result {no split, nulling resistor and Miller capacitor keep the hold loop's phase margin (60 deg in the loop model) and gain margin (* dB):
tail * fingers: gain under 80 dB*}

test integrator-4.4 {a hold margin no Cc meets stops the sizing} -body {
    set tight [dict replace $spec hold_margin_deg 150]
    lindex [failure {blest::size::design $tight [blest::kit::get th] $corners $passives $wiring}] 1
} -match glob -result {no split, nulling resistor and Miller capacitor keep the hold loop's phase margin (150 deg in the loop model) and gain margin (* dB):*no Cc keeps the hold margin*}

test integrator-4.9 {a gain-margin bound no Cc meets stops the sizing and names the bound} -body {
    set tight [dict replace $spec hold_gain_margin_db 40]
    lindex [failure {blest::size::design $tight [blest::kit::get th] $corners $passives $wiring}] 1
} -match glob -result {no split, nulling resistor and Miller capacitor keep the hold loop's phase margin (* deg in the loop model) and gain margin (40 dB):*no Cc keeps the hold margin*}

# Hold loop of channel A at mid scale on the schematic (no wiring): the
# crossover is near gm1 / (2 pi Cc) times the divider C / (C + Cx), Cx being
# the other capacitance on g and the pair gate.  The poles beyond and the
# nulling resistor move it by a few per cent; 20 % still catches a factor of
# two or Cc taken for C.
test integrator-4.5 {hold crossover against gm1 / (2 pi Cc) and the divider at every corner} -body {
    set plan [dict get $sizing plan]
    set amplifier [amplifier_of $sizing]
    set ok {}
    dict for {corner fields} [dict get $sizing report] {
        set vdd [dict get $corners $corner vdd]
        set values [blest::size::devices $plan $corner $vdd [dict get $fields vri] [dict get $fields vrg] $amplifier]
        set elements [blest::size::integrator_network $spec $plan $corner $vdd [dict get $fields vri] $values \
            $passives [dict get $fields hold] [blest::size::bare_wiring] a hold]
        set others 0.0
        foreach element $elements {
            lassign $element kind a b value
            if {$kind eq "c" && ($a in {x xp y} || $b in {x xp y}) && !($a eq "x" && $b eq "vc")} {
                set others [expr {$others + $value}]
            }
        }
        set hold [dict get $fields hold]
        set hand [expr {[dict get $values gm1] / (2 * acos(-1) * [dict get $fields comp]) * $hold / ($hold + $others)}]
        set model [dict get [blest::size::loop_margin [list blest::size::hold_gain $elements]] crossover]
        lappend ok [expr {abs($model / $hand - 1) < 0.2}]
    }
    set ok
} -result {1 1 1}

test integrator-4.6 {half a micron less Cc misses the hold margin at some corner} -body {
    set plan [dict get $sizing plan]
    set amplifier [amplifier_of $sizing]
    set result {}
    set side [dict get $plan integ.comp w]
    foreach trial [list [expr {$side - 0.5}] $side] {
        dict set plan integ.comp w $trial
        dict set plan integ.comp l $trial
        set least Inf
        dict for {corner fields} [dict get $sizing report] {
            set loops [blest::size::corner_loops $spec $plan $corner [dict get $corners $corner vdd] \
                [dict get $fields vri] [dict get $fields vrg] [dict get $fields hold] [dict get $fields gmf] \
                $passives $amplifier $wiring]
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

test integrator-4.8 {the wiring costs hold margin at every corner} -body {
    set plan [dict get $sizing plan]
    set amplifier [amplifier_of $sizing]
    set ok {}
    dict for {corner fields} [dict get $sizing report] {
        set arguments [list $spec $plan $corner [dict get $corners $corner vdd] [dict get $fields vri] \
            [list [dict get $fields vrg]] [dict get $fields hold] $passives $amplifier]
        set bare [blest::size::hold_figures {*}$arguments [blest::size::bare_wiring] a]
        set wired [blest::size::hold_figures {*}$arguments $wiring a]
        lappend ok [expr {[dict get $wired margin] < [dict get $bare margin] - 3}]
    }
    set ok
} -result {1 1 1}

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

test integrator-4.11 {a margin limit just over the least corner misses, just under it does not} -body {
    set plan [dict get $sizing plan]
    set report [dict get $sizing report]
    set units [dict get $plan integ.hold units]
    set least Inf
    dict for {corner fields} $report {
        set least [expr {min($least, [dict get $fields track_margin])}]
    }
    lmap limit [list [expr {$least + 0.01}] [expr {$least - 0.01}]] {
        blest::size::misses_margin $spec $plan $corners $report $report $passives [amplifier_of $sizing] $units \
            track $limit $wiring
    }
} -result {1 0}

test integrator-4.12 {per-corner limits: just over one corner's margin misses, in both corner orders} -body {
    set plan [dict get $sizing plan]
    set report [dict get $sizing report]
    set units [dict get $plan integ.hold units]
    set limits [dict create]
    dict for {corner fields} $report {
        set vdd [dict get $corners $corner vdd]
        set margin [dict get [blest::size::hold_figures $spec $plan $corner $vdd [dict get $fields vri] \
            [list [dict get $fields vrg]] [dict get $fields hold] $passives [amplifier_of $sizing] $wiring a] margin]
        dict set limits $corner [expr {$margin - 0.01}]
    }
    set result {}
    foreach corner [dict keys $limits] {
        set over [dict replace $limits $corner [expr {[dict get $limits $corner] + 0.02}]]
        foreach order [list $corners [reversed $corners]] {
            lappend result [blest::size::misses_margin $spec $plan $order $report $report $passives \
                [amplifier_of $sizing] $units hold $over $wiring]
        }
    }
    list [blest::size::misses_margin $spec $plan $corners $report $report $passives [amplifier_of $sizing] $units \
        hold $limits $wiring] $result
} -result {0 {1 1 1 1 1 1}}

test integrator-4.13 {a loop that the model does not know fails} -body {
    set plan [dict get $sizing plan]
    failure {blest::size::misses_margin $spec $plan $corners [dict get $sizing report] [dict get $sizing report] \
        $passives [amplifier_of $sizing] [dict get $plan integ.hold units] outer 60 $wiring}
} -result {BLEST {unknown loop outer (hold or track)}}

test integrator-4.14 {the follower sink covers the full-scale peak} -body {
    expr {[dict get $sizing summary quiescent] >= 256e-6}
} -result 1

# GAIN-MARGIN BOUND
# The spec's hold_gain_margin_db is kept by the simulated hold loop; the loop
# model reads higher, so later passes of the sizer hold the model to one
# bound per corner, the spec's plus what the model read over the simulation.

test integrator-6.1 {per-corner gain bounds: just over one corner's gain margin misses, in both corner orders} -body {
    set plan [dict get $sizing plan]
    set report [dict get $sizing report]
    set units [dict get $plan integ.hold units]
    set bounds [dict create]
    dict for {corner fields} $report {
        set vdd [dict get $corners $corner vdd]
        set gain [dict get [blest::size::hold_figures $spec $plan $corner $vdd [dict get $fields vri] \
            [list [dict get $fields vrg]] [dict get $fields hold] $passives [amplifier_of $sizing] $wiring a] gain_margin]
        dict set bounds $corner [expr {$gain - 0.01}]
    }
    set result {}
    foreach corner [dict keys $bounds] {
        set over [dict replace $spec hold_gain_margin_db \
            [dict replace $bounds $corner [expr {[dict get $bounds $corner] + 0.02}]]]
        foreach order [list $corners [reversed $corners]] {
            lappend result [blest::size::misses_margin $over $plan $order $report $report $passives \
                [amplifier_of $sizing] $units hold 0 $wiring]
        }
    }
    list [blest::size::misses_margin [dict replace $spec hold_gain_margin_db $bounds] $plan $corners $report $report \
        $passives [amplifier_of $sizing] $units hold 0 $wiring] $result
} -result {0 {1 1 1 1 1 1}}

test integrator-6.2 {one bound for all corners, or one per corner} -body {
    list [blest::size::gain_bound {hold_gain_margin_db 6} slow_cold] \
        [blest::size::gain_bound {hold_gain_margin_db {tt 7.5 slow_cold 8.25 fast_hot 9}} slow_cold] \
        [blest::size::bound_text 6 dB] [blest::size::bound_text {tt 7.5 fast_hot 9} dB]
} -result {6 8.25 {6 dB} {7.5 dB at tt, 9.0 dB at fast_hot}}

test integrator-6.3 {calibrated bounds add what the model read over the simulation, never less than the spec} -body {
    set plan [dict get $sizing plan]
    set report [dict get $sizing report]
    set model [dict create]
    dict for {corner fields} $corners {
        set hold [expr {[dict get $plan integ.hold units] \
            * [blest::size::capacitor_value $plan integ.hold [dict get $passives $corner]]}]
        dict set model $corner [dict get [blest::size::corner_loops $spec $plan $corner [dict get $fields vdd] \
            [dict get $report $corner vri] [dict get $report $corner vrg] $hold [dict get $report $corner gmf] \
            $passives [amplifier_of $sizing] $wiring] hold_gain_margin]
    }
    # the simulation 1.5 dB under the model at tt and 1 dB over it elsewhere
    set figures [dict create]
    dict for {corner gain} $model {
        dict set figures $corner gain_margin [expr {$corner eq "tt" ? $gain - 1.5 : $gain + 1.0}]
    }
    set result {}
    foreach order [list $corners [reversed $corners]] {
        set bounds [blest::size::calibrated_gains $spec $plan $order $report $report $passives \
            [amplifier_of $sizing] $wiring $figures]
        lappend result [lmap corner {tt slow_cold fast_hot} {
            format %.2f [expr {[dict get $bounds $corner] - [dict get $spec hold_gain_margin_db]}]
        }]
    }
    set result
} -result {{1.50 0.00 0.00} {1.50 0.00 0.00}}

test integrator-6.4 {least simulated margins pick the least of each over corners given in either order} -body {
    set one {tt {margin 62.0 gain_margin 7.0} fast_hot {margin 61.0 gain_margin 8.0}}
    set two {fast_hot {margin 61.0 gain_margin 8.0} tt {margin 62.0 gain_margin 7.0}}
    list [blest::size::least_simulated $one] [blest::size::least_simulated $two]
} -result {{61.0 7.0} {61.0 7.0}}

test integrator-6.5 {simulated figures with no gain margin, a garbled one or none at all fail} -body {
    list [failure {blest::size::least_simulated {tt {margin 62.0}}}] \
        [failure {blest::size::least_simulated {tt {margin 62.0 gain_margin 6,5}}}] \
        [failure {blest::size::least_simulated {tt {margin 62.0 gain_margin NaN}}}] \
        [failure {blest::size::least_simulated {}}]
} -result {{BLEST {simulated hold figures at tt have no number for gain_margin}} {BLEST {simulated hold figures at tt have no number for gain_margin}} {BLEST {simulated hold figures at tt have no number for gain_margin}} {BLEST {no simulated hold figures}}}

cleanupTests
