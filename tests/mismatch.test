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

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] blest-mismatch-[pid]]
file delete -force $scratch
set blest::table::build $scratch
blest::kit::load sky130

# Points on the law at both areas and at gm/ID 20 and 6, with sigma in V.
proc law_points {avt abeta2} {
    set points {}
    foreach gm_id {20 6} density {0.5 10} {
        foreach area {{2 0.5} {8 2}} {
            lassign $area w l
            lappend points [dict create w $w l $l density $density gm_id $gm_id \
                sigma [blest::mismatch::sigma $avt $abeta2 $w $l $gm_id]]
        }
    }
    return $points
}

proc scale_point {points index factor} {
    set point [lindex $points $index]
    dict set point sigma [expr {$factor * [dict get $point sigma]}]
    return [lreplace $points $index $index $point]
}

# FIT

test mismatch-1.1 {the fit returns the coefficients of points on the law} -body {
    set law [blest::mismatch::fit nfet_01v8 [law_points 5 1]]
    list [format %.6g [dict get $law avt]] [format %.6g [dict get $law abeta2]]
} -result {5 1}

test mismatch-1.2 {a point 35 % off the law fails and names the point} -body {
    failure {blest::mismatch::check nfet_01v8 [scale_point [law_points 5 1] 3 1.35] 5 1}
} -match glob -result {BLEST {nfet_01v8: the point at 8 x 2 um, 10 uA/sq (gm/ID 6) has sigma * mV, 35 % off the fitted * mV (limit 30 %)}}

test mismatch-1.3 {a point 25 % off the law passes} -body {
    lmap deviation [blest::mismatch::check nfet_01v8 [scale_point [law_points 5 1] 3 1.25] 5 1] {
        format %.2f $deviation
    }
} -result {0.00 0.00 0.00 0.25}

test mismatch-1.4 {a point far off the law fails the fit} -body {
    failure {blest::mismatch::fit pfet_01v8 [scale_point [law_points 5 1] 0 3]}
} -match glob -result {BLEST {pfet_01v8: the point at 2 x 0.5 um, 0.5 uA/sq (gm/ID 20) *off the fitted*}}

test mismatch-1.5 {sigma falling towards strong inversion keeps a negative A_beta square} -body {
    set law [blest::mismatch::fit pfet_01v8_lvt [law_points 12 -20]]
    list [format %.6g [dict get $law avt]] [format %.6g [dict get $law abeta2]]
} -result {12 -20}

test mismatch-1.5a {a negative A_beta square that leaves no variance at the gm/ID asked for fails} -body {
    failure {blest::mismatch::sigma 12 -20 2 0.5 2}
} -result {BLEST {the mismatch law gives no positive variance at gm/ID 2}}

test mismatch-1.6 {sigma rising steeply with gm/ID gives a negative A_vt square} -body {
    set points [law_points 5 400]
    set points [scale_point [scale_point $points 0 0.5] 1 0.5]
    failure {blest::mismatch::fit nfet_01v8_lvt $points}
} -match glob -result {BLEST {nfet_01v8_lvt: the fit gives A_vt^2 = -* (mV um)^2, which is not positive}}

test mismatch-1.7 {points at one gm/ID cannot separate the terms} -body {
    set points {}
    foreach point [law_points 5 1] {
        dict set point gm_id 10
        lappend points $point
    }
    failure {blest::mismatch::fit nfet_01v8 $points}
} -match glob -result {BLEST {nfet_01v8: the mismatch points do not separate A_vt from A_beta*}}

# READER
# Tables written into the scratch build folder, as the sweep writes them.

proc write_table {kit devices} {
    set entries [dict create]
    set seed 1301
    foreach device $devices {
        dict set entries $device [dict create model sky130_fd_pr__$device avt 5 abeta2 1 \
            pairs 100 seed [incr seed] \
            points {{w 2 l 0.5 density 0.5 gm_id 20 sigma 3.5} {w 8 l 2 density 10 gm_id 6 sigma 0.9}}]
    }
    set record [dict create kit $kit corner tt temp 27 units {avt {mV um}} devices $entries]
    set path [blest::mismatch::path sky130]
    blest::write_file $path [blest::table::text $record mismatch "bin/blest sweep $kit"]
    return $path
}

set all {nfet_01v8 pfet_01v8 nfet_01v8_lvt pfet_01v8_lvt}

