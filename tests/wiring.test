package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases wiring]
set root [file dirname $here]
set auto_path [linsert $auto_path 0 $root]
package require blest

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] blest-wiring-[pid]]
file delete -force $scratch
file mkdir $scratch

proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    return [list [dict get $options -errorcode] $message]
}

proc netlist {name} {
    return [blest::read_file [file join $::cases $name]]
}

proc figures {values} {
    set text {}
    dict for {key value} $values {
        lappend text $key [format %.3f $value]
    }
    return $text
}

proc ohms {name pins resistances} {
    set wiring [blest::wiring::extract [netlist $name] {} $pins $resistances]
    return [lmap value [dict values [dict get $wiring resistance]] {format %.6f $value}]
}

# Text of a record in canonical form, so a loaded record compares with the
# one that was written.
proc canonical {wiring} {
    set text {}
    foreach key [lsort [dict keys $wiring]] {
        lappend text $key [list {*}[dict get $wiring $key]]
    }
    return $text
}

set ends {n {left {cap a} right {cap b}} k {left {cap a} right {cap b}}}
set record [file join $cases th_pingpong.tcl]

# CAPACITANCE
# ga: 2 + 1 + 0.5 + 0.25 fF (Cw2 lies within ga); gb: 4 + 0.5 + 1.25 fF;
# vh_a: 7 + 1.25 fF; vh_b: 7 fF; iin: 0.25 + 3 fF; fb: a device terminal only

test wiring-1.1 {each net sums the cards that touch its pieces, a continued card included} -body {
    set wiring [blest::wiring::extract [netlist caps.spice] {ga gb vh_a vh_b iin fb} {} {}]
    figures [dict get $wiring totals]
} -result {ga 3.750 gb 5.750 vh_a 8.250 vh_b 7.000 iin 3.250 fb 0.000}

test wiring-1.2 {every pair of nets has a coupling, keyed by the sorted pair} -body {
    set wiring [blest::wiring::extract [netlist caps.spice] {ga gb vh_a vh_b iin} {} {}]
    figures [dict get $wiring couplings]
} -result {{ga gb} 0.500 {ga vh_a} 0.000 {ga vh_b} 0.000 {ga iin} 0.250 {gb vh_a} 1.250 {gb vh_b} 0.000 {gb iin} 0.000 {vh_a vh_b} 7.000 {iin vh_a} 0.000 {iin vh_b} 0.000}

test wiring-1.3 {a net that the netlist does not have fails} -body {
    failure {blest::wiring::extract [netlist caps.spice] {ga xia_z} {} {}}
} -result {BLEST {net xia_z is not in the extracted netlist}}

# RESISTANCE

test wiring-2.1 {series resistors add and a stub carries no current} -body {
    ohms series.spice $ends {{n left right}}
} -result 30.000000

test wiring-2.2 {parallel resistors, repeated cards among them} -body {
    ohms parallel.spice $ends {{n left right}}
} -result 35.000000

test wiring-2.3 {an unbalanced bridge needs star-mesh reduction} -body {
    ohms bridge.spice $ends {{n left right} {n right left}}
} -result [list [format %.6f [expr {1700.0 / 71}]] [format %.6f [expr {1700.0 / 71}]]]

test wiring-2.4 {a complete graph of five 10 ohm resistors gives 2R/5} -body {
    ohms bridge.spice $ends {{k left right}}
} -result 4.000000

test wiring-2.5 {a pin set is shorted to one node, a shared node or a zero-ohm card gives 0} -body {
    ohms shorted.spice {n {ends {cap a} middle {cap b} also {cap c}} m {left {cap a} right {cap b}}} \
        {{n ends middle} {n also middle} {m left right}}
} -result {5.000000 0.000000 0.000000}

test wiring-2.6 {a pin set that matches nothing fails} -body {
    failure {ohms series.spice {n {left {cap zz} right {cap b}}} {{n left right}}}
} -result {BLEST {pin left of net n: selector 'cap zz' matches no terminal}}

