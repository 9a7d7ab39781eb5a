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

# HAND CALCULATIONS
# Gmf = 256 uA / (0.8 x 0.242 V) = 1.32231 mS
# C = 1.26 mS / (2 pi 125 MHz) - 0.1 pF = 1.60428 pF - 0.1 pF = 1.50428 pF
# Rs = 2 (1/1.32231 mS - 1/3.155 mS) = 2 (756.25 - 316.96) = 878.59 ohm
# switch: nfet 10 um (0.5 x 1.5 fF/um x 0.3 V + 0.25 fF/um x 1.5 V) = 6.0 fC,
#   pfet 4 um (0.5 x 1.2 fF/um x 0.1 V + 0.05 fF/um x 1.7 V) = 0.58 fC, net -5.42 fC;
#   with the pfet 0.2 V short of turning on, 4 um x 0.05 fF/um x 1.8 V = 0.36 fC, net -5.64 fC

test size-1.1 {Gmf from the window} -body {
    near [blest::size::transconductance 256e-6 0.8 0.242] 1.32231e-3 1e-5
} -result 1

test size-1.2 {hold capacitance from Gmf and the design bandwidth} -body {
    near [blest::size::hold_capacitance 1.26e-3 125e6 0.1e-12] 1.50428e-12 1e-5
} -result 1

test size-1.3 {degeneration resistor and back} -body {
    set resistance [blest::size::degeneration 1.32231e-3 3.155e-3]
    list [near $resistance 878.59 1e-4] [near [blest::size::degenerated 3.155e-3 $resistance] 1.32231e-3 1e-6]
} -result {1 1}

proc terms {p_overdrive} {
    return [dict create vdd 1.8 n_on 1.5e-15 n_overlap 0.25e-15 n_overdrive 0.3 \
        p_on 1.2e-15 p_overlap 0.05e-15 p_overdrive $p_overdrive]
}

test size-1.4 {switch charge, nfet against pfet, with its parts} -body {
    set charge [blest::size::switch_charge [terms 0.1] 10 4]
    list [near [dict get $charge net] -5.42e-15] [near [dict get $charge n_channel] 2.25e-15] \
        [near [dict get $charge n_overlap] 3.75e-15] [near [dict get $charge p_channel] 0.24e-15] \
        [near [dict get $charge p_overlap] 0.34e-15]
} -result {1 1 1 1 1}

test size-1.5 {a pfet without overdrive adds only its overlap charge} -body {
    set charge [blest::size::switch_charge [terms -0.2] 10 4]
    list [near [dict get $charge net] -5.64e-15] [dict get $charge p_channel]
} -result {1 0.0}

test size-1.6 {the bandwidth falls when C doubles} -body {
    set single [blest::size::bandwidth 1.3e-3 1.5e-12]
    set double [blest::size::bandwidth 1.3e-3 3e-12]
    list [near $single 137.934e6 1e-4] [near [expr {$single / $double}] 2.0]
} -result {1 1}

# BOUNDS, A CASE ON EACH SIDE

test size-2.1 {switch overdrive just under 0.25 V fails and names the corner} -body {
    failure {blest::size::check_overdrive slow_cold 0.249 0.25}
} -result {BLEST {switch overdrive 0.249 V is under 0.250 V at slow_cold}}

test size-2.2 {switch overdrive just over 0.25 V passes} -body {
    blest::size::check_overdrive slow_cold 0.251 0.25
} -result {}

test size-2.3 {switch pole just under three times the bandwidth fails} -body {
    failure {blest::size::check_pole fast_hot 374.9e6 125e6 3}
} -result {BLEST {switch pole 375 MHz is under 3 x the 125 MHz bandwidth at fast_hot}}

test size-2.4 {switch pole just over three times the bandwidth passes} -body {
    blest::size::check_pole fast_hot 375.1e6 125e6 3
} -result {}

test size-2.5 {supply current just past 2 mA fails} -body {
    failure {blest::size::check_supply fast_hot 2.001e-3 2e-3}
} -result {BLEST {supply current 2.001 mA is over 2.000 mA at fast_hot}}

test size-2.6 {supply current just under 2 mA passes} -body {
    blest::size::check_supply fast_hot 1.999e-3 2e-3
} -result {}

test size-2.7 {follower quiescent current just under the peak fails} -body {
    failure {blest::size::check_follower slow_cold 255e-6 256e-6}
} -result {BLEST {follower quiescent current 255 uA is under the 256 uA peak at slow_cold}}

test size-2.8 {follower quiescent current just over the peak passes} -body {
    blest::size::check_follower slow_cold 257e-6 256e-6
} -result {}

