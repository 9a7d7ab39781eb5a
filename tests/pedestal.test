package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases pedestal]
set auto_path [linsert $auto_path 0 [file dirname $here]]
package require blest

proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    return [list [dict get $options -errorcode] $message]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] blest-pedestal-[pid]]
file delete -force $scratch
file mkdir $scratch

# Runs with a 0.5 mV LSB on both channels: tracked 600 mV at 0 uA and 472 mV
# at 256 uA.  Steps are the held minus tracked values in mV, {a b} per level.
proc runs {steps} {
    set runs {}
    foreach level {0 128 256} step $steps {
        set tracked [expr {0.6 - 0.5e-3 * $level}]
        lassign $step a b
        lappend runs [dict create level $level before_a $tracked after_a [expr {$tracked + $a * 1e-3}] \
            before_b $tracked after_b [expr {$tracked + $b * 1e-3}]]
    }
    return $runs
}

proc figures {steps} {
    set figures [blest::pedestal::figures [blest::pedestal::steps [runs $steps] 256] 128]
    set rounded {}
    dict for {name value} $figures {
        lappend rounded $name [format %.4f $value]
    }
    return $rounded
}

# ARITHMETIC

test pedestal-1.1 {a 1 mV step with a 0.5 mV LSB is 2 LSB, and a fall is negative} -body {
    set steps [blest::pedestal::steps [runs {{1 -1} {1 -1} {1 -1}}] 256]
    set found {}
    foreach step [lrange $steps 0 0] {
        lappend found [dict get $step channel] [format %.6f [dict get $step lsb]] [format %.6f [dict get $step pedestal]]
    }
    foreach step [lrange $steps 3 3] {
        lappend found [dict get $step channel] [format %.6f [dict get $step pedestal]]
    }
    set found
} -result {a 0.000500 2.000000 b -2.000000}

test pedestal-1.2 {each channel takes its own LSB} -body {
    set runs [runs {{1 1} {1 1} {1 1}}]
    lset runs 2 [dict replace [lindex $runs 2] before_b 0.344 after_b 0.345]
    set lsbs {}
    foreach step [blest::pedestal::steps $runs 256] {
        dict set lsbs [dict get $step channel] [format %.6f [dict get $step lsb]]
    }
    set lsbs
} -result {a 0.000500 b 0.001000}

test pedestal-1.3 {the LSB is a magnitude, so a rising tracked value keeps the sign of the step} -body {
    set runs [runs {{1 1} {1 1} {1 1}}]
    lset runs 0 [dict replace [lindex $runs 0] before_a 0.472 after_a 0.473]
    lset runs 2 [dict replace [lindex $runs 2] before_a 0.6 after_a 0.601]
    format %.4f [dict get [lindex [blest::pedestal::steps $runs 256] 0] pedestal]
} -result 2.0000

test pedestal-1.4 {equal tracked values at 0 and 256 uA fail} -body {
    set runs [runs {{1 1} {1 1} {1 1}}]
    lset runs 2 [dict replace [lindex $runs 2] before_b 0.6]
    failure {blest::pedestal::steps $runs 256}
} -result {BLEST {channel b tracks the same value at 0 and 256 uA, so its LSB is zero}}

test pedestal-1.5 {a missing full-scale run fails} -body {
    failure {blest::pedestal::steps [lrange [runs {{1 1} {1 1} {1 1}}] 0 1] 256}
} -result {BLEST {no pedestal run at 256 uA}}

# WORST, SPREAD AND MISMATCH

test pedestal-2.1 {the worst magnitude, with A worse than B and B worse than A} -body {
    list [dict get [figures {{1 0.5} {1.5 -0.5} {1 0.5}}] pedestal_lsb] \
        [dict get [figures {{0.5 1} {-0.5 -1.5} {0.5 1}}] pedestal_lsb]
} -result {3.0000 3.0000}

test pedestal-2.2 {the worst level first and last} -body {
    list [dict get [figures {{-2 0} {1 0} {1 0}}] pedestal_lsb] \
        [dict get [figures {{1 0} {1 0} {-2 0}}] pedestal_lsb]
} -result {4.0000 4.0000}

test pedestal-2.3 {the spread is the larger channel's, in both orders} -body {
    list [dict get [figures {{1 1} {1.25 1} {1.5 1.1}}] pedestal_spread_lsb] \
        [dict get [figures {{1 1} {1 1.25} {1.1 1.5}}] pedestal_spread_lsb]
} -result {1.0000 1.0000}

test pedestal-2.4 {the spread is the maximum minus the minimum, wherever they fall} -body {
    list [dict get [figures {{-0.5 0} {1 0} {0.5 0}}] pedestal_spread_lsb] \
        [dict get [figures {{0.5 0} {1 0} {-0.5 0}}] pedestal_spread_lsb] \
        [dict get [figures {{1 0} {-0.5 0} {0.5 0}}] pedestal_spread_lsb]
} -result {3.0000 3.0000 3.0000}

test pedestal-2.5 {the mismatch is A minus B at 128 uA, signed} -body {
    list [dict get [figures {{0 0} {1.5 1} {0 0}}] pedestal_mismatch_lsb] \
        [dict get [figures {{0 0} {1 1.5} {0 0}}] pedestal_mismatch_lsb]
} -result {1.0000 -1.0000}

test pedestal-2.6 {no mid-scale result fails} -body {
    failure {blest::pedestal::figures [blest::pedestal::steps [runs {{1 1} {1 1} {1 1}}] 256] 100}
} -result {BLEST {no pedestal of channel a at 100 uA}}