test wiring-2.7 {a net without pins, a pin that is not defined and an unknown selector fail} -body {
    list [failure {ohms series.spice $ends {{q left right}}}] \
        [failure {ohms series.spice $ends {{n left middle}}}] \
        [failure {ohms series.spice {n {left {wire a} right {cap b}}} {{n left right}}}]
} -result {{BLEST {net q has no pins}} {BLEST {net n has no pin middle}} {BLEST {pin left of net n: unknown selector 'wire a'}}}

test wiring-2.8 {a net that the netlist does not have fails before its pins are looked for} -body {
    failure {ohms series.spice {q {left {cap a} right {cap b}}} {{q left right}}}
} -result {BLEST {net q is not in the extracted netlist (pin left)}}

test wiring-2.9 {pins on two parts of a net, or on a piece no resistor reaches, fail} -body {
    list [failure {ohms open.spice {n {left {cap a} right {cap b}}} {{n left right}}}] \
        [failure {ohms open.spice {n {left {cap a} lone {cap c}}} {{n lone left}}}]
} -result {{BLEST {net n: no resistor path between pins left and right}} {BLEST {net n: no resistor path between pins lone and left}}}

# UNREADABLE CARDS

test wiring-3.1 {a value that is not a number fails with the card} -body {
    failure {blest::wiring::extract [netlist garbled.spice] {n} {} {}}
} -result {BLEST {unreadable card, value '1k5' is not a number: 'Rw0 n__1 n__2 1k5'}}

test wiring-3.2 {a card without its value fails with the card} -body {
    failure {blest::wiring::extract [netlist short.spice] {n} {} {}}
} -result {BLEST {unreadable card, not NAME NODE NODE VALUE: 'Cw0 n__1 vss'}}

test wiring-3.3 {a negative resistor or capacitor fails with the card} -body {
    list [failure {blest::wiring::extract [netlist negative.spice] {n} {} {}}] \
        [failure {blest::wiring::extract [netlist negative_cap.spice] {n} {} {}}]
} -result {{BLEST {unreadable card, negative value: 'Rw0 n__1 n__2 -10'}} {BLEST {unreadable card, negative value: 'Cw0 n__1 vss -1e-15'}}}

test wiring-3.4 {a resistor card between two nets fails} -body {
    failure {blest::wiring::extract [netlist crossed.spice] {n m} {} {}}
} -result {BLEST {resistor card joins nets n and m: 'Rw1 n__2 m__1 10'}}

test wiring-3.5 {an unknown device model, a MOS with three terminals and an unknown card fail} -body {
    list [lindex [failure {blest::wiring::extract [netlist device.spice] {n} {} {}}] 0] \
        [failure {blest::wiring::extract [netlist terminals.spice] {n} {} {}}] \
        [failure {blest::wiring::extract [netlist inductor.spice] {n} {} {}}]
} -result {BLEST {BLEST {unreadable card, 3 terminals for a mos device: 'X0 n__1 g n__2 sky130_fd_pr__nfet_01v8 w=1 l=0.15'}} {BLEST {unreadable card of unknown kind: 'L0 n__1 n__2 1e-9'}}}

# THE TRACK-AND-HOLD NETS

set pingpong [blest::wiring::read [netlist pingpong.spice] $blest::wiring::models]

test wiring-4.1 {selectors find diffusion in either order, plates, resistor ends and pair gates} -body {
    lmap {net pin} {vh_a follower vh_a hold vh_a comp vh_a taps vh_b sink ga pair ga hold xgmf_s1 rdeg xgmf_s2 pair} {
        blest::wiring::pin_set $pingpong $blest::wiring::pins $net $pin
    }
} -result {{vh_a__f1 vh_a__f2} {vh_a__h1 vh_a__h2} vh_a__c1 vh_a__t1 vh_b__s1 ga__p {ga__h1 ga__h2} xgmf_s1__r {xgmf_s2__p1 xgmf_s2__p2}}

test wiring-4.2 {every resistance of the record on the hand-made track-and-hold} -body {
    set wiring [blest::wiring::extract [netlist pingpong.spice] $blest::wiring::nets \
        $blest::wiring::pins $blest::wiring::resistances]
    figures [dict get $wiring resistance]
} -result {{vh_a follower hold} 25.000 {vh_a follower comp} 50.000 {vh_a follower taps} 45.000 {vh_a follower sink} 70.000 {vh_b follower hold} 20.000 {vh_b follower comp} 45.000 {vh_b follower taps} 40.000 {vh_b follower sink} 65.000 {xgmf_s1 rdeg pair} 8.000 {xgmf_s2 rdeg pair} 6.000 {ga hold pair} 50.000 {gb hold pair} 40.000}

