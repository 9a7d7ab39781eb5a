namespace eval blest::network {}

# SMALL-SIGNAL NETWORKS
# A network is a list of elements on named nodes, node 0 being AC ground:
#   {g A B SIEMENS}  {r A B OHMS}  {c A B FARADS}
#   {vccs FROM TO CP CN SIEMENS}   current SIEMENS x (v(CP) - v(CN)) from FROM to TO
# Nodal analysis with one optional voltage source, the break of a loop.

proc blest::network::nodes {elements} {
    set index [dict create]
    foreach element $elements {
        switch -- [lindex $element 0] {
            g - r - c {
                set names [lrange $element 1 2]
                set value [lindex $element 3]
            }
            vccs {
                set names [lrange $element 1 4]
                set value [lindex $element 5]
            }
            default {
                blest::fail "unknown network element '$element'"
            }
        }
        if {![string is double -strict $value] || $value != $value} {
            blest::fail "network element '$element' has no numeric value"
        }
        foreach name $names {
            if {$name ne "0" && ![dict exists $index $name]} {
                dict set index $name [dict size $index]
            }
        }
    }
    return $index
}

# Real conductance and capacitance matrices, flat and row by row, with room
# for extra rows.
proc blest::network::matrices {elements index size} {
    set conductance [lrepeat [expr {$size * $size}] 0.0]
    set capacitance $conductance
    foreach element $elements {
        set kind [lindex $element 0]
        if {$kind eq "vccs"} {
            lassign $element -> from to plus minus value
            foreach node [list $from $to] sign {1 -1} {
                if {$node eq "0"} {
                    continue
                }
                set row [dict get $index $node]
                foreach control [list $plus $minus] direction {1 -1} {
                    if {$control ne "0"} {
                        set at [expr {$row * $size + [dict get $index $control]}]
                        lset conductance $at [expr {[lindex $conductance $at] + $sign * $direction * $value}]
                    }
                }
            }
            continue
        }
        lassign $element -> a b value
        if {$kind eq "r"} {
            if {$value <= 0} {
                blest::fail "network resistor '$element' must be positive"
            }
            set value [expr {1.0 / $value}]
            set kind g
        }
        set ia [expr {$a eq "0" ? -1 : [dict get $index $a]}]
        set ib [expr {$b eq "0" ? -1 : [dict get $index $b]}]
        foreach {row column sign} [list $ia $ia 1 $ib $ib 1 $ia $ib -1 $ib $ia -1] {
            if {$row < 0 || $column < 0} {
                continue
            }
            set at [expr {$row * $size + $column}]
            if {$kind eq "g"} {
                lset conductance $at [expr {[lindex $conductance $at] + $sign * $value}]
            } else {
                lset capacitance $at [expr {[lindex $capacitance $at] + $sign * $value}]
            }
        }
    }
    return [list $conductance $capacitance]
}

# Solutions of (G + j w C) x = b for each right-hand side b (lists of real
# values), by Gaussian elimination with partial pivoting.  Returns one list
# of {real imaginary} pairs per right-hand side.
proc blest::network::solve {conductance capacitance size w sides} {
    set re {}
    set im {}
    foreach g $conductance c $capacitance {
        lappend re $g
        lappend im [expr {$w * $c}]
    }
    set count [llength $sides]
    set bre {}
    set bim {}
    for {set row 0} {$row < $size} {incr row} {
        foreach side $sides {
            lappend bre [lindex $side $row]
            lappend bim 0.0
        }
    }

    for {set k 0} {$k < $size} {incr k} {
        set pivot $k
        set best -1.0
        for {set row $k} {$row < $size} {incr row} {
            set at [expr {$row * $size + $k}]
            set magnitude [expr {abs([lindex $re $at]) + abs([lindex $im $at])}]
            if {$magnitude > $best} {
                set best $magnitude
                set pivot $row
            }
        }
        if {$best <= 0} {
            blest::fail "the small-signal network is singular (node [expr {$k + 1}] of $size)"
        }
        if {$pivot != $k} {
            for {set column 0} {$column < $size} {incr column} {
                set a [expr {$k * $size + $column}]
                set b [expr {$pivot * $size + $column}]
                set swap [lindex $re $a]; lset re $a [lindex $re $b]; lset re $b $swap
                set swap [lindex $im $a]; lset im $a [lindex $im $b]; lset im $b $swap
            }
            for {set side 0} {$side < $count} {incr side} {
                set a [expr {$k * $count + $side}]
                set b [expr {$pivot * $count + $side}]
                set swap [lindex $bre $a]; lset bre $a [lindex $bre $b]; lset bre $b $swap
                set swap [lindex $bim $a]; lset bim $a [lindex $bim $b]; lset bim $b $swap
            }
        }
        set at [expr {$k * $size + $k}]
        set pr [lindex $re $at]
        set pi [lindex $im $at]
        set norm [expr {$pr * $pr + $pi * $pi}]
        for {set row [expr {$k + 1}]} {$row < $size} {incr row} {
            set at [expr {$row * $size + $k}]
            set ar [lindex $re $at]
            set ai [lindex $im $at]
            if {$ar == 0 && $ai == 0} {
                continue
            }
            set fr [expr {($ar * $pr + $ai * $pi) / $norm}]
            set fi [expr {($ai * $pr - $ar * $pi) / $norm}]
            for {set column [expr {$k + 1}]} {$column < $size} {incr column} {
                set source [expr {$k * $size + $column}]
                set sr [lindex $re $source]
                set si [lindex $im $source]
                if {$sr == 0 && $si == 0} {
                    continue
                }
                set target [expr {$row * $size + $column}]
                lset re $target [expr {[lindex $re $target] - ($fr * $sr - $fi * $si)}]
                lset im $target [expr {[lindex $im $target] - ($fr * $si + $fi * $sr)}]
            }
            for {set side 0} {$side < $count} {incr side} {
                set source [expr {$k * $count + $side}]
                set target [expr {$row * $count + $side}]
                set sr [lindex $bre $source]
                set si [lindex $bim $source]
                lset bre $target [expr {[lindex $bre $target] - ($fr * $sr - $fi * $si)}]
                lset bim $target [expr {[lindex $bim $target] - ($fr * $si + $fi * $sr)}]
            }
        }
    }

    set xre [lrepeat [expr {$size * $count}] 0.0]
    set xim $xre
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set at [expr {$row * $size + $row}]
        set pr [lindex $re $at]
        set pi [lindex $im $at]
        set norm [expr {$pr * $pr + $pi * $pi}]
        for {set side 0} {$side < $count} {incr side} {
            set here [expr {$row * $count + $side}]
            set sr [lindex $bre $here]
            set si [lindex $bim $here]
            for {set column [expr {$row + 1}]} {$column < $size} {incr column} {
                set mr [lindex $re [expr {$row * $size + $column}]]
                set mi [lindex $im [expr {$row * $size + $column}]]
                set there [expr {$column * $count + $side}]
                set vr [lindex $xre $there]
                set vi [lindex $xim $there]
                set sr [expr {$sr - ($mr * $vr - $mi * $vi)}]
                set si [expr {$si - ($mr * $vi + $mi * $vr)}]
            }
            lset xre $here [expr {($sr * $pr + $si * $pi) / $norm}]
            lset xim $here [expr {($si * $pr - $sr * $pi) / $norm}]
        }
    }

    set results {}
    for {set side 0} {$side < $count} {incr side} {
        set values {}
        for {set row 0} {$row < $size} {incr row} {
            lappend values [list [lindex $xre [expr {$row * $count + $side}]] [lindex $xim [expr {$row * $count + $side}]]]
        }
        lappend results $values
    }
    return $results
}

