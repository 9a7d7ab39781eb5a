package require sha256

namespace eval blest::wiring {
    variable cell th_pingpong

    variable nets {
        iin fb out vri vrg vbp xgmf_dd xgmf_s1 xgmf_s2
        ga vh_a xia_d xia_s xia_o1 xia_o2 xia_z xia_sb
        gb vh_b xib_d xib_s xib_o1 xib_o2 xib_z xib_sb
    }

    # Selectors: {mos GATE} diffusion of a MOS whose gate net matches GATE,
    # {gate DIFFUSION} gate of a MOS whose drain or source net matches
    # DIFFUSION, {cap OTHER} MIM plate facing net OTHER, {res} poly resistor.
    variable pins {
        vh_a    {follower {mos xia_o2} hold {cap ga} comp {cap xia_z} sink {mos xia_sb} taps {mos trk_*}}
        vh_b    {follower {mos xib_o2} hold {cap gb} comp {cap xib_z} sink {mos xib_sb} taps {mos trk_*}}
        ga      {hold {cap vh_a} pair {gate xia_s}}
        gb      {hold {cap vh_b} pair {gate xib_s}}
        xgmf_s1 {rdeg {res} pair {mos fb} tail {mos vbp}}
        xgmf_s2 {rdeg {res} pair {mos vrg} tail {mos vbp}}
    }

    variable resistances {
        {vh_a follower hold} {vh_a follower comp} {vh_a follower taps} {vh_a follower sink}
        {vh_b follower hold} {vh_b follower comp} {vh_b follower taps} {vh_b follower sink}
        {xgmf_s1 rdeg pair} {xgmf_s2 rdeg pair}
        {ga hold pair} {gb hold pair}
    }

    # Device models by kind, as string match patterns.  The front end
    # replaces them with the kit's own model names.
    variable models {mos {*fet*} cap {*cap_mim*} res {*res*}}
}

# NETLIST CARDS

proc blest::wiring::number {text} {
    return [regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $text]
}

proc blest::wiring::value {card words} {
    if {[llength $words] != 4} {
        blest::fail "unreadable card, not NAME NODE NODE VALUE: '$card'"
    }
    set value [lindex $words 3]
    if {![number $value]} {
        blest::fail "unreadable card, value '$value' is not a number: '$card'"
    }
    if {$value < 0} {
        blest::fail "unreadable card, negative value: '$card'"
    }
    return [expr {double($value)}]
}

proc blest::wiring::kind {models model} {
    dict for {kind patterns} $models {
        foreach pattern $patterns {
            if {[string match -nocase $pattern $model]} {
                return $kind
            }
        }
    }
    return {}
}

# Capacitance by net and by pair of nets, the resistor cards of each net,
# and the devices with the nets of their terminals.
proc blest::wiring::read {text models} {
    set totals [dict create]
    set pairs [dict create]
    set resistors [dict create]
    set devices {}
    set present [dict create]
    set counts {mos 4 cap 2 res 3}

    foreach card [blest::loop::cards $text] {
        set words [blest::loop::words $card]
        set letter [string tolower [string index [lindex $words 0] 0]]
        if {$letter in {{} * .}} {
            continue
        }

        switch -- $letter {
            c - r {
                set value [value $card $words]
                set nodes [string tolower [lrange $words 1 2]]
                set first [blest::parasitics::net [lindex $nodes 0]]
                set second [blest::parasitics::net [lindex $nodes 1]]
                dict set present $first 1
                dict set present $second 1
                if {$letter eq "r"} {
                    if {$first ne $second} {
                        blest::fail "resistor card joins nets $first and $second: '$card'"
                    }
                    dict lappend resistors $first [list {*}$nodes $value]
                } elseif {$first ne $second} {
                    blest::parasitics::add totals $first $value
                    blest::parasitics::add totals $second $value
                    blest::parasitics::add pairs [lsort [list $first $second]] $value
                }
            }
            x {
                set positional {}
                foreach word [lrange $words 1 end] {
                    if {[string first = $word] < 0} {
                        lappend positional $word
                    }
                }
                set model [lindex $positional end]
                set nodes [string tolower [lrange $positional 0 end-1]]
                set kind [kind $models $model]
                if {$kind eq ""} {
                    blest::fail "device model '$model' is not a MOS, MIM or resistor model of the kit: '$card'"
                }
                if {[llength $nodes] != [dict get $counts $kind]} {
                    blest::fail "unreadable card, [llength $nodes] terminals for a $kind device: '$card'"
                }
                set owners [lmap node $nodes {blest::parasitics::net $node}]
                foreach net $owners {
                    dict set present $net 1
                }
                lappend devices [list $kind $nodes $owners]
            }
            default {
                blest::fail "unreadable card of unknown kind: '$card'"
            }
        }
    }
    return [dict create totals $totals pairs $pairs resistors $resistors devices $devices present $present]
}

