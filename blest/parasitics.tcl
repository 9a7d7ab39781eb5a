namespace eval blest::parasitics {
    variable nets {iin ga gb vh_a vh_b}                        ;# summing node and both channels
    variable pairs {{ga gb} {vh_a vh_b} {iin ga} {iin gb}}     ;# couplings worth watching
    # Clock nets of channel A beside those of channel B: the track phases and
    # the generator's own nets, clk_n feeding A's NOR as clk feeds B's.
    variable clocks {{trk_a trk_b} {trk_a_n trk_b_n} {xclk_a1 xclk_b1} {xclk_xa1m xclk_xb1m} {xclk_clk_n clk}}
    # Analog nets, A beside B; a net both channels share stands twice.
    variable analog {
        {ga gb} {vh_a vh_b} {xia_s xib_s} {xia_d xib_d} {xia_o1 xib_o1} {xia_z xib_z}
        {xia_o2 xib_o2} {xia_sb xib_sb}
        {iin iin} {fb fb} {out out} {xgmf_dd xgmf_dd} {xgmf_s1 xgmf_s1} {xgmf_s2 xgmf_s2}
        {vri vri} {vrg vrg} {vbp vbp} {iref iref}
    }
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
    return [concat $lines [list ""] [clock_table $caps]]
}

# CLOCK TABLE
# Each clock net's coupling to each analog net, channel A beside channel B:
# own_a is A's clock net to A's analog net and own_b B's to B's; cross_a is
# A's clock net to B's analog net and cross_b B's to A's (a shared net has
# no cross column).  Rows whose four values are all under floor are left out.
proc blest::parasitics::clock_rows {caps {floor 0.05e-15}} {
    variable clocks
    variable analog
    set found 0
    foreach pair $clocks {
        foreach net $pair {
            if {[dict exists $caps totals $net]} {
                incr found
            }
        }
    }
    if {$found == 0} {
        blest::fail "no clock net in the extracted netlist"
    }
    set rows {}
    foreach clock $clocks {
        lassign $clock clock_a clock_b
        foreach nets $analog {
            lassign $nets net_a net_b
            set own_a [coupling $caps $clock_a $net_a]
            set own_b [coupling $caps $clock_b $net_b]
            if {$net_a eq $net_b} {
                set cross_a ""
                set cross_b ""
                set largest [expr {max($own_a, $own_b)}]
            } else {
                set cross_a [coupling $caps $clock_a $net_b]
                set cross_b [coupling $caps $clock_b $net_a]
                set largest [expr {max($own_a, $own_b, $cross_a, $cross_b)}]
            }
            if {$largest < $floor} {
                continue
            }
            lappend rows [dict create clock_a $clock_a clock_b $clock_b net_a $net_a net_b $net_b \
                own_a $own_a own_b $own_b cross_a $cross_a cross_b $cross_b]
        }
    }
    return $rows
}

proc blest::parasitics::clock_table {caps} {
    set lines [list "Clock couplings (fF; own: each channel's clock net to its own analog net, cross: to the other\
        channel's; a shared net has no cross column)" \
        [format "%-22s %-18s %7s %7s %8s %8s" "clock A / B" "analog A / B" own_a own_b cross_a cross_b]]
    foreach row [clock_rows $caps] {
        dict with row {}
        set cells {}
        foreach value [list $own_a $own_b $cross_a $cross_b] {
            if {$value eq ""} {
                lappend cells -
            } else {
                lappend cells [format %.2f [expr {$value * 1e15}]]
            }
        }
        lappend lines [format "%-22s %-18s %7s %7s %8s %8s" "$clock_a / $clock_b" \
            [expr {$net_a eq $net_b ? $net_a : "$net_a / $net_b"}] {*}$cells]
    }
    return $lines
}