proc blest::network::frequencies {start stop per_decade} {
    set count [expr {int(round(log10($stop / $start) * $per_decade))}]
    set list {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend list [expr {$start * pow(10, double($index) / $per_decade)}]
    }
    return $list
}

# DOUBLE INJECTION
# The loop is broken between node x, the side that the loop drives, and
# node y, the gate side.  A voltage source from x to y (ac 1) gives
# Tv = -v(x)/v(y); a current of 1 into y gives Ti = i_x/i_y, with i_x the
# current through the source into x.  T = (Tv Ti - 1) / (Tv + Ti + 2), as
# blest::hold::double_injection takes it from the bench's results.
proc blest::network::break_gain {elements x y frequencies} {
    set index [nodes $elements]
    foreach node [list $x $y] {
        if {![dict exists $index $node]} {
            blest::fail "the network has no node $node to break"
        }
    }
    set nodes [dict size $index]
    set size [expr {$nodes + 1}]
    lassign [matrices $elements $index $size] conductance capacitance
    set ix [dict get $index $x]
    set iy [dict get $index $y]

    # source row: v(y) - v(x) = e; its current j leaves y and enters x
    foreach {row column value} [list $nodes $iy 1.0 $nodes $ix -1.0 $iy $nodes 1.0 $ix $nodes -1.0] {
        lset conductance [expr {$row * $size + $column}] $value
    }
    set voltage [lrepeat $size 0.0]
    lset voltage $nodes 1.0
    set current [lrepeat $size 0.0]
    lset current $iy 1.0

    set columns [dict create xr {} xi {} yr {} yi {} jr {} ji {}]
    foreach frequency $frequencies {
        set w [expr {2 * acos(-1) * $frequency}]
        lassign [solve $conductance $capacitance $size $w [list $voltage $current]] first second
        lassign [lindex $first $ix] xr xi
        lassign [lindex $first $iy] yr yi
        lassign [lindex $second $nodes] jr ji
        foreach key {xr xi yr yi jr ji} {
            dict lappend columns $key [set $key]
        }
    }
    # the bench's own quotient, so the model and the bench break alike
    lassign [blest::hold::double_injection $frequencies {*}[dict values $columns]] -> reals imaginaries
    return [lmap real $reals imaginary $imaginaries {list $real $imaginary}]
}

# Node voltages for a unit current into one node, at each frequency.
proc blest::network::response {elements node probes frequencies} {
    set index [nodes $elements]
    foreach name [concat [list $node] $probes] {
        if {![dict exists $index $name]} {
            blest::fail "the network has no node $name"
        }
    }
    set size [dict size $index]
    lassign [matrices $elements $index $size] conductance capacitance
    set side [lrepeat $size 0.0]
    lset side [dict get $index $node] 1.0
    set results {}
    foreach frequency $frequencies {
        set w [expr {2 * acos(-1) * $frequency}]
        set values [lindex [solve $conductance $capacitance $size $w [list $side]] 0]
        lappend results [lmap probe $probes {lindex $values [dict get $index $probe]}]
    }
    return $results
}

# Crossover and phase margin of a loop gain given as {real imaginary} pairs.
proc blest::network::margin {frequencies gains} {
    return [blest::loop::margin $frequencies [lmap gain $gains {lindex $gain 0}] [lmap gain $gains {lindex $gain 1}]]
}
