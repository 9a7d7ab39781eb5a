namespace eval blest::kit {
    variable current {}
}

# KIT ENTRIES
# A kit entry is blest/kit/NAME.tcl.  It sets the dictionary kit with the
# model library, the devices to sweep and the passive devices.  Corners come
# from the locked sign-off limits, so they are written down once.

proc blest::kit::load {name} {
    variable current
    set file [file join $blest::home kit $name.tcl]
    if {![regexp {^[A-Za-z0-9_-]+$} $name] || ![file exists $file]} {
        blest::fail "unknown kit $name (no blest/kit/$name.tcl)"
    }
    set kit [blest::load_data $file kit]
    foreach key {models devices limits} {
        if {![dict exists $kit $key]} {
            blest::fail "$file: kit entry has no key $key"
        }
    }
    dict set kit name $name
    dict set kit corners [corners [file join $blest::root [dict get $kit limits]]]
    set current $kit
    return $kit
}

proc blest::kit::get {args} {
    variable current
    if {$current eq ""} {
        blest::fail "no kit loaded"
    }
    return [dict get $current {*}$args]
}

# The [[corner]] tables of a limits file, as name -> {process vdd temp res cap}.
proc blest::kit::corners {file} {
    set corners [dict create]
    set name {}
    foreach line [split [blest::read_file $file] \n] {
        set line [string trim $line]
        if {$line eq "\[\[corner\]\]"} {
            set name {}
            set fields [dict create res typ cap typ]
            set open 1
            continue
        }
        if {[string match {\[*} $line]} {
            set open 0
            continue
        }
        if {![info exists open] || !$open || $line eq "" || [string match #* $line]} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*"?([^"]*)"?$} $line -> key value]} {
            blest::fail "$file: cannot read corner line '$line'"
        }
        if {$key eq "name"} {
            set name $value
        }
        dict set fields $key $value
        if {$name ne ""} {
            dict set corners $name $fields
        }
    }
    if {[dict size $corners] == 0} {
        blest::fail "$file: no \[\[corner\]\] tables"
    }
    dict for {name fields} $corners {
        foreach key {process vdd temp} {
            if {![dict exists $fields $key]} {
                blest::fail "$file: corner $name has no $key"
            }
        }
    }
    return $corners
}

# Model library lines for one corner, as signoff loads them: the transistor
# section, with the passive corner swapped in.
proc blest::kit::model_lines {corner} {
    set fields [get corners $corner]
    set library [string map [list \$PDK_ROOT $::env(PDK_ROOT)] [get models]]
    set section [dict get $fields process]
    set text [blest::kit::section $library $section]
    set res [dict get $fields res]
    set cap [dict get $fields cap]
    if {$res ne "typ"} {
        set text [string map [list res_nom res_$res cap_nom cap_$cap \
            res_typical__cap_typical res_${res}__cap_${cap}] $text]
    }
    return $text
}

proc blest::kit::section {library name} {
    set folder [file dirname $library]
    set lines {}
    set inside 0
    foreach line [split [blest::read_file $library] \n] {
        if {[regexp "^\\.lib $name\\s*$" $line]} {
            set inside 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {[string match .endl* $line]} {
            return [join $lines \n]
        }
        if {[regexp {^\.include\s+"?([^"\s]+)"?} $line -> file]} {
            lappend lines ".include [file join $folder $file]"
        } elseif {[string match .* $line]} {
            lappend lines $line
        }
    }
    blest::fail "$library has no section $name"
}
