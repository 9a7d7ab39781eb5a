package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set auto_path [linsert $auto_path 0 [file dirname $here]]
package require blest

proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    return [list [dict get $options -errorcode] $message]
}

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] blest-spice-[pid]]
file mkdir $scratch

set divider {* divider
r1 in out 1k
r2 out 0 3k
v1 in 0 1
.control
op
let ratio = v(out) / v(in)
print ratio
.endc
.end
}

# RUNS

test spice-1.1 {a clean run gives its printed values} -body {
    set values [blest::spice::values [blest::spice::run [file join $scratch clean] $divider]]
    dict get $values ratio
} -result 0.75

test spice-1.2 {ngspice missing from PATH fails} -setup {
    set saved $env(PATH)
    file mkdir [file join $scratch empty]
    set env(PATH) [file join $scratch empty]
} -body {
    failure {blest::spice::run [file join $scratch nopath] $divider}
} -cleanup {
    set env(PATH) $saved
} -match glob -result {BLEST {*ngspice is not on PATH}}

test spice-1.3 {a failed measurement fails the run} -body {
    failure {blest::spice::run [file join $scratch meas] {* rc low-pass
r1 in out 1k
c1 out 0 1n
v1 in 0 dc 0 ac 1
.control
ac dec 10 1k 1meg
let gain = abs(v(out))
meas ac f10 when gain=10
.endc
.end
}}
} -match glob -result {BLEST {*f10*}}

test spice-1.4 {every run gets its own folder and a one-thread init} -body {
    set folders [list [file join $scratch first] [file join $scratch second]]
    set logs [blest::spice::run_many [list \
        [list [lindex $folders 0] $divider] [list [lindex $folders 1] $divider]] 2]
    set init [blest::read_file [file join [lindex $folders 1] .spiceinit]]
    list [llength $logs] [string match *num_threads=1* $init] [string match *ngbehavior=hsa* $init] \
        [file exists [file join [lindex $folders 0] ngspice.log]]
} -result {2 1 1 1}

# LOG VALUES

test spice-2.1 {a garbled value in a log fails} -body {
    failure {blest::spice::values [blest::read_file [file join $here cases garbled_log.txt]]}
} -result {BLEST {ngspice value resistance_2 is '4.88403e+03.5', not a number}}

test spice-2.2 {nan in a log fails} -body {
    failure {blest::spice::values "bw_mhz = nan\n"}
} -result {BLEST {ngspice value bw_mhz is 'nan', not a number}}

file delete -force $scratch
cleanupTests