test mismatch-2.1 {a missing table fails} -setup {
    file delete -force [blest::mismatch::path sky130]
} -body {
    failure {blest::mismatch::load sky130}
} -match glob -result {BLEST {no mismatch table *mismatch.tcl: run bin/blest sweep sky130 first}}

test mismatch-2.2 {a complete table loads} -body {
    write_table sky130 $all
    set record [blest::mismatch::load sky130]
    list [dict keys [dict get $record devices]] [dict get $record devices pfet_01v8 seed]
} -result {{nfet_01v8 pfet_01v8 nfet_01v8_lvt pfet_01v8_lvt} 1303}

test mismatch-2.3 {a garbled table fails} -body {
    set path [write_table sky130 $all]
    blest::write_file $path "[blest::read_file $path]\}\n"
    lassign [failure {blest::mismatch::load sky130}] code message
    list $code [string match {*mismatch.tcl is garbled: *} $message]
} -result {BLEST 1}

test mismatch-2.4 {a table for another kit fails} -body {
    write_table nokit $all
    failure {blest::mismatch::load sky130}
} -match glob -result {BLEST {*mismatch.tcl: table is for kit nokit, not sky130}}

test mismatch-2.5 {a table without one device fails} -body {
    write_table sky130 {nfet_01v8 pfet_01v8 nfet_01v8_lvt}
    failure {blest::mismatch::load sky130}
} -match glob -result {BLEST {*mismatch.tcl: no mismatch for device pfet_01v8_lvt}}

test mismatch-2.6 {a threshold coefficient of zero fails} -body {
    set path [write_table sky130 $all]
    blest::write_file $path [regsub {(avt\s+)5\n} [blest::read_file $path] "\\10\n"]
    failure {blest::mismatch::load sky130}
} -match glob -result {BLEST {*mismatch.tcl: nfet_01v8 avt is '0', not a positive number}}

test mismatch-2.6a {a word for the A_beta square fails} -body {
    set path [write_table sky130 $all]
    blest::write_file $path [regsub {(abeta2\s+)1\n} [blest::read_file $path] "\\1low\n"]
    failure {blest::mismatch::load sky130}
} -match glob -result {BLEST {*mismatch.tcl: nfet_01v8 abeta2 is 'low', not a number}}

test mismatch-2.7 {a point with a word for sigma fails} -body {
    set path [write_table sky130 $all]
    blest::write_file $path [string map {"sigma 0.9" "sigma low"} [blest::read_file $path]]
    failure {blest::mismatch::load sky130}
} -match glob -result {BLEST {*mismatch.tcl: nfet_01v8 point 2 sigma is 'low', not a positive number}}

test mismatch-2.8 {an unknown kit fails} -body {
    failure {blest::mismatch::load nokit}
} -match glob -result {BLEST {unknown kit nokit*}}

# OFFSET
# A_vt 5 mV um and an A_beta square of 1 (% um)^2 at 4 x 1 um and gm/ID 10:
# sqrt(5^2 / 4 + (10 * 1 / 10)^2 / 4) = sqrt(6.5) = 2.5495 mV.

test mismatch-3.1 {offset sigma of one pair from the table} -body {
    write_table sky130 $all
    format %.5g [blest::mismatch::offset_sigma sky130 nfet_01v8 4 1 10]
} -result 0.0025495

test mismatch-3.2 {offset sigma of a device the table does not hold fails} -body {
    failure {blest::mismatch::offset_sigma sky130 nfet_g5v0d10v5 4 1 10}
} -match glob -result {BLEST {*mismatch.tcl: no mismatch for device nfet_g5v0d10v5}}

test mismatch-3.3 {offset sigma at a gm/ID of zero fails} -body {
    failure {blest::mismatch::offset_sigma sky130 nfet_01v8 4 1 0}
} -result {BLEST {mismatch of nfet_01v8: gm/ID '0' is not a positive number}}

test mismatch-3.4 {offset sigma at a gm/ID past twice the measured span fails} -body {
    write_table sky130 $all
    failure {blest::mismatch::offset_sigma sky130 nfet_01v8 4 1 41}
} -result {BLEST {mismatch of nfet_01v8: gm/ID 41 lies outside the measured 3 to 40}}

test mismatch-3.5 {offset sigma under half the measured span fails} -body {
    failure {blest::mismatch::offset_sigma sky130 nfet_01v8 4 1 2.9}
} -result {BLEST {mismatch of nfet_01v8: gm/ID 2.9 lies outside the measured 3 to 40}}

