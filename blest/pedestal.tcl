namespace eval blest::pedestal {
    variable names {before_a after_a before_b after_b}   ;# measures of every run
}

# PEDESTAL
# One transient for each input level with the clock running.  Each run reads
# both channels where their own track-to-hold edge starts and again once the
# held value has settled.

proc blest::pedestal::environment {} {
    return [blest::bench_environment pedestal]
}

proc blest::pedestal::run {kit netlist header folder} {
    set spec [blest::load_data [file join $blest::root spec th.tcl] spec]
    set full [dict get $spec full_scale_ua]
    set levels [list 0 [format %g [expr {$full / 2.0}]] [format %g $full]]
    set template [blest::read_file [file join $blest::root benches $kit pedestal.sp]]
    foreach path [list $netlist $header] {
        if {![file readable $path]} {
            blest::fail "cannot read $path"
        }
    }

    # one run per input level
    set folder [file normalize $folder]
    set jobs {}
    foreach level $levels {
        set deck [deck $template [file normalize $header] [file normalize $netlist] $level \
            "input at $level uA, written by bin/blest pedestal $kit"]
        lappend jobs [list [file join $folder pedestal_$level] $deck]
    }
    blest::spice::run_many $jobs $blest::spice::workers

    set runs {}
    foreach level $levels {
        lappend runs [dict merge [dict create level $level] \
            [read_run [file join $folder pedestal_$level]]]
    }
    set steps [steps $runs $full]
    return [dict create steps $steps figures [figures $steps [lindex $levels 1]]]
}

proc blest::pedestal::deck {template header netlist level note} {
    if {[string first "{input_current}" $template] < 0} {
        blest::fail "the pedestal template does not use {input_current}"
    }
    set lines [split $template \n]
    return [join [linsert $lines 1 "* $note" \
        ".include $header" \
        ".include $netlist" \
        ".param input_current=${level}u"] \n]
}

# RUN LOGS
# The runner already fails on ngspice errors.  A log read here again must
# still hold every measure as a finite number, so an edited or truncated log
# cannot pass.
proc blest::pedestal::read_run {folder} {
    variable names
    if {![file isdirectory $folder]} {
        blest::fail "run folder $folder is missing"
    }
    set path [file join $folder ngspice.log]
    set log [blest::read_file $path]
    foreach line [split $log \n] {
        if {[regexp {^\s*\.?meas\S*\s.*\mfailed} $line]} {
            blest::fail "$path: [string trim $line]"
        }
    }
    return [blest::spice::named_values $log $path $names]
}

# FIGURES

proc blest::pedestal::at_level {runs level} {
    foreach run $runs {
        if {[dict get $run level] == $level} {
            return $run
        }
    }
    blest::fail "no pedestal run at $level uA"
}

# One entry per channel and level.  The LSB of a channel comes from its own
# tracked values at 0 and full scale, and the pedestal keeps the sign of the
# held-voltage change.
proc blest::pedestal::steps {runs full} {
    set steps {}
    foreach channel {a b} {
        set low [dict get [at_level $runs 0] before_$channel]
        set high [dict get [at_level $runs $full] before_$channel]
        set lsb [expr {abs($high - $low) / $full}]
        if {$lsb == 0} {
            blest::fail "channel $channel tracks the same value at 0 and $full uA, so its LSB is zero"
        }
        foreach run $runs {
            set before [dict get $run before_$channel]
            set after [dict get $run after_$channel]
            lappend steps [dict create channel $channel level [dict get $run level] \
                tracked $before held $after lsb $lsb \
                pedestal [expr {($after - $before) / $lsb}]]
        }
    }
    return $steps
}

proc blest::pedestal::figures {steps mid} {
    if {$steps eq ""} {
        blest::fail "no pedestal results"
    }
    set worst 0.0
    set spread 0.0
    foreach channel {a b} {
        set pedestals {}
        foreach step $steps {
            if {[dict get $step channel] eq $channel} {
                lappend pedestals [dict get $step pedestal]
            }
        }
        if {$pedestals eq ""} {
            blest::fail "no pedestal results for channel $channel"
        }
        foreach pedestal $pedestals {
            set worst [expr {max($worst, abs($pedestal))}]
        }
        set pedestals [lsort -real $pedestals]
        set spread [expr {max($spread, [lindex $pedestals end] - [lindex $pedestals 0])}]
        set middle($channel) {}
        foreach step $steps {
            if {[dict get $step channel] eq $channel && [dict get $step level] == $mid} {
                set middle($channel) [dict get $step pedestal]
            }
        }
        if {$middle($channel) eq ""} {
            blest::fail "no pedestal of channel $channel at $mid uA"
        }
    }
    return [dict create pedestal_lsb $worst pedestal_spread_lsb $spread \
        pedestal_mismatch_lsb [expr {$middle(a) - $middle(b)}]]
}

# REPORT
# Run lines carry no "=", so signoff reads only the three figures.
proc blest::pedestal::report {results} {
    set lines {}
    foreach step [dict get $results steps] {
        dict with step {
            lappend lines [format "channel %s at %s uA: tracked %.4f mV, held %.4f mV, LSB %.4f mV, pedestal %+.3f LSB" \
                $channel $level [expr {$tracked * 1e3}] [expr {$held * 1e3}] [expr {$lsb * 1e3}] $pedestal]
        }
    }
    dict for {name value} [dict get $results figures] {
        lappend lines "$name = [blest::format_number $value]"
    }
    return $lines
}
