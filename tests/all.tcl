# Each test file runs in its own tclsh.  A file that fails, skips a test,
# stops early or prints no totals fails the whole run.

set folder [file dirname [file normalize [info script]]]
set shell [info nameofexecutable]
set totals [dict create Total 0 Passed 0 Skipped 0 Failed 0]
set broken {}

foreach file [lsort [glob -nocomplain -directory $folder *.test]] {
    set name [file tail $file]
    puts "== $name"
    set status [catch {exec $shell $file 2>@1} output]
    puts $output
    set counts [regexp -inline -line {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output]
    if {$status || $counts eq ""} {
        lappend broken "$name (stopped without totals)"
        continue
    }
    lassign $counts -> total passed skipped failed
    foreach key {Total Passed Skipped Failed} value [list $total $passed $skipped $failed] {
        dict incr totals $key $value
    }
    if {$failed > 0 || $skipped > 0 || $total == 0} {
        lappend broken "$name ($failed failed, $skipped skipped of $total)"
    }
}

if {[dict get $totals Total] == 0 && $broken eq ""} {
    lappend broken "no tests found in $folder"
}
puts [format "all.tcl: Total %d Passed %d Skipped %d Failed %d" {*}[dict values $totals]]
if {$broken ne ""} {
    puts "FAILED: [join $broken {, }]"
    exit 1
}
exit 0
