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

proc rounded {sums} {
    return [lmap {key value} $sums {list $key [format %.4f $value]}]
}

blest::kit::load sky130
set geometry [blest::kit::get diffusion]

# PIECES AND JUNCTIONS
# The kit's strips are 0.29 um at the ends and between fingers, stretched by
# 0.26 - l between fingers shorter than 0.26 um.

test netlist-1.1 {interleaved roles come in two halves, the larger first; others whole} -body {
    list [blest::floorplan::pieces integ.drive 5] [blest::floorplan::pieces gmf.pair 10] \
        [blest::floorplan::pieces steer.n 5] [blest::floorplan::pieces integ.tail 1]
} -result {{3 2} {5 5} 5 1}

# integ.drive, w = 4, l = 0.5, five fingers as 3 + 2: strips d s d s and
# d s d, each 4 x 0.29 = 1.16 um2 with a perimeter of 2 (4 + 0.29) = 8.58 um.
# Drain: four strips, 4.64 um2 and 34.32 um; source: three, 3.48 and 25.74.
test netlist-1.2 {junctions of a split role against the hand sums} -body {
    rounded [blest::floorplan::junctions $geometry integ.drive 4 0.5 5]
} -result {{ad 4.6400} {pd 34.3200} {as 3.4800} {ps 25.7400}}

# steer.n, w = 4.75, l = 0.15, two fingers, whole: the stretch of 0.11 um
# goes half to each end strip (0.345 um) and whole to the inner one (0.40).
# Drain: 2 x 4.75 x 0.345 = 3.2775 um2, 2 x 2 (4.75 + 0.345) = 20.38 um;
# source: 4.75 x 0.40 = 1.9 um2, 2 (4.75 + 0.40) = 10.3 um.
test netlist-1.3 {a short channel stretches the strips} -body {
    rounded [blest::floorplan::junctions $geometry steer.n 4.75 0.15 2]
} -result {{ad 3.2775} {pd 20.3800} {as 1.9000} {ps 10.3000}}

test netlist-1.4 {the same fingers split or whole: one more strip each side when split} -body {
    set split [blest::floorplan::junctions $geometry integ.pair 10 0.5 4]
    set whole [blest::floorplan::junctions $geometry steer.n 10 0.5 4]
    list [format %.2f [expr {[dict get $split ad] - [dict get $whole ad]}]] \
        [format %.2f [expr {[dict get $split as] - [dict get $whole as]}]]
} -result {2.90 0.00}

test netlist-1.5 {a geometry without its stretch fails} -body {
    lindex [failure {blest::floorplan::junctions {end 0.29 inner 0.29} steer.n 1 0.15 1}] 0
} -result {TCL LOOKUP DICT stretch}

test netlist-1.6 {every device card carries its junctions} -body {
    blest::netlist::mos_card xd {d g s b} sky130_fd_pr__nfet_01v8_lvt integ.drive 4 0.5 5
} -result {xd d g s b sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=5 ad=4.64 as=3.48 pd=34.32 ps=25.74}

# WIRED SCHEMATIC
# vh_a 300 fF of which 100 fF to ga and 20 fF to gb; ga 150 fF; the follower
# reaches the hold plates through 75 ohm.

set wiring {
    totals {vh_a 300 ga 150 gb 170 iin 140}
    couplings {{ga vh_a} 100 {gb vh_a} 20 {ga iin} 10}
    resistance {{vh_a follower hold} 75 {vh_a follower comp} 40 {vh_a follower taps} 50
        {vh_a follower sink} 0 {ga hold pair} 210}
}

test netlist-2.1 {channel A: its resistances, ground parts less couplings, its own couplings} -body {
    blest::netlist::integrator_wiring $wiring a
} -result {{rwgh g gh 210} {rwvc vf vc 75} {rwvk vf vk 40} {rwvt vf vh 50} {rwvs vf vs 0.001} {cwg1 vc vss 180f} {cwg2 gh vss 40f} {cwc3 gh vc 100f}}

test netlist-2.1a {a record without one of the channel's resistances fails, naming it} -body {
    failure {blest::netlist::integrator_wiring [dict replace $wiring resistance {{vh_a follower hold} 75}] a}
} -result {BLEST {wiring record has no resistance ga hold pair}}

test netlist-2.2 {the top takes shared nets and the couplings across channels or to shared nets} -body {
    blest::netlist::top_wiring $wiring
} -result {{cwg1 iin vss 130f} {cwc2 xib.gh xia.vc 20f} {cwc3 xia.gh iin 10f}}

test netlist-2.3 {a net whose couplings exceed its total gets none to ground} -body {
    blest::netlist::ground_part {totals {ga 50} couplings {{ga vh_a} 100}} ga
} -result 0.0

test netlist-2.4 {a record without totals fails} -body {
    lindex [failure {blest::netlist::integrator_wiring [dict remove $wiring totals] a}] 0
} -result {TCL LOOKUP DICT totals}

# WIRING ROUNDS

test netlist-3.1 {a round lists the changed and the new roles, and nothing when equal} -body {
    set before {devices {integ.comp {w 11 l 11} integ.tail {nf 6}}}
    set after {devices {integ.comp {w 11.5 l 11.5} integ.tail {nf 6} integ.null {l 2.5}}}
    list [blest::rewire::changes $before $after] [blest::rewire::changes $after $after]
} -result {{{integ.comp w 11 l 11 -> w 11.5 l 11.5} {integ.null new}} {}}

cleanupTests
