package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set auto_path [linsert $auto_path 0 [file dirname $here]]
package require blest

set blest::table::build [file join $here cases lookup]

proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    return [list [dict get $options -errorcode] $message]
}

proc scratch {} {
    if {[info exists ::env(TMPDIR)]} {
        return $::env(TMPDIR)
    }
    return /tmp
}

proc near {value expected {tolerance 1e-6}} {
    return [expr {abs($value - $expected) <= $tolerance * max(abs($expected), 1e-30)}]
}

# HAND-MADE TABLE
# nfet_01v8.small holds lengths 0.5 and 1, vds 0.1 and 0.9, vsb 0 and 0.6 and
# vgs 0, 0.5 and 1.  gm_id is 25 15 5 at the first curve and rises by 2 with
# vds and by 1 with vsb, so the centre of the first cell is 21.5.

set small [blest::table::load sky130 nfet_01v8 small]

test table-1.1 {a grid point reads back exactly} -body {
    blest::table::at $small gm_id 1 0.9 0.6 0.5
} -result 28.0

test table-1.2 {interpolation across vgs, vds and vsb} -body {
    near [blest::table::at $small gm_id 0.5 0.5 0.3 0.25] 21.5
} -result 1

test table-1.3 {id_w is interpolated on a log scale} -body {
    near [blest::table::at $small id_w 0.5 0.1 0 0.75] 2e-6
} -result 1

test table-1.4 {vth follows vsb} -body {
    near [blest::table::at $small vth 0.5 0.1 0.3 0.4] 0.6
} -result 1

test table-1.5 {vgs just inside the top of the table} -body {
    near [blest::table::at $small gm_id 0.5 0.1 0 0.999999] 5.00002 1e-5
} -result 1

test table-1.6 {vgs just inside the bottom of the table} -body {
    near [blest::table::at $small gm_id 0.5 0.1 0 0.000001] 24.99998 1e-6
} -result 1

test table-1.7 {vgs just above the table fails, naming quantity and range} -body {
    failure {blest::table::at $small gm_id 0.5 0.1 0 1.001}
} -match glob -result {BLEST {*gm_id at vgs = 1.001 V is outside the table (vgs from 0 to 1 V)}}

test table-1.8 {vgs just below the table fails} -body {
    failure {blest::table::at $small ft 0.5 0.1 0 -0.001}
} -match glob -result {BLEST {*ft at vgs = -0.001 V is outside the table (vgs from 0 to 1 V)}}

test table-1.9 {vds just above the table fails} -body {
    failure {blest::table::at $small gds_id 0.5 0.901 0 0.5}
} -match glob -result {BLEST {*gds_id at vds = 0.901 V is outside the table (vds from 0.1 to 0.9 V)}}

test table-1.10 {vsb just below the table fails} -body {
    failure {blest::table::at $small vth 0.5 0.1 -0.001 0.5}
} -match glob -result {BLEST {*vth at vsb = -0.001 V is outside the table (vsb from 0 to 0.6 V)}}

test table-1.11 {a length that was not swept fails} -body {
    failure {blest::table::at $small gm_id 0.7 0.1 0 0.5}
} -match glob -result {BLEST {*l=0.7 um is not swept (lengths 0.5 1)}}

test table-1.12 {an unknown quantity fails} -body {
    failure {blest::table::at $small gain 0.5 0.1 0 0.5}
} -match glob -result {BLEST {no table quantity gain*}}

# REVERSE LOOK-UP

test table-2.1 {vgs for a gm/ID} -body {
    near [blest::table::vgs_for $small 0.5 0.1 0 gm_id 10] 0.75
} -result 1

test table-2.2 {vgs for an ID/W on the log scale} -body {
    near [blest::table::vgs_for $small 0.5 0.1 0 id_w 2e-6] 0.75
} -result 1

test table-2.3 {vgs for a gm/ID between grid curves} -body {
    near [blest::table::vgs_for $small 0.5 0.5 0.3 gm_id 16.5] 0.5
} -result 1

test table-2.4 {a gm/ID the device cannot reach fails} -body {
    failure {blest::table::vgs_for $small 0.5 0.1 0 gm_id 30}
} -match glob -result {BLEST {*gm_id never reaches 30 at l=0.5 vds=0.1 vsb=0 (it spans 5 to 25)}}

# BAD TABLES

test table-3.1 {a missing table fails and names the sweep} -body {
    failure {blest::table::load sky130 nfet_01v8 missing}
} -match glob -result {BLEST {no table */nfet_01v8.missing.tcl: run bin/blest sweep sky130 first}}

test table-3.2 {a table cut short fails} -body {
    failure {blest::table::load sky130 nfet_01v8 garbled}
} -match glob -result {BLEST {*nfet_01v8.garbled.tcl is garbled: *}}

test table-3.3 {a curve with a value missing fails} -body {
    failure {blest::table::load sky130 nfet_01v8 short}
} -match glob -result {BLEST {*nfet_01v8.short.tcl: curve l=0.5 vds=0.1 vsb=0 has 2 values of gm_id, expected 3}}

test table-3.4 {a word in a curve fails} -body {
    failure {blest::table::load sky130 nfet_01v8 word}
} -match glob -result {BLEST {*nfet_01v8.word.tcl: curve l=0.5 vds=0.1 vsb=0 has 'n/a' in vth}}

test table-3.5 {a table asked for under another corner fails} -setup {
    set copy [file join [scratch] blest-table-[pid]]
    file mkdir [file join $copy sky130 tables]
    file copy [blest::table::path sky130 nfet_01v8 small] \
        [file join $copy sky130 tables nfet_01v8.tt.tcl]
    set saved $blest::table::build
    set blest::table::build $copy
} -body {
    failure {blest::table::load sky130 nfet_01v8 tt}
} -cleanup {
    set blest::table::build $saved
    file delete -force $copy
} -match glob -result {BLEST {*: table is for corner small, not tt}}

# PASSIVES

test table-4.1 {passives of one corner} -body {
    set fields [blest::table::passives sky130 small]
    list [dict get $fields sheet_resistance] [dict get $fields mim_density]
} -result {320 2}

test table-4.2 {a corner without passives fails} -body {
    failure {blest::table::passives sky130 tt}
} -match glob -result {BLEST {*passives.tcl: no passives for corner tt}}

test table-4.3 {a word in the passives fails} -body {
    failure {blest::table::passives sky130 word}
} -match glob -result {BLEST {*passives.tcl: corner word has no number for sheet_resistance}}

test table-4.4 {a missing passives table fails} -setup {
    set saved $blest::table::build
    set blest::table::build [file join $here cases absent]
} -body {
    failure {blest::table::passives sky130 tt}
} -cleanup {
    set blest::table::build $saved
} -match glob -result {BLEST {no passives table */passives.tcl: run bin/blest sweep sky130 first}}

cleanupTests