test wiring-4.3 {rounded totals and the couplings that do not round to nothing} -body {
    set wiring [blest::wiring::extract [netlist pingpong.spice] $blest::wiring::nets \
        $blest::wiring::pins $blest::wiring::resistances]
    set wiring [blest::wiring::rounded $wiring]
    list [lmap net {iin fb xgmf_s1 ga vh_a gb vh_b out xia_z} {dict get $wiring totals $net}] \
        [dict get $wiring couplings]
} -result {{6 3 3 57 120 51 121 0 0} {{ga iin} 6 {fb xgmf_s1} 3 {ga vh_a} 20 {ga gb} 1 {gb vh_b} 21}}

test wiring-4.4 {another extraction with other piece names and card order gives the same record} -body {
    set texts {}
    foreach name {pingpong.spice pingpong_renamed.spice} {
        set figures [blest::wiring::extract [netlist $name] $blest::wiring::nets \
            $blest::wiring::pins $blest::wiring::resistances]
        set wiring [dict create kit sky130 cell th_pingpong source extraction \
            digest [blest::wiring::digest $record] {*}$figures]
        lappend texts [blest::wiring::format $wiring build/extracted/th_pingpong.spice]
    }
    expr {[lindex $texts 0] eq [lindex $texts 1]}
} -result 1

# RECORD FILE

test wiring-5.1 {values round to whole fF and ohm, just under and just over a half} -body {
    set wiring [blest::wiring::rounded {
        totals {a 2.49 b 2.51}
        couplings {{a b} 0.49 {a c} 0.51}
        resistance {{a x y} 10.49 {a x z} 10.51}
    }]
    list [dict get $wiring totals] [dict get $wiring couplings] [dict get $wiring resistance]
} -result {{a 2 b 3} {{a c} 1} {{a x y} 10 {a x z} 11}}

test wiring-5.2 {the record names the command that wrote it and one item a line} -body {
    set wiring [dict create kit sky130 cell th_pingpong source extraction digest [blest::wiring::digest $record] \
        totals {ga 56.6} couplings {{ga vh_a} 20.4} resistance {{ga hold pair} 49.7}]
    lrange [split [blest::wiring::format $wiring build/extracted/th_pingpong.spice] \n] 0 end-1
} -result [list \
    "# Generated by bin/blest wiring sky130 build/extracted/th_pingpong.spice; regenerate it with make wiring KIT=sky130 rather than edit it." \
    "set wiring \{" \
    "    kit        sky130" \
    "    cell       th_pingpong" \
    "    source     extraction" \
    "    digest     [blest::wiring::digest $record]" \
    "    totals \{" \
    "        ga                         57" \
    "    \}" \
    "    couplings \{" \
    "        {ga vh_a}                  20" \
    "    \}" \
    "    resistance \{" \
    "        {ga hold pair}             50" \
    "    \}" \
    "\}"]

test wiring-5.3 {a record written and loaded back is the rounded record, rounds included} -body {
    set figures [blest::wiring::extract [netlist pingpong.spice] $blest::wiring::nets \
        $blest::wiring::pins $blest::wiring::resistances]
    set wiring [dict create kit sky130 cell th_pingpong source extraction \
        digest [blest::wiring::digest $record] {*}$figures \
        rounds [list "round 1: gmf 1.2 mS, {braces} and \$dollars" "round 2"]]
    set path [file join $scratch sky130 th_pingpong.wiring.tcl]
    blest::write_file $path [blest::wiring::format $wiring pingpong.spice]
    set loaded [blest::wiring::load $path]
    list [expr {[canonical $loaded] eq [canonical [blest::wiring::rounded $wiring]]}] [dict get $loaded source]
} -result {1 extraction}