# PIN SETS

proc blest::wiring::terminals {netlist net pin selector} {
    set arguments [lassign $selector kind]
    set found {}
    switch -- $kind {
        mos - gate {
            if {[llength $arguments] != 1} {
                blest::fail "pin $pin of net $net: selector '$selector' needs one pattern"
            }
            set pattern [lindex $arguments 0]
            foreach device [dict get $netlist devices] {
                lassign $device type nodes owners
                if {$type ne "mos"} {
                    continue
                }
                lassign $owners drain gate source
                if {$kind eq "mos"} {
                    if {[string match $pattern $gate]} {
                        foreach index {0 2} {
                            if {[lindex $owners $index] eq $net} {
                                lappend found [lindex $nodes $index]
                            }
                        }
                    }
                } elseif {$gate eq $net && ([string match $pattern $drain] || [string match $pattern $source])} {
                    lappend found [lindex $nodes 1]
                }
            }
        }
        cap {
            if {[llength $arguments] != 1} {
                blest::fail "pin $pin of net $net: selector '$selector' needs one net"
            }
            set other [lindex $arguments 0]
            foreach device [dict get $netlist devices] {
                lassign $device type nodes owners
                if {$type ne "cap"} {
                    continue
                }
                foreach index {0 1} facing {1 0} {
                    if {[lindex $owners $index] eq $net && [string match $other [lindex $owners $facing]]} {
                        lappend found [lindex $nodes $index]
                    }
                }
            }
        }
        res {
            if {[llength $arguments] != 0} {
                blest::fail "pin $pin of net $net: selector '$selector' takes no argument"
            }
            foreach device [dict get $netlist devices] {
                lassign $device type nodes owners
                if {$type ne "res"} {
                    continue
                }
                foreach node $nodes owner $owners {
                    if {$owner eq $net} {
                        lappend found $node
                    }
                }
            }
        }
        default {
            blest::fail "pin $pin of net $net: unknown selector '$selector'"
        }
    }
    if {$found eq ""} {
        blest::fail "pin $pin of net $net: selector '$selector' matches no terminal"
    }
    return [lsort -unique $found]
}

proc blest::wiring::pin_set {netlist pins net pin} {
    if {![dict exists $pins $net]} {
        blest::fail "net $net has no pins"
    }
    if {![dict exists $pins $net $pin]} {
        blest::fail "net $net has no pin $pin"
    }
    if {![dict exists $netlist present $net]} {
        blest::fail "net $net is not in the extracted netlist (pin $pin)"
    }
    return [terminals $netlist $net $pin [dict get $pins $net $pin]]
}

# NETWORK REDUCTION

proc blest::wiring::root {name node} {
    upvar 1 $name parent
    while {[dict exists $parent $node]} {
        set node [dict get $parent $node]
    }
    return $node
}

proc blest::wiring::merge {name first second} {
    upvar 1 $name parent
    set first [root parent $first]
    set second [root parent $second]
    if {$first ne $second} {
        dict set parent $second $first
    }
}

proc blest::wiring::connect {name first second conductance} {
    upvar 1 $name adjacency
    if {[dict exists $adjacency $first $second]} {
        set conductance [expr {[dict get $adjacency $first $second] + $conductance}]
    }
    dict set adjacency $first $second $conductance
    dict set adjacency $second $first $conductance
}