test size-2.9 {degeneration outside 1 to 3 fails on both sides} -body {
    list [failure {blest::size::check_degeneration 0.99}] [failure {blest::size::check_degeneration 3.01}] \
        [blest::size::check_degeneration 2]
} -result {{BLEST {gm x Rs/2 of the Gmf pair is 0.99, outside 1 to 3}} {BLEST {gm x Rs/2 of the Gmf pair is 3.01, outside 1 to 3}} {}}

test size-2.10 {an empty window fails} -body {
    failure {blest::size::check_window tt -0.01}
} -result {BLEST {held-voltage window is -0.010 V at tt}}

# WHOLE SIZING ON THE SWEPT TABLES
# These read build/sky130/tables, which `make` writes before the tests run;
# without them the look-up fails, and so does the test.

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

test size-3.1 {Gmf target is the hand formula at the narrowest window} -body {
    set narrowest Inf
    dict for {corner fields} [dict get $sizing report] {
        set narrowest [expr {min($narrowest, [dict get $fields window])}]
    }
    near [dict get $sizing summary gmf_target] [expr {256e-6 / (0.8 * $narrowest)}] 1e-9
} -result 1

test size-3.2 {hold units are the fewest from equation (3) upwards that keep the track design margin} -body {
    set units [dict get $sizing plan integ.hold units]
    set plan [dict get $sizing plan]
    set fewest Inf
    set held 1
    dict for {corner fields} [dict get $sizing report] {
        set unit [expr {[dict get $fields hold] / $units}]
        set needed [blest::size::hold_capacitance [dict get $fields gmf] 125e6 0.1e-12]
        set fewest [expr {min($fewest, int(floor($needed / $unit + 1e-9)))}]
        if {[dict get $fields track_margin] < [dict get $spec track_design_deg]} {
            set held 0
        }
    }
    set short 0
    if {$units > $fewest} {
        dict for {corner fields} [dict get $sizing report] {
            set unit [expr {[dict get $fields hold] / $units}]
            set amplifier [dict create unit [dict get $sizing summary unit] tail [dict get $sizing summary gain_tail] \
                stage2 [dict get $sizing summary stage2] quiescent [dict get $sizing summary quiescent] \
                sinkleg [expr {[dict get $sizing summary unit] * [blest::size::width $plan integ.sinkleg]}]]
            set loops [blest::size::corner_loops $spec $plan $corner [dict get $corners $corner vdd] \
                [dict get $fields vri] [dict get $fields vrg] [expr {($units - 1) * $unit}] [dict get $fields gmf] \
                $passives $amplifier $wiring]
            if {[dict get $loops track_margin] < [dict get $spec track_design_deg]} {
                set short 1
            }
        }
    } else {
        set short 1
    }
    list $held [expr {$units >= $fewest}] $short
} -result {1 1 1}

# worst-corner charge of the sizing's switch with other widths
proc worst_charge {sizing corners n_width p_width} {
    set worst 0.0
    dict for {corner fields} $corners {
        set terms [blest::size::switch_terms [dict get $sizing plan] $corner [dict get $fields vdd] \
            [dict get $sizing report $corner vri]]
        set worst [expr {max($worst, abs([dict get [blest::size::switch_charge $terms $n_width $p_width] net]))}]
    }
    return $worst
}

# The neighbours are the next drawable widths (whole fingers of at most
# 5 um on a quarter-micron grid), not always 0.25 um away.
test size-3.3 {the pfet width is a local minimum of the worst-corner charge among drawable widths} -body {
    set plan [dict get $sizing plan]
    set n [blest::size::width $plan steer.n]
    set p [blest::size::width $plan steer.p]
    set widths [dict keys [blest::size::switch_widths [dict get $spec switch_width_um]]]
    set index [lsearch -real $widths $p]
    if {$index < 0} {
        error "the pfet of $p um is not a drawable width"
    }
    set chosen [worst_charge $sizing $corners $n $p]
    set narrower [expr {$index == 0 ? Inf : [worst_charge $sizing $corners $n [lindex $widths $index-1]]}]
    set wider [expr {$index == [llength $widths] - 1 ? Inf : [worst_charge $sizing $corners $n [lindex $widths $index+1]]}]
    list [expr {$chosen <= $narrower}] [expr {$chosen <= $wider}]
} -result {1 1}

test size-3.3a {the next narrower candidate nfet would cost the track design margin with the sizing's hold units} -body {
    set plan [dict get $sizing plan]
    set n [blest::size::width $plan steer.n]
    set candidates [blest::size::switch_candidates $spec $plan $corners [dict get $sizing report]]
    set index [lsearch -index {0 0} -real $candidates $n]
    set narrower [lindex $candidates [expr {$index - 1}]]
    if {$index < 1} {
        error "the sizing's nfet of $n um is not a candidate with a narrower one below it"
    }
    set amplifier [dict create unit [dict get $sizing summary unit] tail [dict get $sizing summary gain_tail] \
        stage2 [dict get $sizing summary stage2] quiescent [dict get $sizing summary quiescent] \
        sinkleg [expr {[dict get $sizing summary unit] * [blest::size::width $plan integ.sinkleg]}]]
    blest::size::misses_margin $spec [blest::size::use_switch $plan $narrower] $corners \
        [dict get $sizing report] [dict get $sizing report] $passives $amplifier \
        [dict get $plan integ.hold units] track [dict get $spec track_design_deg] $wiring
} -result 1

