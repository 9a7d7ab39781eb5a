namespace eval blest::charge {
    variable edge_ns 0.2         ;# both gates swing off together
    variable tolerance 1.5       ;# largest ratio of simulated to predicted charge, either way
}

# SWITCH CHARGE CHECK
# One steering switch of the sizing alone: its summing-node side on an ideal
# source at the virtual ground, its integrator side on a capacitor of the hold
# value.  The charge it leaves there is C times the step of that node.

proc blest::charge::deck {kit corner vdd vri record hold} {
    variable edge_ns
    set temp [dict get [blest::kit::get corners $corner] temp]
    set lines [list "* steering switch charge at $corner, written by bin/blest charge $kit" \
        [blest::kit::model_lines $corner] ".temp $temp" ""]
    foreach role {steer.n steer.p} name {xn xp} pins {{a on b 0} {a off b vdd}} {
        set device [blest::record::device $record $role]
        lappend lines [format "%s %s %s w=%g l=%g nf=%d" $name $pins [dict get $device model] \
            [expr {[dict get $device w] * [dict get $device nf]}] [dict get $device l] [dict get $device nf]]
    }
    set fall [expr {1.0 + $edge_ns}]
    lappend lines \
        "vdd vdd 0 $vdd" \
        "va a 0 $vri" \
        "chold b 0 [format %.6g $hold]" \
        "von on 0 pwl(0 $vdd 1n $vdd ${fall}n 0)" \
        "voff off 0 pwl(0 0 1n 0 ${fall}n $vdd)" \
        ".ic v(b)=$vri" \
        "" ".control" \
        "tran 1p 4n" \
        "meas tran before find v(b) at=0.9n" \
        "meas tran after find v(b) at=4n" \
        "let charge_fc = (after - before) * [format %.6g $hold] * 1e15" \
        "print charge_fc" \
        ".endc" ".end" ""
    return [join $lines \n]
}

# Predicted and simulated charge agree in sign and within the tolerance.
proc blest::charge::compare {corner predicted simulated} {
    variable tolerance
    foreach {name value} [list predicted $predicted simulated $simulated] {
        if {![string is double -strict $value] || $value != $value || $value == 0} {
            blest::fail "$corner: $name switch charge is '$value'"
        }
    }
    set ratio [expr {$simulated / $predicted}]
    if {$ratio < 0} {
        blest::fail [format "%s: simulated switch charge %.3g fC has the other sign from the predicted %.3g fC" \
            $corner [expr {$simulated * 1e15}] [expr {$predicted * 1e15}]]
    }
    if {$ratio > $tolerance || $ratio < 1.0 / $tolerance} {
        blest::fail [format "%s: simulated switch charge %.3g fC is %.2f times the predicted %.3g fC" \
            $corner [expr {$simulated * 1e15}] $ratio [expr {$predicted * 1e15}]]
    }
    return $ratio
}

# The sizing's switch, or another one given as a candidate of the sizer
# ({nfet total finger fingers} {pfet total finger fingers}) in the sizing's
# plan, with the charge the sizer's model predicts for it.
proc blest::charge::run {kit {switch {}}} {
    set sizing [blest::size::sizing $kit th]
    set spec [blest::load_data [file join $blest::root spec th.tcl] spec]
    set plan [dict get $sizing plan]
    set corners [blest::kit::get corners]
    set folder [file join $blest::table::build $kit charge]
    if {$switch ne ""} {
        set plan [blest::size::use_switch $plan $switch]
        set folder [file join $blest::table::build $kit charge-other]
        dict for {corner fields} [dict get $sizing report] {
            dict set sizing report $corner charge [blest::size::plan_charge $plan $corner \
                [dict get $corners $corner vdd] [dict get $fields vri]]
        }
    }
    set record [blest::size::record $kit $spec $plan]

    set jobs {}
    dict for {corner fields} [dict get $sizing report] {
        set run [file join $folder $corner]
        file delete -force $run
        lappend jobs [list $run [deck $kit $corner [dict get $corners $corner vdd] \
            [dict get $fields vri] $record [dict get $fields hold]]]
    }
    set logs [blest::spice::run_many $jobs $blest::spice::workers]

    set results {}
    foreach corner [dict keys [dict get $sizing report]] log $logs {
        set values [blest::spice::values $log]
        if {![dict exists $values charge_fc]} {
            blest::fail "$corner: the switch charge run printed no charge_fc"
        }
        set simulated [expr {[dict get $values charge_fc] * 1e-15}]
        set predicted [dict get $sizing report $corner charge net]
        lappend results [dict create corner $corner predicted $predicted simulated $simulated \
            ratio [compare $corner $predicted $simulated]]
    }
    return $results
}

proc blest::charge::report {results} {
    set lines [list [format "%-10s %12s %12s %7s" corner predicted_fC simulated_fC ratio]]
    foreach result $results {
        dict with result {
            lappend lines [format "%-10s %12.3f %12.3f %7.2f" $corner [expr {$predicted * 1e15}] \
                [expr {$simulated * 1e15}] $ratio]
        }
    }
    return $lines
}