test wiring-5.4 {a fresh record passes the check, one changed byte of the sizing record makes it stale} -body {
    set copy [file join $scratch th_pingpong.tcl]
    file copy -force $record $copy
    set wiring [dict create kit sky130 cell th_pingpong source extraction digest [blest::wiring::digest $copy] \
        layout [blest::wiring::layout_digest [blest::wiring::layout_files sky130]] \
        totals {ga 56.6} couplings {} resistance {{ga hold pair} 49.7}]
    set path [file join $scratch fresh.wiring.tcl]
    blest::write_file $path [blest::wiring::format $wiring pingpong.spice]
    set fresh [dict get [blest::wiring::check sky130 $copy $path] source]
    set channel [open $copy a]
    puts -nonewline $channel " "
    close $channel
    list $fresh [lindex [failure {blest::wiring::check sky130 $copy $path}] 0]
} -result {extraction BLEST}

# A record is stale when the layout scripts changed, the sizing record not.
proc layout_copies {} {
    set copies {}
    foreach path [blest::wiring::layout_files sky130] {
        set copy [file join $::scratch layout-[file tail $path]]
        file copy -force $path $copy
        lappend copies $copy
    }
    return $copies
}

proc record_for {layouts {name layout.wiring.tcl}} {
    set wiring [dict create kit sky130 cell th_pingpong source extraction digest [blest::wiring::digest $::record] \
        layout [blest::wiring::layout_digest $layouts] totals {ga 56.6} couplings {} resistance {{ga hold pair} 49.7}]
    set path [file join $::scratch $name]
    blest::write_file $path [blest::wiring::format $wiring pingpong.spice]
    return $path
}

test wiring-5.5 {one changed byte of either layout script makes a record stale, naming both digests} -body {
    set result {}
    foreach index {0 1} {
        set copies [layout_copies]
        set path [record_for $copies]
        lappend result [dict get [blest::wiring::check sky130 $record $path 1 $copies] source]
        set channel [open [lindex $copies $index] a]
        puts -nonewline $channel " "
        close $channel
        lappend result [string match "stale wiring record $path: layout digest * is not that of*; run make wiring KIT=sky130" \
            [lindex [failure {blest::wiring::check sky130 $record $path 1 $copies}] 1]]
    }
    set result
} -result {extraction 1 extraction 1}

test wiring-5.6 {a record from an extraction without a layout digest fails the check} -body {
    set wiring [dict create kit sky130 cell th_pingpong source extraction digest [blest::wiring::digest $record] \
        totals {ga 56.6} couplings {} resistance {{ga hold pair} 49.7}]
    set path [file join $scratch nolayout.wiring.tcl]
    blest::write_file $path [blest::wiring::format $wiring pingpong.spice]
    failure {blest::wiring::check sky130 $record $path}
} -result [list BLEST "[file join $scratch nolayout.wiring.tcl]: wiring record has no layout digest; run make wiring KIT=sky130"]

test wiring-5.7 {a garbled layout digest fails on loading, a missing layout script on checking} -body {
    set copies [layout_copies]
    set path [record_for $copies garbled_layout.wiring.tcl]
    set text [blest::read_file $path]
    regsub {layout     [0-9a-f]{64}} $text {layout     0123xyz} text
    set garbled [file join $scratch garbled_layout.wiring.tcl]
    blest::write_file $garbled $text
    list [failure {blest::wiring::load $garbled sky130}] \
        [failure {blest::wiring::check sky130 $record [record_for $copies] 1 [list [file join $scratch none.tcl]]}]
} -result [list [list BLEST "[file join $scratch garbled_layout.wiring.tcl]: layout '0123xyz' is not a sha256 in hex"] \
    [list BLEST "cannot read [file join $scratch none.tcl]"]]

# REFUSED RECORDS

test wiring-6.1 {a missing record fails naming the file} -body {
    failure {blest::wiring::load [file join $cases none.wiring.tcl] sky130}
} -result [list BLEST "no wiring record [file join $cases none.wiring.tcl]: run make wiring KIT=sky130"]

