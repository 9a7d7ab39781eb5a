namespace eval blest::spice {
    variable pause 20        ;# ms between polls
    variable rounds 30000    ;# polls before a run is declared hung, about 10 min
    variable workers 2

    # Any of these in a log fails the run, even when ngspice exits with 0.
    variable alarms {
        {Error}
        {ERROR}
        {error:}
        {Timestep too small}
        {simulation(s) aborted}
        {Unable to open}
        {no such}
        {could not find a valid modelname}
    }
}

# RUNNER

proc blest::spice::run {folder deck} {
    return [lindex [run_many [list [list $folder $deck]] 1] 0]
}

# The time-out is a count of polling rounds rather than a clock reading, so a
# loaded machine stretches it instead of failing healthy runs.
proc blest::spice::run_many {jobs {workers 2}} {
    variable pause
    variable rounds
    if {![string is integer -strict $workers] || $workers < 1} {
        blest::fail "ngspice workers must be a positive integer, not '$workers'"
    }

    set total [llength $jobs]
    set logs [lrepeat $total {}]
    set failures {}
    set running [dict create]
    set next 0
    while {$next < $total || [dict size $running] > 0} {

        # start
        while {$failures eq "" && $next < $total && [dict size $running] < $workers} {
            lassign [lindex $jobs $next] folder deck
            try {
                dict set running $next [start $folder $deck]
            } trap BLEST {message} {
                lappend failures $message
            }
            incr next
        }
        if {$failures ne "" && [dict size $running] == 0} {
            break
        }

        # poll
        after $pause
        dict for {index run} $running {
            set channel [dict get $run channel]
            dict append run log [read $channel]
            dict incr run rounds
            if {[eof $channel]} {
                dict unset running $index
                try {
                    lset logs $index [finish $run]
                } trap BLEST {message} {
                    lappend failures $message
                }
            } elseif {[dict get $run rounds] > $rounds} {
                dict unset running $index
                lappend failures [abandon $run]
            } else {
                dict set running $index $run
            }
        }
    }

    if {$failures ne ""} {
        blest::fail [join $failures \n]
    }
    return $logs
}

proc blest::spice::program {} {
    foreach folder [split $::env(PATH) :] {
        if {$folder eq ""} {
            continue
        }
        set path [file join $folder ngspice]
        if {[file isfile $path] && [file executable $path]} {
            return $path
        }
    }
    blest::fail "ngspice is not on PATH"
}

proc blest::spice::start {folder deck} {
    set folder [file normalize $folder]
    file mkdir $folder
    file delete [file join $folder ngspice.log]
    blest::write_file [file join $folder deck.sp] $deck
    blest::write_file [file join $folder .spiceinit] \
        "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
    try {
        set program [program]
    } trap BLEST {message} {
        blest::fail "$folder: $message"
    }

    # ngspice writes its data files into the working folder, so the pipe is
    # opened from inside the run folder.
    set saved [array get ::env]
    set here [pwd]
    try {
        set ::env(SPICE_USERINIT_DIR) $folder
        set ::env(OMP_NUM_THREADS) 1
        cd $folder
        set channel [open |[list $program -b deck.sp </dev/null 2>@1] r]
    } on error {message} {
        blest::fail "$folder: cannot start ngspice: $message"
    } finally {
        cd $here
        array unset ::env
        array set ::env $saved
    }
    fconfigure $channel -blocking 0
    return [dict create folder $folder channel $channel log {} rounds 0]
}

proc blest::spice::finish {run} {
    variable alarms
    set folder [dict get $run folder]
    set channel [dict get $run channel]
    set log [dict get $run log]
    blest::write_file [file join $folder ngspice.log] $log

    fconfigure $channel -blocking 1
    set status 0
    try {
        close $channel
    } trap CHILDSTATUS {message options} {
        set status [lindex [dict get $options -errorcode] 2]
    } trap CHILDKILLED {message options} {
        blest::fail "ngspice crashed in $folder ([lindex [dict get $options -errorcode] 2])"
    } on error {message} {
        blest::fail "ngspice failed in $folder: $message"
    }
    if {$status != 0} {
        blest::fail "ngspice exited with $status in $folder (see $folder/ngspice.log)"
    }

    foreach line [split $log \n] {
        set bad [expr {[regexp {^\s*\.?meas\S*\s.*\mfailed} $line]}]
        foreach alarm $alarms {
            if {[string first $alarm $line] >= 0} {
                set bad 1
            }
        }
        if {$bad} {
            blest::fail "ngspice error in $folder: [string trim $line]"
        }
    }
    return $log
}

proc blest::spice::abandon {run} {
    set folder [dict get $run folder]
    set channel [dict get $run channel]
    blest::write_file [file join $folder ngspice.log] [dict get $run log]
    foreach id [pid $channel] {
        catch {exec kill $id}
    }
    fconfigure $channel -blocking 1
    catch {close $channel}
    return "ngspice timed out in $folder after [dict get $run rounds] polling rounds"
}

# LOG VALUES
# print and meas write "name = value"; a value that is not a number is a
# failed measurement.
proc blest::spice::values {log} {
    set values [dict create]
    foreach line [split $log \n] {
        if {![regexp {^\s*([^\s=]+)\s*=\s*(.*?)\s*$} $line -> name value]} {
            continue
        }
        if {![string is double -strict $value] || $value != $value} {
            blest::fail "ngspice value $name is '$value', not a number"
        }
        dict set values [string tolower $name] [expr {double($value)}]
    }
    return $values
}

# The named values of a log, each a finite number; a missing one fails,
# naming the file at path.
proc blest::spice::named_values {log path names} {
    set values [values $log]
    set found [dict create]
    foreach name $names {
        if {![dict exists $values $name]} {
            blest::fail "$path has no value $name"
        }
        set value [dict get $values $name]
        if {abs($value) == Inf} {
            blest::fail "$path: $name is $value, not a finite number"
        }
        dict set found $name $value
    }
    return $found
}
