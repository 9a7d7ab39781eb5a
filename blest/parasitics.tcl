namespace eval blest::parasitics {
    variable nets {iin ga gb vh_a vh_b}                        ;# summing node and both channels
    variable pairs {{ga gb} {vh_a vh_b} {iin ga} {iin gb}}     ;# couplings worth watching
}

# NET CAPACITANCE
# Magic names the pieces of an extracted net NET__SUFFIX.  Every capacitor
# card adds its value to both of its nets and to their pair, except one that
# lies within a single net.

proc blest::parasitics::net {node} {
    return [string tolower [lindex [split [string map {__ \x00} $node] \x00] 0]]
}

proc blest::parasitics::add {name key value} {
    upvar 1 $name sums
    if {![dict exists $sums $key]} {
        dict set sums $key 0.0
    }
    dict set sums $key [expr {[dict get $sums $key] + $value}]
}

proc blest::parasitics::read {text} {
    set totals [dict create]
    set pairs [dict create]
    foreach card [blest::loop::cards $text] {
        set words [blest::loop::words $card]
        if {![string match {[cC]*} [lindex $words 0]]} {
            continue
        }
        if {[llength $words] < 4} {
            blest::fail "capacitor card with fewer than four fields: '$card'"
        }
        lassign $words name first second value
        if {![string is double -strict $value] || $value != $value || $value < 0} {
            blest::fail "capacitor $name has value '$value'"
        }
        set first [net $first]
        set second [net $second]
        if {$first eq $second} {
            continue
        }
        foreach net [list $first $second] {
            add totals $net $value
        }
        add pairs [lsort [list $first $second]] $value
    }
    return [dict create totals $totals pairs $pairs]
}

proc blest::parasitics::total {caps net} {
    if {![dict exists $caps totals $net]} {
        blest::fail "no capacitance on net $net in the extracted netlist"
    }
    return [dict get $caps totals $net]
}

proc blest::parasitics::coupling {caps first second} {
    set pair [lsort [list $first $second]]
    if {![dict exists $caps pairs $pair]} {
        return 0.0
    }
    return [dict get $caps pairs $pair]
}

proc blest::parasitics::report {path} {
    variable nets
    variable pairs
    set caps [read [blest::read_file $path]]
    set lines [list [format "%-12s %9s" net total_fF]]
    foreach net $nets {
        lappend lines [format "%-12s %9.1f" $net [expr {[total $caps $net] * 1e15}]]
    }
    lappend lines "" [format "%-12s %9s" pair coupling_fF]
    foreach pair $pairs {
        lassign $pair first second
        total $caps $first
        total $caps $second
        lappend lines [format "%-12s %9.2f" "$first $second" [expr {[coupling $caps $first $second] * 1e15}]]
    }
    return $lines
}