test wiring-6.2 {a garbled record and a file that sets no wiring fail} -body {
    list [string match "*garbled.wiring.tcl is garbled:*" [lindex [failure {blest::wiring::load [file join $cases garbled.wiring.tcl] sky130}] 1]] \
        [failure {blest::wiring::load [file join $cases unset.wiring.tcl] sky130}]
} -result [list 1 [list BLEST "[file join $cases unset.wiring.tcl] does not set wiring"]]

test wiring-6.3 {a record without a key fails} -body {
    failure {blest::wiring::load [file join $cases nokey.wiring.tcl] sky130}
} -result [list BLEST "[file join $cases nokey.wiring.tcl]: wiring record has no key resistance"]

test wiring-6.4 {a record of another kit fails} -body {
    failure {blest::wiring::load [file join $cases nokit.wiring.tcl] sky130}
} -result [list BLEST "[file join $cases nokit.wiring.tcl]: wiring record is for kit nokit, not sky130"]

test wiring-6.5 {a negative value and one that is not a number fail} -body {
    list [failure {blest::wiring::load [file join $cases negative.wiring.tcl] sky130}] \
        [failure {blest::wiring::load [file join $cases text.wiring.tcl] sky130}]
} -result [list \
    [list BLEST "[file join $cases negative.wiring.tcl]: resistance entry 'vh_a follower hold' has negative value -3"] \
    [list BLEST "[file join $cases text.wiring.tcl]: totals entry 'ga' has value '200fF', not a number"]]

test wiring-6.6 {an allowance loads and says so, the check takes it only before extraction} -body {
    set path [file join $cases allowance.wiring.tcl]
    list [dict get [blest::wiring::load $path sky130] source] \
        [dict get [blest::wiring::check sky130 $record $path 0] totals vh_a] \
        [failure {blest::wiring::check sky130 $record $path}]
} -result [list allowance 320.5 [list BLEST "[file join $cases allowance.wiring.tcl] holds estimates, but kit sky130 has been extracted; run make wiring KIT=sky130"]]

test wiring-6.7 {an allowance whose first comment does not call it estimates fails} -body {
    failure {blest::wiring::load [file join $cases unmarked.wiring.tcl] sky130}
} -result [list BLEST "[file join $cases unmarked.wiring.tcl]: the first comment of an allowance must say that it holds estimates"]

test wiring-6.8 {a stale digest fails with both digests} -body {
    failure {blest::wiring::check sky130 $record [file join $cases stale.wiring.tcl]}
} -result [list BLEST "stale wiring record [file join $cases stale.wiring.tcl]: digest [string repeat 0 64] is not that of $record ([blest::wiring::digest $record]); run make wiring KIT=sky130"]

test wiring-6.9 {the check fails without the sizing record} -body {
    failure {blest::wiring::check sky130 [file join $scratch none th_pingpong.tcl] [file join $cases stale.wiring.tcl]}
} -result [list BLEST "cannot read [file join $scratch none th_pingpong.tcl]"]

# FRONT END

test wiring-7.1 {bin/blest wiring writes a record that loads and carries the sizing record's digest} -body {
    set path [file join $scratch front th_pingpong.wiring.tcl]
    exec [info nameofexecutable] [file join $root bin blest] wiring sky130 [file join $cases pingpong.spice] $path
    set wiring [blest::wiring::check sky130 [blest::record::path sky130 th_pingpong] $path]
    list [list {*}[dict get $wiring resistance]] [dict get $wiring totals ga]
} -result {{{vh_a follower hold} 25 {vh_a follower comp} 50 {vh_a follower taps} 45 {vh_a follower sink} 70 {vh_b follower hold} 20 {vh_b follower comp} 45 {vh_b follower taps} 40 {vh_b follower sink} 65 {xgmf_s1 rdeg pair} 8 {xgmf_s2 rdeg pair} 6 {ga hold pair} 50 {gb hold pair} 40} 57}

test wiring-7.2 {bin/blest wiring fails on a missing netlist} -body {
    set path [file join $scratch front none.wiring.tcl]
    list [catch {exec [info nameofexecutable] [file join $root bin blest] wiring sky130 \
        [file join $cases none.spice] $path} message] $message [file exists $path]
} -result [list 1 "blest: cannot read [file join $cases none.spice]" 0]

file delete -force $scratch
cleanupTests