test mismatch-3.6 {threshold sigma of one pair is the first term alone} -body {
    format %.5g [blest::mismatch::threshold_sigma sky130 nfet_01v8 4 1]
} -result 0.0025

# DECKS

test mismatch-4.1 {a length below the kit's shortest fails} -body {
    failure {blest::mismatch::deck pfet_01v8_lvt 1 10 {{2 0.34}}}
} -result {BLEST {mismatch of pfet_01v8_lvt: l=0.34 um is outside the kit's lengths 0.35 0.5 1 2}}

test mismatch-4.2 {the deck switches mismatch on and sets its seed} -body {
    set deck [blest::mismatch::deck nfet_01v8 1301 2 {{2 0.5}}]
    list [regexp -line {^\.option seed=1301$} $deck] [regexp -line {^\.param MC_MM_SWITCH=1$} $deck] \
        [regexp -line {^\.param MC_MM_SWITCH=0} $deck]
} -result {1 1 0}

test mismatch-4.3 {a width without a model bin fails the run} -body {
    set run [file join $scratch nobin]
    list [failure {blest::spice::run $run [blest::mismatch::deck nfet_01v8 1 2 {{0.36 0.5}}]}] \
        [regexp {could not find a valid modelname} [blest::read_file [file join $run ngspice.log]]]
} -match glob -result {{BLEST {ngspice exited with 1 in *nobin*}} 1}

# REAL RUNS
# Ten nfet_01v8 pairs at 2 x 0.5 um, twice with the same seed, in under a
# second.

set areas {{2 0.5}}
set deck [blest::mismatch::deck nfet_01v8 1301 10 $areas]
set logs [blest::spice::run_many [list [list [file join $scratch first] $deck] \
    [list [file join $scratch second] $deck]] 2]

test mismatch-5.1 {the same seed repeats the samples exactly} -body {
    lassign $logs first second
    list [expr {[blest::mismatch::sections nfet_01v8 $first 2] eq [blest::mismatch::sections nfet_01v8 $second 2]}] \
        [expr {[blest::mismatch::points nfet_01v8 $first 10 $areas] eq [blest::mismatch::points nfet_01v8 $second 10 $areas]}]
} -result {1 1}

test mismatch-5.2 {the samples spread by millivolts and gm/ID falls with the density} -body {
    lassign [blest::mismatch::points nfet_01v8 [lindex $logs 0] 10 $areas] moderate strong
    list [expr {[dict get $moderate sigma] > 1e-3 && [dict get $moderate sigma] < 20e-3}] \
        [expr {[dict get $moderate gm_id] > 12 && [dict get $strong gm_id] < 9}]
} -result {1 1}

test mismatch-5.3 {a log without one gate voltage fails and names the point} -body {
    set log [regsub -all -line {^b1_7 = .*$} [lindex $logs 0] {}]
    failure {blest::mismatch::points nfet_01v8 $log 10 $areas}
} -result {BLEST {nfet_01v8 at 2 x 0.5 um, 0.5 uA/sq: ngspice printed no b1_7}}

test mismatch-5.4 {a log with a word for a value fails} -body {
    set log [regsub -line {^(@m\.xa1_3\.msky130_fd_pr__nfet_01v8\[gm\] = ).*$} [lindex $logs 0] {\1nan}]
    failure {blest::mismatch::points nfet_01v8 $log 10 $areas}
} -result {BLEST {mismatch of nfet_01v8: ngspice value @m.xa1_3.msky130_fd_pr__nfet_01v8[gm] is 'nan', not a number}}

test mismatch-5.5 {a log that stops after the first operating point fails} -body {
    set log [lindex $logs 0]
    set log [string range $log 0 [string first "operating point 2" $log]-1]
    failure {blest::mismatch::points nfet_01v8 $log 10 $areas}
} -result {BLEST {mismatch of nfet_01v8: the log ends after operating point 1 of 2}}

test mismatch-5.6 {with the mismatch switch off the pairs agree and the run fails} -body {
    set off [string map {".param MC_MM_SWITCH=1" ".param MC_MM_SWITCH=0"} $deck]
    set log [blest::spice::run [file join $scratch off] $off]
    failure {blest::mismatch::points nfet_01v8 $log 10 $areas}
} -match glob -result {BLEST {nfet_01v8 at 2 x 0.5 um, 0.5 uA/sq: sigma(dVgs) * V and gm/ID * 1/V, so mismatch is not sampled}}

file delete -force $scratch
cleanupTests