test size-3.4 {corners in the other order give the same sizing} -body {
    set other [blest::size::design $spec [blest::kit::get th] [reversed $corners] [reversed $passives] $wiring]
    expr {[dict get $other plan] eq [dict get $sizing plan]}
} -result 1

test size-3.5 {every corner reports its charge balance} -body {
    lsort [dict keys [dict get $sizing report]]
} -result {fast_hot slow_cold tt}

test size-3.6 {a supply limit under the predicted current stops the sizing} -body {
    set tight [dict replace $spec supply_ma 1.7]
    lindex [failure {blest::size::design $tight [blest::kit::get th] $corners $passives $wiring}] 1
} -match regexp -result {^supply current 1\.\d+ mA is over 1\.700 mA at (tt|slow_cold|fast_hot)$}

test size-3.7 {an overdrive bound no reference diode can meet stops the sizing} -body {
    set tight [dict replace $spec switch_overdrive_v 1.5]
    lindex [failure {blest::size::design $tight [blest::kit::get th] $corners $passives $wiring}] 1
} -match regexp -result {^switch overdrive -?\d\.\d+ V is under 1\.500 V at (tt|slow_cold|fast_hot)$}

# KEEPING THE DRAWN SIZING

proc drawn_of {sizing} {
    return [dict get [blest::size::record sky130 $::spec [dict get $sizing plan]] devices]
}

test size-4.1 {a drawn sizing that meets everything is kept as it is} -body {
    set kept [blest::size::design $spec [blest::kit::get th] $corners $passives $wiring {} [drawn_of $sizing]]
    list [expr {[drawn_of $kept] eq [drawn_of $sizing]}] [dict get $kept summary tried]
} -result {1 {{kept the drawn sizing: with the wiring of its own extraction it keeps the gain and both margins}}}

test size-4.2 {a drawn Cc a micron short of the margin is searched again, to the sizing without a drawing} -body {
    set drawn [drawn_of $sizing]
    set side [expr {[dict get $drawn integ.comp w] - 1.0}]
    dict set drawn integ.comp w $side
    dict set drawn integ.comp l $side
    set again [blest::size::design $spec [blest::kit::get th] $corners $passives $wiring {} $drawn]
    list [expr {[drawn_of $again] eq [drawn_of $sizing]}] [lindex [dict get $again summary tried] 0]
} -match glob -result {1 {drawn sizing searched again: the drawn sizing has * deg of hold margin in the loop model at *}}

test size-4.3 {a drawn sizing without its nulling resistor is searched again, naming the role} -body {
    set drawn [drawn_of $sizing]
    dict unset drawn integ.null
    lindex [dict get [blest::size::keep_drawn $spec [dict get $sizing plan] $drawn $corners {} {} $passives 0 {} \
        $wiring {}] tried] 0
} -result {drawn sizing searched again: the drawn sizing has no integ.null}

test size-4.4 {the record of the committed wiring's layout is the drawn one, a changed copy is not} -body {
    set wired [blest::size::wiring sky130]
    set copy [file join [temporaryDirectory] th_pingpong-[pid].tcl]
    blest::write_file $copy "[blest::read_file [blest::record::path sky130 th_pingpong]]# changed\n"
    list [expr {[blest::size::drawn sky130 $spec $wired] ne ""}] [blest::size::drawn sky130 $spec $wired $copy]
} -cleanup {
    file delete $copy
} -result {1 {}}

test size-4.5 {a garbled record whose digest matches fails, naming the file} -body {
    set copy [file join [temporaryDirectory] garbled-[pid].tcl]
    blest::write_file $copy "set record {kit sky130 cell th_pingpong}\n"
    set wired [dict replace [blest::size::wiring sky130] digest [blest::wiring::digest $copy]]
    failure {blest::size::drawn sky130 $spec $wired $copy}
} -cleanup {
    file delete $copy
} -match glob -result {BLEST {*garbled-*.tcl: record has no key devices}}

test size-3.8 {the kit nokit fails} -body {
    failure {blest::size::run nokit th}
} -result {BLEST {unknown kit nokit (no blest/kit/nokit.tcl)}}

test size-3.9 {an unknown design fails} -body {
    lindex [failure {blest::size::run sky130 adc}] 1
} -result {unknown design adc (only th)}

cleanupTests