# Resistance between two pin sets, each shorted to one node.  Zero-ohm cards
# and each pin set are merged first.  The other nodes are then eliminated
# least connected first, which is series and parallel reduction for nodes of
# one or two branches and star-mesh for the rest, so the fill-in stays small.
proc blest::wiring::resistance {resistors net from to from_nodes to_nodes} {
    set parent [dict create]
    foreach resistor $resistors {
        lassign $resistor first second ohms
        if {$ohms == 0} {
            merge parent $first $second
        }
    }
    foreach nodes [list $from_nodes $to_nodes] {
        foreach node [lrange $nodes 1 end] {
            merge parent [lindex $nodes 0] $node
        }
    }
    set source [root parent [lindex $from_nodes 0]]
    set sink [root parent [lindex $to_nodes 0]]
    if {$source eq $sink} {
        return 0.0
    }

    set adjacency [dict create]
    foreach resistor $resistors {
        lassign $resistor first second ohms
        set first [root parent $first]
        set second [root parent $second]
        if {$ohms > 0 && $first ne $second} {
            connect adjacency $first $second [expr {1.0 / $ohms}]
        }
    }

    # reachable part
    set reached [dict create $source 1]
    set frontier [list $source]
    while {$frontier ne ""} {
        set next {}
        foreach node $frontier {
            if {![dict exists $adjacency $node]} {
                continue
            }
            foreach neighbour [dict keys [dict get $adjacency $node]] {
                if {![dict exists $reached $neighbour]} {
                    dict set reached $neighbour 1
                    lappend next $neighbour
                }
            }
        }
        set frontier $next
    }
    if {![dict exists $reached $sink]} {
        blest::fail "net $net: no resistor path between pins $from and $to"
    }

    # elimination
    set buckets [dict create]
    set remaining 0
    foreach node [lsort [dict keys $reached]] {
        if {$node ne $source && $node ne $sink} {
            dict lappend buckets [dict size [dict get $adjacency $node]] $node
            incr remaining
        }
    }
    set eliminated [dict create $source 0 $sink 0]
    set degree 0
    while {$remaining > 0} {
        while {![dict exists $buckets $degree] || [dict get $buckets $degree] eq ""} {
            incr degree
        }
        set queue [dict get $buckets $degree]
        set node [lindex $queue end]
        dict set buckets $degree [lrange $queue 0 end-1]
        if {[dict exists $eliminated $node] || [dict size [dict get $adjacency $node]] != $degree} {
            continue
        }

        set links [dict get $adjacency $node]
        dict unset adjacency $node
        dict set eliminated $node 1
        incr remaining -1
        set sum 0.0
        dict for {neighbour conductance} $links {
            set sum [expr {$sum + $conductance}]
            dict unset adjacency $neighbour $node
        }
        set neighbours [dict keys $links]
        set count [llength $neighbours]
        for {set i 0} {$i < $count} {incr i} {
            set first [lindex $neighbours $i]
            set weight [expr {[dict get $links $first] / $sum}]
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                set second [lindex $neighbours $j]
                connect adjacency $first $second [expr {$weight * [dict get $links $second]}]
            }
        }
        foreach neighbour $neighbours {
            if {![dict exists $eliminated $neighbour]} {
                set size [dict size [dict get $adjacency $neighbour]]
                dict lappend buckets $size $neighbour
                if {$size < $degree} {
                    set degree $size
                }
            }
        }
    }

    if {![dict exists $adjacency $source $sink]} {
        blest::fail "net $net: no resistor path between pins $from and $to"
    }
    return [expr {1.0 / [dict get $adjacency $source $sink]}]
}

# EXTRACTION
# Capacitance in fF and resistance in ohm, unrounded.

proc blest::wiring::extract {text nets pins resistances {models {}}} {
    if {$models eq ""} {
        set models $blest::wiring::models
    }
    set netlist [read $text $models]

    set totals [dict create]
    foreach net $nets {
        if {![dict exists $netlist present $net]} {
            blest::fail "net $net is not in the extracted netlist"
        }
        set total 0.0
        if {[dict exists $netlist totals $net]} {
            set total [dict get $netlist totals $net]
        }
        dict set totals $net [expr {$total * 1e15}]
    }

    set couplings [dict create]
    set count [llength $nets]
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set pair [lsort [list [lindex $nets $i] [lindex $nets $j]]]
            set value 0.0
            if {[dict exists $netlist pairs $pair]} {
                set value [dict get $netlist pairs $pair]
            }
            dict set couplings $pair [expr {$value * 1e15}]
        }
    }

    set resistance [dict create]
    foreach entry $resistances {
        if {[llength $entry] != 3} {
            blest::fail "resistance entry '$entry' is not NET FROM TO"
        }
        lassign $entry net from to
        set from_nodes [pin_set $netlist $pins $net $from]
        set to_nodes [pin_set $netlist $pins $net $to]
        set resistors {}
        if {[dict exists $netlist resistors $net]} {
            set resistors [dict get $netlist resistors $net]
        }
        dict set resistance $entry [resistance $resistors $net $from $to $from_nodes $to_nodes]
    }

    return [dict create totals $totals couplings $couplings resistance $resistance]
}

