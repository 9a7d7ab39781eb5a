# Blest sizes current-mode sampling front ends from their specification.

package require Tcl 8.6
package provide blest 0.1

namespace eval blest {
    variable home [file dirname [file normalize [info script]]]
    variable root [file dirname $home]
}

foreach part {util kit record spice table sweep mismatch network size branch integrator model floorplan netlist decks loop hold pedestal summing budget charge parasitics wiring rewire} {
    source [file join $blest::home $part.tcl]
}