test pedestal-2.7 {no results fail} -body {
    failure {blest::pedestal::figures {} 128}
} -result {BLEST {no pedestal results}}

# RUN LOGS

proc run_folder {name log} {
    set folder [file join $::scratch logs $name]
    file mkdir $folder
    if {$log ne ""} {
        file copy -force [file join $::cases $log] [file join $folder ngspice.log]
    }
    return $folder
}

test pedestal-3.1 {a clean log gives the four values} -body {
    blest::pedestal::read_run [run_folder good good_log.txt]
} -result {before_a 0.4347756 after_a 0.4368794 before_b 0.4347747 after_b 0.4368059}

test pedestal-3.2 {a missing value fails} -body {
    failure {blest::pedestal::read_run [run_folder missing_value missing_value_log.txt]}
} -match glob -result {BLEST {*ngspice.log has no value after_b}}

test pedestal-3.3 {a garbled value fails} -body {
    failure {blest::pedestal::read_run [run_folder garbled garbled_log.txt]}
} -result {BLEST {ngspice value after_a is '4.368794e-01.2', not a number}}

test pedestal-3.4 {a failed measure fails} -body {
    failure {blest::pedestal::read_run [run_folder failed failed_measure_log.txt]}
} -match glob -result {BLEST {*ngspice.log: meas tran after_b find v(xdut.vh_b) at=120.0n failed!}}

test pedestal-3.5 {a missing run log fails} -body {
    failure {blest::pedestal::read_run [run_folder no_log {}]}
} -match glob -result {BLEST {cannot read */no_log/ngspice.log}}

test pedestal-3.6 {a missing run folder fails} -body {
    failure {blest::pedestal::read_run [file join $scratch logs none]}
} -match glob -result {BLEST {run folder */logs/none is missing}}

test pedestal-3.7 {an infinite value fails} -body {
    set folder [run_folder infinite {}]
    blest::write_file [file join $folder ngspice.log] \
        "before_a = 0.43\nafter_a = inf\nbefore_b = 0.43\nafter_b = 0.44\n"
    failure {blest::pedestal::read_run $folder}
} -match glob -result {BLEST {*ngspice.log: after_a is Inf, not a finite number}}

# DECKS AND FRONT END

test pedestal-4.1 {the run deck sets the level after the title} -body {
    set template [blest::decks::pedestal [blest::load_data [file join $blest::root spec th.tcl] spec]]
    set lines [split [blest::pedestal::deck $template /h.spice /n.spice 128 note] \n]
    list [string match {\* th_pingpong*} [lindex $lines 0]] [lrange $lines 1 4] \
        [llength [lsearch -all -regexp $lines {^meas tran (before|after)_[ab] find v\(xdut\.vh_[ab]\) at=}]]
} -result {1 {{* note} {.include /h.spice} {.include /n.spice} {.param input_current=128u}} 4}

test pedestal-4.2 {a template without the input level fails} -body {
    failure {blest::pedestal::deck "* t\niin 0 iin dc 0\n.control\n.endc" h n 0 note}
} -result {BLEST {the pedestal template does not use {input_current}}}

test pedestal-4.3 {the front end fails without the signoff variables} -body {
    set saved [array get env SIGNOFF_*]
    array unset env SIGNOFF_*
    set status [catch {exec [info nameofexecutable] [file join $blest::root bin blest] pedestal sky130 2>@1} output]
    array set env $saved
    list $status [lindex [split $output \n] 0]
} -result {1 {blest: SIGNOFF_NETLIST is not set; bin/blest pedestal runs as a signoff command bench}}

test pedestal-4.4 {a missing netlist fails} -body {
    failure {blest::pedestal::run sky130 [file join $cases none.spice] \
        [file join $here cases loop header.spice] [file join $scratch missing]}
} -match glob -result {BLEST {cannot read */none.spice}}

test pedestal-4.5 {run lines carry no "="} -body {
    set steps [blest::pedestal::steps [runs {{1 -1} {1 -1} {1 -1}}] 256]
    set lines [blest::pedestal::report [dict create steps $steps figures [blest::pedestal::figures $steps 128]]]
    list [lsearch -all [lrange $lines 0 end-3] *=*] [lindex $lines 0] [lrange $lines end-2 end]
} -result {{} {channel a at 0 uA: tracked 600.0000 mV, held 601.0000 mV, LSB 0.5000 mV, pedestal +2.000 LSB} {{pedestal_lsb = 2} {pedestal_spread_lsb = 0} {pedestal_mismatch_lsb = 4}}}

# END TO END
# Ideal stand-in (cases/pedestal/behavioural.spice): channel A at 2, 2.5 and
# 3 LSB, channel B at -1 LSB.

test pedestal-5.1 {behavioural stand-in through the whole bench} -body {
    set results [blest::pedestal::run sky130 [file join $cases behavioural.spice] \
        [file join $here cases loop header.spice] [file join $scratch behavioural]]
    set pedestals {}
    foreach step [dict get $results steps] {
        lappend pedestals [format %.3f [dict get $step pedestal]]
    }
    set figures [dict get $results figures]
    list $pedestals [near [dict get $figures pedestal_lsb] 3 1e-3] \
        [near [dict get $figures pedestal_spread_lsb] 1 1e-3] \
        [near [dict get $figures pedestal_mismatch_lsb] 3.5 1e-3] \
        [file exists [file join $scratch behavioural pedestal_128 ngspice.log]]
} -result {{2.000 2.500 3.000 -1.000 -1.000 -1.000} 1 1 1 1}

file delete -force $scratch
cleanupTests
