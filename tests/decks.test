package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set auto_path [linsert $auto_path 0 [file dirname $here]]
package require blest

# OFFSET DECK
# The deck that bin/blest decks writes, run by ngspice on ideal stand-ins
# (cases/offset) whose held values and LSB are known: the figures must
# come back as the hand calculation gives them.

set cases [file join $here cases offset]
set scratch [file join [temporaryDirectory] decks-[pid]]
file mkdir $scratch
set spec [blest::load_data [file join [file dirname $here] spec th.tcl] spec]

# Runs the offset deck on a stand-in with the held values given (volts) and
# returns the printed figures as a dictionary; ngspice's own errors stay in
# the log.
proc offset_run {name standin held_a held_b} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set cells [string map [list @HELD_A@ $held_a @HELD_B@ $held_b] \
        [blest::read_file [file join $::cases $standin]]]
    set deck [split [blest::decks::offset $::spec] \n]
    set text [join [concat [list [lindex $deck 0] ".param vdd=1.8" $cells] [lrange $deck 1 end]] \n]
    blest::write_file [file join $folder run.sp] $text
    catch {exec ngspice -b [file join $folder run.sp] 2>@1} log
    blest::write_file [file join $folder ngspice.log] $log
    set figures [dict create]
    foreach name {lsb_mv offset_lsb offset_abs_lsb} {
        if {[regexp -line "^$name\\s*=\\s*(\\S+)" $log -> value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc rounded {figures} {
    set result {}
    dict for {name value} $figures {
        lappend result $name [format %.3f $value]
    }
    return $result
}

# 2.1 mV apart over 0.7 mV: 3 LSB, with A above B and then below it.
test decks-1.1 {channel A held 2.1 mV over B reads +3 LSB} -body {
    rounded [offset_run positive behavioural.spice 1.4m -0.7m]
} -result {lsb_mv 0.700 offset_lsb 3.000 offset_abs_lsb 3.000}

test decks-1.2 {channel A held 2.1 mV under B reads -3 LSB, the same magnitude} -body {
    rounded [offset_run negative behavioural.spice -0.7m 1.4m]
} -result {lsb_mv 0.700 offset_lsb -3.000 offset_abs_lsb 3.000}

test decks-1.3 {equal held values read no offset} -body {
    rounded [offset_run equal behavioural.spice 0.35m 0.35m]
} -result {lsb_mv 0.700 offset_lsb 0.000 offset_abs_lsb 0.000}

test decks-1.4 {a block without vh_b prints no offset, so the run fails} -body {
    offset_run no_vh_b no_vh_b.spice 1.4m -0.7m
} -result {}

test decks-1.5 {the deck reads out late in two hold phases of each channel, after the first period} -body {
    regexp -all -inline {meas tran held_\w+ find v\(out\) at=[0-9.]+n} [blest::decks::offset $spec]
} -result {{meas tran held_b1 find v(out) at=73.0n} {meas tran held_a1 find v(out) at=98.0n} {meas tran held_b2 find v(out) at=123.0n} {meas tran held_a2 find v(out) at=148.0n}}

# NONOVERLAP DECK
# cases/nonoverlap: ideal gate edges at known times.  The gap from A to B is
# B's first gate on less A's last gate off, and the figure the smaller gap.

proc nonoverlap_run {name standin {map {}}} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set cells [string map [concat $map {@APOFF@ 0.2 @BN@ 0.3 @AB@ 0.3 @BA@ 0.3}] \
        [blest::read_file [file join $::cases .. nonoverlap $standin]]]
    set deck [split [blest::decks::nonoverlap $::spec] \n]
    set text [join [concat [list [lindex $deck 0] ".param vdd=1.8" $cells] [lrange $deck 1 end]] \n]
    blest::write_file [file join $folder run.sp] $text
    catch {exec ngspice -b [file join $folder run.sp] 2>@1} log
    blest::write_file [file join $folder ngspice.log] $log
    set figures [dict create]
    foreach name {gap_ab_ps gap_ba_ps nonoverlap_ps} {
        if {[regexp -line "^$name\\s*=\\s*(\\S+)" $log -> value]} {
            dict set figures $name [format %.1f $value]
        }
    }
    return $figures
}

test decks-2.1 {gaps of 300 and 150 ps: the figure is the B to A gap} -body {
    nonoverlap_run wide_ab behavioural.spice {@AB@ 0.3 @BA@ 0.15}
} -result {gap_ab_ps 300.0 gap_ba_ps 150.0 nonoverlap_ps 150.0}

test decks-2.2 {gaps of 100 and 400 ps: the figure is the A to B gap} -body {
    nonoverlap_run wide_ba behavioural.spice {@AB@ 0.1 @BA@ 0.4}
} -result {gap_ab_ps 100.0 gap_ba_ps 400.0 nonoverlap_ps 100.0}

test decks-2.3 {an overlap reads negative} -body {
    nonoverlap_run overlap behavioural.spice {@AB@ -0.2 @BA@ 0.3}
} -result {gap_ab_ps -200.0 gap_ba_ps 300.0 nonoverlap_ps -200.0}

test decks-2.4 {the pfet gate of A moving after its nfet gate sets A's last off} -body {
    nonoverlap_run late_pfet behavioural.spice {@APOFF@ 0.8 @AB@ 0.6}
} -result {gap_ab_ps 300.0 gap_ba_ps 300.0 nonoverlap_ps 300.0}

test decks-2.5 {the nfet gate of B moving before its pfet gate sets B's first on} -body {
    nonoverlap_run early_nfet behavioural.spice {@BN@ -0.2}
} -result {gap_ab_ps 100.0 gap_ba_ps 300.0 nonoverlap_ps 100.0}

test decks-2.6 {a gate that never moves leaves no figure, so the run fails} -body {
    nonoverlap_run stuck stuck.spice
} -result {}

file delete -force $scratch
cleanupTests