# RECORD FILE

proc blest::wiring::path {kit {kind wiring}} {
    variable cell
    return [file join $blest::root design $kit $cell.$kind.tcl]
}

proc blest::wiring::digest {path} {
    if {![file readable $path]} {
        blest::fail "cannot read $path"
    }
    return [sha2::sha256 -hex -filename $path]
}

# The layout scripts that draw the block: a record read from the layout of
# other scripts is stale even when the sizing record has not changed.
proc blest::wiring::layout_files {kit} {
    return [list [file join $blest::root layout th_pingpong.tcl] [file join $blest::root layout kit $kit.tcl]]
}

proc blest::wiring::layout_digest {files} {
    if {$files eq ""} {
        blest::fail "no layout script to take a digest of"
    }
    set texts {}
    foreach path $files {
        if {![file readable $path]} {
            blest::fail "cannot read $path"
        }
        lappend texts [blest::read_file $path]
    }
    return [sha2::sha256 -hex [join $texts \x00]]
}

# Whole fF and ohm, so a second extraction of the same layout writes the
# same file.  Couplings that round to nothing are left out.
proc blest::wiring::rounded {wiring} {
    foreach key {totals couplings resistance} {
        set values [dict create]
        dict for {name value} [dict get $wiring $key] {
            set value [expr {round($value)}]
            if {$key ne "couplings" || $value != 0} {
                dict set values $name $value
            }
        }
        dict set wiring $key $values
    }
    return $wiring
}

proc blest::wiring::format {wiring netlist} {
    set kit [dict get $wiring kit]
    set wiring [rounded $wiring]
    set lines [list \
        "# Generated by bin/blest wiring $kit $netlist; regenerate it with make wiring KIT=$kit rather than edit it." \
        "set wiring \{"]
    foreach key {kit cell source digest layout} {
        if {$key eq "layout" && ![dict exists $wiring layout]} {
            continue
        }
        lappend lines [::format "    %-10s %s" $key [list [dict get $wiring $key]]]
    }
    foreach key {totals couplings resistance} {
        lappend lines "    $key \{"
        dict for {name value} [dict get $wiring $key] {
            lappend lines [::format "        %-26s %s" [list $name] $value]
        }
        lappend lines "    \}"
    }
    if {[dict exists $wiring rounds]} {
        lappend lines "    rounds \{"
        foreach round [dict get $wiring rounds] {
            lappend lines "        [list $round]"
        }
        lappend lines "    \}"
    }
    lappend lines "\}" ""
    return [join $lines \n]
}

proc blest::wiring::write {kit netlist {output {}}} {
    variable cell
    variable nets
    variable pins
    variable resistances

    if {$output eq ""} {
        set output [path $kit]
    }
    blest::kit::load $kit
    set mos {}
    dict for {name device} [blest::kit::get devices] {
        lappend mos [dict get $device model]
    }
    set models [dict create mos $mos cap [blest::kit::get capacitor model] res [blest::kit::get resistor model]]

    set record [blest::record::path $kit $cell]
    set digest [digest $record]
    set figures [extract [blest::read_file $netlist] $nets $pins $resistances $models]
    set wiring [dict create kit $kit cell $cell source extraction digest $digest \
        layout [layout_digest [layout_files $kit]] {*}$figures]
    blest::write_file $output [format $wiring $netlist]
    return $output
}

# LOADING

