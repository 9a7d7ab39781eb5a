namespace eval blest {}

# ERRORS
# Every user-facing failure goes through here, so the front end can print it
# without a Tcl trace.
proc blest::fail {message} {
    return -code error -errorcode {BLEST} $message
}

# COMMAND BENCHES
# signoff hands a command bench its netlist, model header and run folder in
# the environment.
proc blest::bench_environment {command} {
    set values [dict create]
    foreach {key name} {netlist SIGNOFF_NETLIST header SIGNOFF_HEADER folder SIGNOFF_DIR} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            fail "$name is not set; bin/blest $command runs as a signoff command bench"
        }
        dict set values $key $::env($name)
    }
    return $values
}

# FILES
# Written to a temporary name and renamed, so a failed run leaves nothing
# half-written.
proc blest::write_file {path text} {
    file mkdir [file dirname $path]
    set partial $path.partial
    set channel [open $partial w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $partial $path
}

proc blest::read_file {path} {
    if {![file readable $path]} {
        blest::fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Evaluate a data file in a safe interpreter and return one variable.
proc blest::load_data {path name} {
    set text [blest::read_file $path]
    set sandbox [interp create -safe]
    try {
        $sandbox eval $text
        if {![$sandbox eval [list info exists $name]]} {
            blest::fail "$path does not set $name"
        }
        return [$sandbox eval [list set $name]]
    } on error {message options} {
        if {[dict get $options -errorcode] eq "BLEST"} {
            return -options $options $message
        }
        blest::fail "$path is garbled: $message"
    } finally {
        interp delete $sandbox
    }
}

proc blest::format_number {value} {
    return [format %.6g $value]
}