proc blest::wiring::load {path {kit {}}} {
    if {$kit eq ""} {
        set kit [file tail [file dirname [file normalize $path]]]
    }
    if {![file exists $path]} {
        blest::fail "no wiring record $path: run make wiring KIT=$kit"
    }
    set wiring [blest::load_data $path wiring]
    if {[catch {dict size $wiring}]} {
        blest::fail "$path is garbled: wiring is not a dictionary"
    }

    foreach key {kit cell source totals couplings resistance} {
        if {![dict exists $wiring $key]} {
            blest::fail "$path: wiring record has no key $key"
        }
    }
    set source [dict get $wiring source]
    switch -- $source {
        extraction {
            if {![dict exists $wiring digest]} {
                blest::fail "$path: wiring record has no key digest"
            }
            foreach key {digest layout} {
                if {[dict exists $wiring $key] && ![regexp {^[0-9a-f]{64}$} [dict get $wiring $key]]} {
                    blest::fail "$path: $key '[dict get $wiring $key]' is not a sha256 in hex"
                }
            }
        }
        allowance {
            foreach key {digest layout} {
                if {[dict exists $wiring $key]} {
                    blest::fail "$path: an allowance has no $key"
                }
            }
            set comment [lsearch -inline -regexp [split [blest::read_file $path] \n] {^\s*#}]
            if {![regexp -nocase {estimate} $comment]} {
                blest::fail "$path: the first comment of an allowance must say that it holds estimates"
            }
        }
        default {
            blest::fail "$path: source '$source' is neither extraction nor allowance"
        }
    }
    dict for {key value} $wiring {
        if {$key ni {kit cell source digest layout totals couplings resistance rounds}} {
            blest::fail "$path: wiring record has unknown key $key"
        }
    }
    if {[dict get $wiring kit] ne $kit} {
        blest::fail "$path: wiring record is for kit [dict get $wiring kit], not $kit"
    }

    foreach {key size} {totals 1 couplings 2 resistance 3} {
        set values [dict get $wiring $key]
        if {[catch {dict size $values}]} {
            blest::fail "$path: $key is not a dictionary"
        }
        dict for {name value} $values {
            if {[catch {llength $name} length] || $length != $size} {
                blest::fail "$path: $key entry '$name' does not have $size names"
            }
            if {![number $value]} {
                blest::fail "$path: $key entry '$name' has value '$value', not a number"
            }
            if {$value < 0} {
                blest::fail "$path: $key entry '$name' has negative value $value"
            }
        }
    }
    if {[dict exists $wiring rounds] && [catch {llength [dict get $wiring rounds]}]} {
        blest::fail "$path: rounds is not a list"
    }
    return $wiring
}

# An allowance stands in only until the kit's layout has been extracted.  A
# record read from an extraction must carry the digests of the sizing record
# and of the layout scripts (layouts, the kit's own by default) that drew it.
proc blest::wiring::check {kit record_path wiring_path {extracted 1} {layouts {}}} {
    set wiring [load $wiring_path $kit]
    set cell [file rootname [file tail $record_path]]
    if {[dict get $wiring cell] ne $cell} {
        blest::fail "$wiring_path: wiring record is for cell [dict get $wiring cell], not $cell"
    }
    if {[dict get $wiring source] eq "allowance"} {
        if {$extracted} {
            blest::fail "$wiring_path holds estimates, but kit $kit has been extracted; run make wiring KIT=$kit"
        }
        return $wiring
    }
    set recorded [dict get $wiring digest]
    set actual [digest $record_path]
    if {$recorded ne $actual} {
        blest::fail "stale wiring record $wiring_path: digest $recorded is not that of $record_path ($actual); run make wiring KIT=$kit"
    }
    if {![dict exists $wiring layout]} {
        blest::fail "$wiring_path: wiring record has no layout digest; run make wiring KIT=$kit"
    }
    if {$layouts eq ""} {
        set layouts [layout_files $kit]
    }
    set drawn [layout_digest $layouts]
    if {[dict get $wiring layout] ne $drawn} {
        blest::fail "stale wiring record $wiring_path: layout digest [dict get $wiring layout] is not that of\
            [join $layouts {, }] ($drawn); run make wiring KIT=$kit"
    }
    return $wiring
}

# FIGURES

proc blest::wiring::ohms {wiring net from to} {
    set entry [list $net $from $to]
    if {![dict exists $wiring resistance $entry]} {
        blest::fail "wiring record has no resistance $entry"
    }
    return [dict get $wiring resistance $entry]
}
