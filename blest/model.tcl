namespace eval blest::size {
    variable coarse_start 2e6     ;# Hz, loop model's coarse grid
    variable coarse_stop 6e9
    variable coarse_decade 5      ;# points a decade, refined at the crossover
    variable comp_sides {6.0 30.0}                ;# um, square Miller capacitor
    variable comp_step 0.25                       ;# um, grid of its side
    variable null_lengths {1.0 1.5 2.5 3.5}   ;# um, nulling resistor bodies (0.5 um fails the xhrpoly width rule poly.1a in Magic)
}

# LOOP MODEL
# One integrator as a small-signal network on its own nodes: g at the hold
# capacitor plates (x), g at the pair (xp) behind its wire resistance, the
# pair gate y apart from xp when the hold loop is broken, the pair source s, the mirror diode d,
# o1, the node z between the nulling resistor and Cc, o2, the sink bias sb,
# and vh in four places: the follower output vf, and behind the wire
# resistance the hold capacitor plates vc, the Miller capacitor vk and the
# switch taps vt.  The held channel also drives out.  vdd, vss, the bias
# lines and every net of the other channel are AC ground.

# Schematic net of a model node in one channel.
proc blest::size::net_name {node channel} {
    set prefix xi$channel
    switch -- $node {
        x {return g$channel}
        vc {return vh_$channel}
        d - s - o1 - o2 - z - sb {return ${prefix}_$node}
        default {return $node}
    }
}

# Wiring of the model nodes from the wiring record: each node's capacitance
# to ground (its total less its couplings to other model nodes) and the
# couplings between model nodes, in farads.
proc blest::size::wire_elements {wiring channel nodes} {
    set names [dict create]
    foreach node $nodes {
        dict set names [net_name $node $channel] $node
    }
    set elements {}
    set totals [dict get $wiring totals]
    dict for {net node} $names {
        if {![dict exists $totals $net]} {
            continue
        }
        set ground [dict get $totals $net]
        dict for {pair value} [dict get $wiring couplings] {
            if {$net ni $pair} {
                continue
            }
            set other [lindex [lsearch -inline -all -not -exact $pair $net] 0]
            if {[dict exists $names $other]} {
                set ground [expr {$ground - $value}]
            }
        }
        lappend elements [list c $node 0 [expr {max(0.0, $ground) * 1e-15}]]
    }
    dict for {pair value} [dict get $wiring couplings] {
        lassign $pair first second
        if {[dict exists $names $first] && [dict exists $names $second]} {
            lappend elements [list c [dict get $names $first] [dict get $names $second] [expr {$value * 1e-15}]]
        }
    }
    return $elements
}

# A recorded resistance; a record that lacks it fails.  The schematic's
# model (bare_wiring, which names no source) has none anywhere.
proc blest::size::wire_resistance {wiring net from to} {
    if {![dict exists $wiring source]} {
        return 0.0
    }
    return [blest::wiring::ohms $wiring $net $from $to]
}

# Gate-source, gate-drain and gate-bulk capacitance of a role at its bias:
# in saturation the drain side keeps its overlap, and the source side takes
# what the bulk does not.
proc blest::size::gate_caps {plan role corner vds vsb vgs} {
    set vds [clip $plan $role $corner vds $vds]
    set vsb [clip $plan $role $corner vsb $vsb]
    set vgs [clip $plan $role $corner vgs $vgs]
    set total [expr {[value $plan $role $corner cgg_w $vds $vsb $vgs] * [width $plan $role]}]
    set overlap [expr {[value $plan $role $corner cov_w $vds $vsb $vgs] * [width $plan $role]}]
    set bulk [expr {min([value $plan $role $corner cgb_w $vds $vsb $vgs] * [width $plan $role], $total - $overlap)}]
    return [list [expr {$total - $overlap - $bulk}] $overlap $bulk]
}

proc blest::size::clip {plan role corner axis value} {
    variable looked
    set key "axis [dict get $plan $role device] $corner $axis"
    if {![info exists looked($key)]} {
        set grid [dict get [table $plan $role $corner] $axis]
        set looked($key) [list [lindex $grid 0] [lindex $grid end]]
    }
    lassign $looked($key) low high
    return [expr {min(max($value, $low), $high)}]
}

# Junction capacitance of one side (d or s) of a role's diffusion, drawn as
# the layout draws it, at a reverse bias.
proc blest::size::junction {plan role corner side reverse} {
    variable looked
    set device [dict get $plan $role]
    set key "junctions $role [dict get $device w] [dict get $device l] [dict get $device nf]"
    if {![info exists looked($key)]} {
        set looked($key) [blest::floorplan::junctions [blest::kit::get diffusion] $role \
            [dict get $device w] [dict get $device l] [dict get $device nf]]
    }
    set areas $looked($key)
    set density [value $plan $role $corner cj_a [clip $plan $role $corner vds $reverse] 0 0]
    return [expr {[dict get $areas a$side] * $density}]
}

# Conductance of a pass gate (block steer, fbsel or outsel) with both ends
# near v.
proc blest::size::pass_conductance {plan block corner vdd v} {
    set n_vgs [expr {$vdd - $v}]
    set conductance 0.0
    if {$n_vgs > [value $plan $block.n $corner vth 0.05 [clip $plan $block.n $corner vsb $v] [clip $plan $block.n $corner vgs $n_vgs]]} {
        set conductance [expr {[value $plan $block.n $corner id_w 0.05 [clip $plan $block.n $corner vsb $v] \
            [clip $plan $block.n $corner vgs $n_vgs]] * [width $plan $block.n] / 0.05}]
    }
    set p_vsb [expr {$vdd - $v}]
    if {$v > [value $plan $block.p $corner vth 0.05 [clip $plan $block.p $corner vsb $p_vsb] [clip $plan $block.p $corner vgs $v]]} {
        set conductance [expr {$conductance + [value $plan $block.p $corner id_w 0.05 \
            [clip $plan $block.p $corner vsb $p_vsb] [clip $plan $block.p $corner vgs $v]] * [width $plan $block.p] / 0.05}]
    }
    return $conductance
}

# Capacitance that a pass gate puts on one side: its overlap when off, half
# its gate capacitance when on, and the junction of that side.
proc blest::size::pass_side {plan block corner vdd v side on} {
    set total 0.0
    foreach half {n p} {
        set role $block.$half
        if {$on} {
            set vgs [expr {$half eq "n" ? $vdd - $v : $v}]
            set vsb [expr {$half eq "n" ? $v : $vdd - $v}]
            set gate [expr {[value $plan $role $corner cgg_w 0.05 [clip $plan $role $corner vsb $vsb] \
                [clip $plan $role $corner vgs $vgs]] * [width $plan $role] / 2}]
        } else {
            set gate [expr {[value $plan $role $corner cov_w 0.05 0 0] * [width $plan $role]}]
        }
        set reverse [expr {$half eq "n" ? $v : $vdd - $v}]
        set total [expr {$total + $gate + [junction $plan $role $corner $side $reverse]}]
    }
    return $total
}

# Device values of one integrator at one corner with its output at vh.
proc blest::size::devices {plan corner vdd vri vh amplifier} {
    set values [amplifier $plan $corner $vdd $vri $vh $amplifier]
    dict with values {}
    set half [expr {[dict get $amplifier tail] / 2}]
    set stage2 [dict get $amplifier stage2]
    set quiescent [dict get $amplifier quiescent]
    set vds_pair [expr {max(0.05, $source - $o1)}]
    set vsb_pair [expr {max(0.0, $vdd - $source)}]

    set gm_mirror [expr {[value $plan integ.mirror $corner gm_id $o1 0 $o1] * $half}]
    set gds_mirror [expr {[value $plan integ.mirror $corner gds_id $o1 0 $o1] * $half}]
    set gds_pair [expr {[value $plan integ.pair $corner gds_id $vds_pair $vsb_pair $vsg] * $half}]
    set low [expr {max(0.0, $vsb_pair - 0.1)}]
    set body [expr {abs([value $plan integ.pair $corner vth $vds_pair [expr {$low + 0.2}] $vsg] \
        - [value $plan integ.pair $corner vth $vds_pair $low $vsg]) / 0.2}]
    set tail_vds [clip $plan integ.tail $corner vds [expr {$vdd - $source}]]
    set gds_tail [expr {[value $plan integ.tail $corner gds_id $tail_vds 0 $vbp] * 2 * $half}]
    set vh_d [expr {max(0.05, $vh)}]
    set gm_sink [expr {[value $plan integ.sink $corner gm_id $vh_d 0 $vbn] * $quiescent}]
    set gds_sink [expr {[value $plan integ.sink $corner gds_id $vh_d 0 $vbn] * $quiescent}]
    set sinkleg [dict get $amplifier sinkleg]
    set gm_ref [expr {[value $plan integ.sinkref $corner gm_id $vbn 0 $vbn] * $sinkleg}]
    set gds_ref [expr {[value $plan integ.sinkref $corner gds_id $vbn 0 $vbn] * $sinkleg}]
    set gm_boost [expr {[value $plan integ.boost $corner gm_id $vh_d 0 $o1] * max($boost, 1e-9)}]
    set gds_boost [expr {[value $plan integ.boost $corner gds_id $vh_d 0 $o1] * max($boost, 1e-9)}]

    return [dict merge $values [dict create gm_mirror $gm_mirror gds_mirror $gds_mirror gds_pair $gds_pair \
        gmb_pair [expr {$gm1 * $body}] gds_tail $gds_tail gds_follower $gds_f \
        gmb_follower [expr {$gm_f * $body_f}] gm_sink $gm_sink gds_sink $gds_sink gm_ref $gm_ref gds_ref $gds_ref gm_boost $gm_boost \
        gds_boost $gds_boost vds_pair $vds_pair vsb_pair $vsb_pair vh $vh]]
}

# The network of one integrator in hold (y apart from x, out driven) or in
# track (y on x, the steering switch and the feedback select on, Gmf from fb
# into the summing node iin).
proc blest::size::integrator_network {spec plan corner vdd vri values passives hold wiring channel mode} {
    dict with values {}
    set elements {}
    set gate [expr {$mode eq "hold" ? "y" : "xp"}]

    # input pair, tail and mirror
    lassign [gate_caps $plan integ.pair $corner $vds_pair $vsb_pair $vsg] cgs cgd cgb
    lappend elements [list vccs s d s $gate $gm1] [list vccs s d s 0 $gmb_pair] [list g s d $gds_pair] \
        [list c $gate s $cgs] [list c $gate d $cgd] [list c $gate 0 $cgb] \
        [list vccs s o1 s 0 [expr {$gm1 + $gmb_pair}]] [list g s o1 $gds_pair] [list c s 0 $cgs] [list c o1 0 $cgd] \
        [list g s 0 $gds_tail] \
        [list c s 0 [expr {2 * [junction $plan integ.pair $corner s [expr {$vdd - $source}]] \
            + [junction $plan integ.tail $corner d [expr {$vdd - $source}]]}]] \
        [list c d 0 [expr {[junction $plan integ.pair $corner d [expr {$vdd - $o1}]] \
            + [junction $plan integ.mirror $corner d $o1]}]] \
        [list c o1 0 [expr {[junction $plan integ.pair $corner d [expr {$vdd - $o1}]] \
            + [junction $plan integ.mirror $corner d $o1]}]]
    lassign [gate_caps $plan integ.mirror $corner $o1 0 $o1] cgs cgd cgb
    lappend elements [list g d 0 [expr {$gm_mirror + $gds_mirror}]] [list c d 0 [expr {2 * ($cgs + $cgb)}]] \
        [list vccs o1 0 d 0 $gm_mirror] [list g o1 0 $gds_mirror] [list c d o1 $cgd]
    set tail_caps [gate_caps $plan integ.tail $corner [expr {$vdd - $source}] 0 $vbp]
    lappend elements [list c s 0 [lindex $tail_caps 1]]

    # second stage and its load
    lassign [gate_caps $plan integ.drive $corner $o2 0 $o1] cgs cgd cgb
    lappend elements [list vccs o2 0 o1 0 $gm2] [list g o2 0 [expr {$g2}]] [list c o1 0 [expr {$cgs + $cgb}]] \
        [list c o1 o2 $cgd] \
        [list c o2 0 [expr {[junction $plan integ.drive $corner d $o2] \
            + [junction $plan integ.load $corner d [expr {$vdd - $o2}]] \
            + [lindex [gate_caps $plan integ.load $corner [expr {$vdd - $o2}] 0 $vbp] 1]}]]

    # follower, sink and boost on vf
    lassign [gate_caps $plan integ.follower $corner [expr {$vdd - $vh}] $vh $vgs_f] cgs cgd cgb
    lappend elements [list vccs 0 vf o2 vf $gm_f] [list vccs 0 vf 0 vf $gmb_follower] [list g vf 0 $gds_follower] \
        [list c o2 vf $cgs] [list c o2 0 [expr {$cgd + $cgb}]] \
        [list c vf 0 [expr {[junction $plan integ.follower $corner s $vh] + [junction $plan integ.sink $corner d $vh] \
            + [junction $plan integ.boost $corner d $vh]}]]
    lassign [gate_caps $plan integ.sink $corner $vh 0 $vbn] cgs cgd cgb
    lappend elements [list vccs vf 0 sb 0 $gm_sink] [list g vf 0 $gds_sink] [list c sb 0 [expr {$cgs + $cgb}]] \
        [list c sb vf $cgd] \
        [list g sb 0 [expr {$gm_ref + $gds_ref}]] \
        [list c sb 0 [expr {[tcl::mathop::+ {*}[gate_caps $plan integ.sinkref $corner $vbn 0 $vbn]] \
            + [junction $plan integ.sinkref $corner d $vbn] + [junction $plan integ.sinkleg $corner d [expr {$vdd - $vbn}]]}]]
    lassign [gate_caps $plan integ.boost $corner $vh 0 $o1] cgs cgd cgb
    lappend elements [list vccs vf 0 o1 0 $gm_boost] [list g vf 0 $gds_boost] [list c o1 0 [expr {$cgs + $cgb}]] \
        [list c o1 vf $cgd]

    # vh wire, Miller capacitor with its nulling resistor, hold capacitor
    set net vh_$channel
    foreach {node pin} {vc hold vk comp vt taps} {
        set resistance [wire_resistance $wiring $net follower $pin]
        lappend elements [list r vf $node [expr {max($resistance, 1e-3)}]]
    }
    set comp [capacitor_value $plan integ.comp [dict get $passives $corner]]
    if {[dict exists $plan integ.null]} {
        lappend elements [list r o1 z [null_resistance $plan [dict get $passives $corner]]] [list c z vk $comp]
    } else {
        lappend elements [list c o1 vk $comp]
    }
    lappend elements [list c x vc $hold] \
        [list r x xp [expr {max([wire_resistance $wiring g$channel hold pair], 1e-3)}]]

    # switches on g and on the taps
    set steer_on [expr {$mode eq "track"}]
    lappend elements [list c x 0 [pass_side $plan steer $corner $vdd $vri s $steer_on]] \
        [list c vt 0 [expr {[pass_side $plan fbsel $corner $vdd $vh d $steer_on] \
            + [pass_side $plan outsel $corner $vdd $vh d [expr {!$steer_on}]]}]]
    set load [expr {[dict get $spec load_cap_pf] * 1e-12}]
    if {$mode eq "hold"} {
        lappend elements [list g vt out [pass_conductance $plan outsel $corner $vdd $vh]] \
            [list c out 0 [expr {$load + [pass_side $plan outsel $corner $vdd $vh s 1] \
                + [pass_side $plan outsel $corner $vdd $vh s 0]}]]
        set nodes {x xp y s d o1 z o2 sb vf vc vk vt out}
    } else {
        lappend elements [list g vt fb [pass_conductance $plan fbsel $corner $vdd $vh]] \
            [list g iin x [pass_conductance $plan steer $corner $vdd $vri]] \
            [list c fb 0 [expr {[pass_side $plan fbsel $corner $vdd $vh s 1] + [pass_side $plan fbsel $corner $vdd $vh s 0] \
                + [value $plan gmf.pair $corner cgg_w 0.45 0.3 0.6] * [width $plan gmf.pair]}]] \
            [list c iin 0 [summing_cap $spec $plan $corner $vdd $vri]]
        set nodes {x xp s d o1 z o2 sb vf vc vk vt fb iin}
    }
    return [concat $elements [wire_elements $wiring $channel $nodes]]
}

# Summing node: the source, the drains that meet there and both steering
# switches' far sides.
proc blest::size::summing_cap {spec plan corner vdd vri} {
    set total [expr {[dict get $spec source_cap_pf] * 1e-12 \
        + [junction $plan gmf.pair $corner d [expr {$vdd - $vri}]] + [junction $plan gmf.mirror $corner d $vri] \
        + [junction $plan pedestal.sink $corner d $vri] \
        + [pass_side $plan steer $corner $vdd $vri d 1] + [pass_side $plan steer $corner $vdd $vri d 0]}]
    return $total
}

proc blest::size::null_resistance {plan passives} {
    set device [dict get $plan integ.null]
    return [expr {[dict get $passives sheet_resistance] * [dict get $device l] / [blest::kit::get resistor width] \
        + [dict get $passives end_resistance]}]
}

# MARGIN OF A BROKEN LOOP
# A coarse grid brackets the crossover, and a few secant steps on log |T|
# place it, so the margin does not depend on the grid.
proc blest::size::loop_margin {gain_at} {
    variable coarse_start
    variable coarse_stop
    variable coarse_decade
    set frequencies [blest::network::frequencies $coarse_start $coarse_stop $coarse_decade]
    set gains [{*}$gain_at $frequencies]
    set start [lindex $gains 0]
    set phase [expr {atan2([lindex $start 1], [lindex $start 0]) * 180 / acos(-1)}]
    if {hypot([lindex $start 0], [lindex $start 1]) < 1 || $phase > 45 || $phase <= -180} {
        blest::fail [format "loop model is not negative feedback with gain at %.3g Hz (|T| %.3g, %.1f deg)" \
            [lindex $frequencies 0] [expr {hypot([lindex $start 0], [lindex $start 1])}] $phase]
    }
    for {set index 1} {$index < [llength $gains]} {incr index} {
        lassign [lindex $gains $index] real imaginary
        if {hypot($real, $imaginary) < 1} {
            break
        }
    }
    if {$index == [llength $gains]} {
        blest::fail [format "loop model gain stays above 1 up to %.3g Hz" [lindex $frequencies end]]
    }
    set low [expr {log([lindex $frequencies $index-1])}]
    set high [expr {log([lindex $frequencies $index])}]
    set low_value [expr {log([cabs [lindex $gains $index-1]])}]
    set high_value [expr {log([cabs [lindex $gains $index]])}]
    set gain [lindex $gains $index]
    for {set round 0} {$round < 4} {incr round} {
        set guess [expr {$low + $low_value * ($high - $low) / ($low_value - $high_value)}]
        set gain [lindex [{*}$gain_at [list [expr {exp($guess)}]]] 0]
        set value [expr {log([cabs $gain])}]
        if {abs($value) < 1e-4} {
            break
        }
        if {$value > 0} {
            set low $guess
            set low_value $value
        } else {
            set high $guess
            set high_value $value
        }
    }

    # unwrap from the lowest frequency to the crossover
    set previous $phase
    foreach point [concat [lrange $gains 1 [expr {$index - 1}]] [list $gain]] {
        set previous [unwrapped $point $previous]
    }
    set margin [expr {180 + $previous}]

    # gain margin: |T| where the phase, unwrapped along the coarse grid,
    # first reaches -180 deg above the crossover; none on the grid is Inf
    set angles [list $phase]
    foreach point [lrange $gains 1 end] {
        lappend angles [unwrapped $point [lindex $angles end]]
    }
    set gain_margin Inf
    for {set at $index} {$at < [llength $gains]} {incr at} {
        if {[lindex $angles $at] <= -180} {
            set before [lindex $angles $at-1]
            set after [lindex $angles $at]
            set share [expr {$before > -180 ? (-180 - $before) / ($after - $before) : 0.0}]
            set low [expr {log([cabs [lindex $gains $at-1]])}]
            set high [expr {log([cabs [lindex $gains $at]])}]
            set gain_margin [expr {-20 * ($low + $share * ($high - $low)) / log(10)}]
            break
        }
    }
    return [dict create margin $margin crossover [expr {exp($guess)}] gain_margin $gain_margin]
}

# Phase of a point in degrees, the turn chosen nearest to the previous one.
proc blest::size::unwrapped {point previous} {
    set angle [expr {atan2([lindex $point 1], [lindex $point 0]) * 180 / acos(-1)}]
    while {$angle - $previous > 180} {
        set angle [expr {$angle - 360}]
    }
    while {$angle - $previous < -180} {
        set angle [expr {$angle + 360}]
    }
    return $angle
}

proc blest::size::hold_gain {elements frequencies} {
    return [blest::network::break_gain $elements xp y $frequencies]
}

# Track loop broken at the Gmf gate: a unit voltage on t drives Gmf, and the
# loop returns -v(fb).
proc blest::size::track_gain {elements gmf frequencies} {
    set broken [concat $elements [list [list vccs 0 iin t 0 $gmf] [list r t 0 1.0]]]
    set gains {}
    foreach point [blest::network::response $broken t {fb t} $frequencies] {
        lassign $point fb test
        set ratio [cdiv $fb $test]
        lappend gains [list [expr {-[lindex $ratio 0]}] [expr {-[lindex $ratio 1]}]]
    }
    return $gains
}

# -3 dB point of vh per input current with the track loop closed.
proc blest::size::track_bandwidth {elements gmf} {
    set closed [concat $elements [list [list vccs 0 iin fb 0 $gmf]]]
    set frequencies [blest::network::frequencies 1e6 6e9 16]
    set magnitudes {}
    foreach point [blest::network::response $closed iin vc $frequencies] {
        lappend magnitudes [cabs [lindex $point 0]]
    }
    set reference [lindex $magnitudes 0]
    set found [crossing $frequencies [lmap value $magnitudes {expr {$value / $reference}}] \
        [lrepeat [llength $frequencies] 0] [expr {sqrt(0.5)}]]
    if {$found eq ""} {
        blest::fail "the closed track loop model never falls by 3 dB"
    }
    return [lindex $found 0]
}

# HOLD AND TRACK FIGURES
# Held levels: the tracked vh at 0, mid and full scale, vrg -/+ half of full
# scale over Gmf.
proc blest::size::held_levels {spec vrg gmf} {
    set half [expr {[dict get $spec full_scale_ua] * 0.5e-6 / $gmf}]
    return [list [expr {$vrg - $half}] $vrg [expr {$vrg + $half}]]
}

# Hold margin and crossover of one channel at one corner, least over the
# held levels given, with the least gain margin over them.
proc blest::size::hold_figures {spec plan corner vdd vri levels hold passives amplifier wiring channel} {
    set least {}
    set lowest Inf
    foreach vh $levels {
        set values [devices $plan $corner $vdd $vri $vh $amplifier]
        set elements [integrator_network $spec $plan $corner $vdd $vri $values $passives $hold $wiring $channel hold]
        set figures [loop_margin [list blest::size::hold_gain $elements]]
        dict set figures level $vh
        set lowest [expr {min($lowest, [dict get $figures gain_margin])}]
        if {$least eq "" || [dict get $figures margin] < [dict get $least margin]} {
            set least $figures
        }
    }
    dict set least gain_margin $lowest
    return $least
}

# Track margin, crossover and bandwidth of one channel at one corner at mid
# scale.
proc blest::size::track_figures {spec plan corner vdd vri vrg hold gmf passives amplifier wiring channel} {
    set values [devices $plan $corner $vdd $vri $vrg $amplifier]
    set elements [integrator_network $spec $plan $corner $vdd $vri $values $passives $hold $wiring $channel track]
    set figures [loop_margin [list blest::size::track_gain $elements $gmf]]
    dict set figures bandwidth [track_bandwidth $elements $gmf]
    return $figures
}

# Both loops of the worse channel at one corner.
proc blest::size::corner_loops {spec plan corner vdd vri vrg hold gmf passives amplifier wiring {levels {}}} {
    if {$levels eq ""} {
        set levels [held_levels $spec $vrg $gmf]
    }
    set result {}
    foreach channel {a b} {
        set held [hold_figures $spec $plan $corner $vdd $vri $levels $hold $passives $amplifier $wiring $channel]
        set track [track_figures $spec $plan $corner $vdd $vri $vrg $hold $gmf $passives $amplifier $wiring $channel]
        set figures [dict create hold_margin [dict get $held margin] hold_crossover [dict get $held crossover] \
            hold_gain_margin [dict get $held gain_margin] hold_level [dict get $held level] track_margin [dict get $track margin] \
            track_crossover [dict get $track crossover] bandwidth [dict get $track bandwidth] channel $channel]
        if {$result eq ""} {
            set result $figures
            continue
        }
        foreach key {hold_margin hold_gain_margin track_margin bandwidth} {
            if {[dict get $figures $key] < [dict get $result $key]} {
                dict set result $key [dict get $figures $key]
            }
        }
        if {[dict get $figures hold_margin] <= [dict get $result hold_margin]} {
            foreach key {hold_crossover hold_level channel} {
                dict set result $key [dict get $figures $key]
            }
        }
    }
    return $result
}

# No wiring at all: the loop model of the schematic.
proc blest::size::bare_wiring {} {
    return [dict create totals {} couplings {} resistance {}]
}

# Capacitance on o1, o2 and the vh side (hold and Miller capacitors left
# out) for the three-node pole table.
proc blest::size::lumped_caps {spec plan corner vdd vri vh amplifier passives hold wiring} {
    set values [devices $plan $corner $vdd $vri $vh $amplifier]
    set elements [integrator_network $spec $plan $corner $vdd $vri $values $passives $hold $wiring a hold]
    set sums [dict create o1 0.0 o2 0.0 vh 0.0]
    foreach element $elements {
        lassign $element kind a b value
        if {$kind ne "c"} {
            continue
        }
        foreach node [list $a $b] other [list $b $a] {
            set group [expr {$node in {vf vc vk vt} ? "vh" : $node}]
            set across [expr {$other in {vf vc vk vt} ? "vh" : $other}]
            if {[dict exists $sums $group] && $group ne $across && !($group eq "vh" && $other in {x z})
                    && !($group eq "o1" && $other eq "z")} {
                dict set sums $group [expr {[dict get $sums $group] + $value}]
            }
        }
    }
    return [dict create c1 [dict get $sums o1] c2 [dict get $sums o2] hold $hold \
        hold_load [dict get $sums vh] comp [capacitor_value $plan integ.comp [dict get $passives $corner]]]
}

# SEARCH
# True when the hold or the track loop (loop) misses limit degrees at any
# corner with count hold units at mid scale, the hold loop on channel A
# alone; it stops at the first corner that misses.
proc blest::size::misses_margin {spec plan corners windows predicted passives amplifier count loop limit wiring} {
    if {$loop ni {hold track}} {
        blest::fail "unknown loop $loop (hold or track)"
    }
    dict for {corner fields} $corners {
        set vdd [dict get $fields vdd]
        set vri [dict get $windows $corner vri]
        set vrg [dict get $windows $corner vrg]
        set hold [expr {$count * [capacitor_value $plan integ.hold [dict get $passives $corner]]}]
        if {$loop eq "hold"} {
            set figures [hold_figures $spec $plan $corner $vdd $vri [list $vrg] $hold $passives $amplifier $wiring a]
            if {[dict get $figures gain_margin] < [gain_bound $spec $corner]} {
                return 1
            }
            set margin [dict get $figures margin]
        } else {
            set values [devices $plan $corner $vdd $vri $vrg $amplifier]
            set margin Inf
            foreach channel {a b} {
                set elements [integrator_network $spec $plan $corner $vdd $vri $values $passives $hold $wiring \
                    $channel track]
                set margin [expr {min($margin, [dict get [loop_margin [list blest::size::track_gain $elements \
                    [dict get $predicted $corner gmf]]] margin])}]
            }
        }
        set bound [expr {[llength $limit] > 1 ? [dict get $limit $corner] : $limit}]
        if {$margin < $bound} {
            return 1
        }
    }
    return 0
}

# Hold units: equation (3) gives the fewest for the design bandwidth, and
# units are added while the track loop misses its design margin
# (track_design_deg, a little over the phase-margin row) at any corner.
proc blest::size::margin_units {spec plan corners windows predicted passives amplifier units wiring} {
    set limit [dict get $spec track_design_deg]
    for {set count $units} {$count < $units + 8} {incr count} {
        if {![misses_margin $spec $plan $corners $windows $predicted $passives $amplifier $count track $limit $wiring]} {
            return $count
        }
    }
    return $count
}

# The smallest square Miller capacitor on the comp_step grid that keeps the hold
# margin at every corner, or {} when none up to the largest does.  The margin
# grows with Cc, so a bisection finds it.
proc blest::size::least_comp {spec plan corners windows predicted passives amplifier units wiring limit} {
    variable comp_sides
    variable comp_step
    lassign $comp_sides smallest largest
    set low 0
    set high [expr {int(round(($largest - $smallest) / $comp_step))}]
    set side [expr {$smallest + $comp_step * $high}]
    dict set plan integ.comp w $side
    dict set plan integ.comp l $side
    if {[misses_margin $spec $plan $corners $windows $predicted $passives $amplifier $units hold $limit $wiring]} {
        return {}
    }
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        set side [expr {$smallest + $comp_step * $middle}]
        dict set plan integ.comp w $side
        dict set plan integ.comp l $side
        if {[misses_margin $spec $plan $corners $windows $predicted $passives $amplifier $units hold $limit $wiring]} {
            set low [expr {$middle + 1}]
        } else {
            set high $middle
        }
    }
    return [expr {$smallest + $comp_step * $low}]
}

# Split of the integrator current between the input tail and the second
# stage, nulling resistor and Cc: of the candidates that keep the gain and
# both margins, the one with the widest worst-corner track bandwidth.
proc blest::size::compensate {spec plan corners windows predicted passives unit fewest wiring limit} {
    variable null_lengths
    set total [expr {[dict get $spec integrator_ua] * 1e-6}]
    set finger [expr {$unit * [dict get $plan integ.tail w]}]
    set best {}
    set tried {}
    set most [dict get $plan integ.tail nf]
    for {set fingers $most} {$fingers > $most / 2} {incr fingers -1} {
        dict set plan integ.tail nf $fingers
        set stage2 [expr {$total - $fingers * $finger}]
        if {$stage2 < [dict get $spec stage2_ua] * 1e-6 - 1e-12} {
            continue
        }
        set amplifier [integrator $spec $plan $unit $stage2]
        set trial [dict get $amplifier plan]
        dict unset amplifier plan
        dict set amplifier unit $unit
        if {[short_gain $spec $trial $corners $windows $amplifier]} {
            lappend tried [format "tail %d fingers: gain under %g dB" $fingers [dict get $spec integrator_gain_db]]
            continue
        }
        foreach length $null_lengths {
            dict set trial integ.null l $length
            set side [least_comp $spec $trial $corners $windows $predicted $passives $amplifier $fewest $wiring $limit]
            if {$side eq ""} {
                lappend tried [format "tail %d fingers, null %g um: no Cc keeps the hold margin" $fingers $length]
                continue
            }
            dict set trial integ.comp w $side
            dict set trial integ.comp l $side
            set units [margin_units $spec $trial $corners $windows $predicted $passives $amplifier $fewest $wiring]
            set narrowest Inf
            dict for {corner fields} $corners {
                set hold [expr {$units * [capacitor_value $trial integ.hold [dict get $passives $corner]]}]
                set values [devices $trial $corner [dict get $fields vdd] [dict get $windows $corner vri] \
                    [dict get $windows $corner vrg] $amplifier]
                set elements [integrator_network $spec $trial $corner [dict get $fields vdd] \
                    [dict get $windows $corner vri] $values $passives $hold $wiring a track]
                set narrowest [expr {min($narrowest, [track_bandwidth $elements [dict get $predicted $corner gmf]])}]
            }
            lappend tried [format "tail %d fingers, null %g um: Cc %g um, %d units, %.1f MHz" \
                $fingers $length $side $units [expr {$narrowest / 1e6}]]
            if {$best eq "" || $narrowest > [dict get $best bandwidth]} {
                set best [dict create plan $trial amplifier $amplifier units $units bandwidth $narrowest]
            }
        }
    }
    if {$best eq ""} {
        blest::fail "no split, nulling resistor and Miller capacitor keep the hold loop's\
            phase margin ([bound_text $limit deg] in the loop model) and gain margin\
            ([bound_text [dict get $spec hold_gain_margin_db] dB]):\n[join $tried \n]"
    }
    dict set best tried $tried
    return $best
}

proc blest::size::short_gain {spec plan corners windows amplifier} {
    dict for {corner fields} $corners {
        set vdd [dict get $fields vdd]
        set vri [dict get $windows $corner vri]
        set vrg [dict get $windows $corner vrg]
        set swing [expr {[dict get $spec window_fill] * [dict get $windows $corner window] / 2}]
        foreach vh [list [expr {$vrg - $swing}] $vrg [expr {$vrg + $swing}]] {
            if {[dict get [amplifier $plan $corner $vdd $vri $vh $amplifier] gain_db] < [dict get $spec integrator_gain_db]} {
                return 1
            }
        }
    }
    return 0
}

# The search looks at the hold loop of channel A at mid scale.  Both
# channels at the three held levels are checked here, and Cc grows (or a hold
# unit is added for the track loop) until every corner keeps both margins.
proc blest::size::settle {spec plan corners windows predicted passives amplifier wiring} {
    variable comp_sides
    variable comp_step
    for {set round 0} {$round < 20} {incr round} {
        set short {}
        dict for {corner fields} $corners {
            set vrg [dict get $windows $corner vrg]
            set gmf [dict get $predicted $corner gmf]
            set hold [expr {[dict get $plan integ.hold units] * [capacitor_value $plan integ.hold [dict get $passives $corner]]}]
            set loops [corner_loops $spec $plan $corner [dict get $fields vdd] [dict get $windows $corner vri] $vrg \
                $hold $gmf $passives $amplifier $wiring]
            if {[dict get $loops hold_margin] < [dict get $spec hold_margin_deg]
                    || [dict get $loops hold_gain_margin] < [gain_bound $spec $corner]} {
                set short hold
                break
            }
            if {[dict get $loops track_margin] < [dict get $spec track_design_deg]} {
                set short track
                break
            }
        }
        switch -- $short {
            hold {
                set side [expr {[dict get $plan integ.comp w] + $comp_step}]
                if {$side > [lindex $comp_sides 1]} {
                    break
                }
                dict set plan integ.comp w $side
                dict set plan integ.comp l $side
            }
            track {
                dict set plan integ.hold units [expr {[dict get $plan integ.hold units] + 1}]
            }
            default {
                break
            }
        }
    }
    return $plan
}

# SIMULATED HOLD MARGIN
# The loop model reads a few degrees high against the extracted block, so
# the sizing is confirmed by the hold bench on the schematic that carries the
# recorded wiring as lumped elements, at every corner, and Cc grows until
# that margin keeps the design value.
proc blest::size::simulated_hold {kit spec plan corners passives wiring folder} {
    set record [record $kit $spec $plan]
    set netlist [file join $folder wired.spice]
    blest::write_file $netlist "* Schematic with the wiring record's lumped elements, written by bin/blest size $kit\n[join [blest::netlist::body $record $wiring] \n]\n"
    set result [dict create]
    dict for {corner fields} $corners {
        set header [file join $folder $corner header.spice]
        blest::write_file $header "* $corner, written by bin/blest size $kit\n[blest::kit::model_lines $corner]\n.temp [dict get $fields temp]\n.param vdd=[dict get $fields vdd]\n"
        set runs [blest::hold::run $kit $netlist $header [file join $folder $corner]]
        set least [blest::loop::least $runs margin_deg]
        dict set result $corner [dict create margin [dict get $least margin_deg] \
            crossover [dict get $least crossover_hz] channel [dict get $least channel] level [dict get $least level] \
            gain_margin [dict get [blest::loop::least $runs gain_margin_db] gain_margin_db]]
    }
    return $result
}

# Per-corner limits for the loop model: the design margin plus what the
# model read over the simulation at that corner, on the simulated channel.
proc blest::size::calibrated_limits {spec plan corners windows predicted passives amplifier wiring figures} {
    set limits [dict create]
    dict for {corner fields} $corners {
        set hold [expr {[dict get $plan integ.hold units] * [capacitor_value $plan integ.hold [dict get $passives $corner]]}]
        set model [hold_figures $spec $plan $corner [dict get $fields vdd] [dict get $windows $corner vri] \
            [held_levels $spec [dict get $windows $corner vrg] [dict get $predicted $corner gmf]] $hold $passives \
            $amplifier $wiring [dict get $figures $corner channel]]
        dict set limits $corner [expr {[dict get $spec hold_design_deg] + max(0.0, [dict get $model margin] \
            - [dict get $figures $corner margin])}]
    }
    return $limits
}

# Per-corner gain-margin bounds for the loop model: the spec's bound, which
# the simulated hold loop must keep, plus what the model read over the
# simulation at that corner (least over both channels and the held levels).
proc blest::size::calibrated_gains {spec plan corners windows predicted passives amplifier wiring figures} {
    set bounds [dict create]
    dict for {corner fields} $corners {
        set hold [expr {[dict get $plan integ.hold units] * [capacitor_value $plan integ.hold [dict get $passives $corner]]}]
        set model [corner_loops $spec $plan $corner [dict get $fields vdd] [dict get $windows $corner vri] \
            [dict get $windows $corner vrg] $hold [dict get $predicted $corner gmf] $passives $amplifier $wiring]
        dict set bounds $corner [expr {[dict get $spec hold_gain_margin_db] + max(0.0, [dict get $model hold_gain_margin] \
            - [dict get $figures $corner gain_margin])}]
    }
    return $bounds
}

# A bound for a message: "60 deg", or "61.2 deg at tt, 62.0 deg at ..." when
# it is one per corner.
proc blest::size::bound_text {bound unit} {
    if {[llength $bound] < 2} {
        return "$bound $unit"
    }
    set parts {}
    dict for {corner value} $bound {
        lappend parts [format "%.1f %s at %s" $value $unit $corner]
    }
    return [join $parts ", "]
}

# The loop model's gain-margin bound at one corner: hold_gain_margin_db is
# the spec's single figure or, in the sizer's later passes, one per corner.
proc blest::size::gain_bound {spec corner} {
    set bound [dict get $spec hold_gain_margin_db]
    return [expr {[llength $bound] > 1 ? [dict get $bound $corner] : $bound}]
}

# Limits within half a degree of each other at every corner.
proc blest::size::same_limits {first second} {
    if {[llength $first] != [llength $second]} {
        return 0
    }
    dict for {corner value} $first {
        if {![dict exists $second $corner] || abs($value - [dict get $second $corner]) > 0.5} {
            return 0
        }
    }
    return 1
}

# Least track bandwidth of the loop model over the corners, channel A.
proc blest::size::worst_bandwidth {spec plan corners windows predicted passives amplifier wiring} {
    set narrowest Inf
    dict for {corner fields} $corners {
        set hold [expr {[dict get $plan integ.hold units] * [capacitor_value $plan integ.hold [dict get $passives $corner]]}]
        set values [devices $plan $corner [dict get $fields vdd] [dict get $windows $corner vri] \
            [dict get $windows $corner vrg] $amplifier]
        set elements [integrator_network $spec $plan $corner [dict get $fields vdd] \
            [dict get $windows $corner vri] $values $passives $hold $wiring a track]
        set narrowest [expr {min($narrowest, [track_bandwidth $elements [dict get $predicted $corner gmf]])}]
    }
    return $narrowest
}

proc blest::size::confirm {kit spec plan corners windows predicted passives amplifier wiring} {
    variable comp_sides
    variable comp_step
    set folder [file join $blest::table::build $kit size]
    set target [dict get $spec hold_design_deg]
    set gain [dict get $spec hold_gain_margin_db]
    set history {}
    for {set round 0} {$round < 12} {incr round} {
        set simulated [simulated_hold $kit $spec $plan $corners $passives $wiring $folder]
        lassign [least_simulated $simulated] least lowest
        lappend history [format "Cc %g um, %d units: %.1f deg, %.1f dB" [dict get $plan integ.comp w] \
            [dict get $plan integ.hold units] $least $lowest]
        if {$least >= $target && $lowest >= $gain} {
            break
        }
        set side [expr {[dict get $plan integ.comp w] + $comp_step}]
        if {$side > [lindex $comp_sides 1]} {
            break
        }
        dict set plan integ.comp w $side
        dict set plan integ.comp l $side
        set units [margin_units $spec $plan $corners $windows $predicted $passives $amplifier \
            [dict get $plan integ.hold units] $wiring]
        dict set plan integ.hold units $units
    }
    return [dict create plan $plan simulated $simulated history $history target $target gain $gain]
}

# Least phase margin and least gain margin of simulated hold figures over
# the corners.
proc blest::size::least_simulated {simulated} {
    set least Inf
    set lowest Inf
    if {[dict size $simulated] == 0} {
        blest::fail "no simulated hold figures"
    }
    dict for {corner figures} $simulated {
        foreach key {margin gain_margin} {
            if {![dict exists $figures $key] || ![string is double -strict [dict get $figures $key]]
                    || [string match -nocase *nan* [dict get $figures $key]]} {
                blest::fail "simulated hold figures at $corner have no number for $key"
            }
        }
        set least [expr {min($least, [dict get $figures margin])}]
        set lowest [expr {min($lowest, [dict get $figures gain_margin])}]
    }
    return [list $least $lowest]
}

# KEEPING THE DRAWN SIZING
# With the wiring of its own extraction, the drawn sizing is kept when it
# still meets everything the search asks for: the gain, the hold margin (the
# loop model at every corner and level, and the simulated hold loop at the
# design value) and the track margin.  Only a sizing that fails is searched
# again, so the rounds of make wiring settle instead of swapping between two
# near-equal candidates whose order the wiring tips.  Returns the kept plan,
# or an empty plan with the reason in tried.
proc blest::size::keep_drawn {spec plan drawn corners windows predicted passives unit candidates wiring kit} {
    set missing {}
    foreach role {integ.tail integ.null integ.comp integ.hold steer.n steer.p} {
        if {![dict exists $drawn $role]} {
            lappend missing $role
        }
    }
    if {$missing ne ""} {
        return [rejected "the drawn sizing has no [join $missing {, }]"]
    }

    # split, nulling resistor, Cc, hold units and switch as drawn
    set fingers [dict get $drawn integ.tail nf]
    dict set plan integ.tail nf $fingers
    set stage2 [expr {[dict get $spec integrator_ua] * 1e-6 - $fingers * $unit * [dict get $plan integ.tail w]}]
    if {$stage2 < [dict get $spec stage2_ua] * 1e-6 - 1e-12} {
        return [rejected "the drawn tail of $fingers fingers leaves the second stage under [dict get $spec stage2_ua] uA"]
    }
    set amplifier [integrator $spec $plan $unit $stage2]
    set plan [dict get $amplifier plan]
    dict unset amplifier plan
    dict set amplifier unit $unit
    dict set plan integ.null l [dict get $drawn integ.null l]
    foreach key {w l} {
        dict set plan integ.comp $key [dict get $drawn integ.comp $key]
    }
    dict set plan integ.hold units [dict get $drawn integ.hold units]
    set switch {}
    foreach candidate $candidates {
        set trial [use_switch $plan $candidate]
        if {[dict get $trial steer.n w] == [dict get $drawn steer.n w] && [dict get $trial steer.n nf] == [dict get $drawn steer.n nf]
                && [dict get $trial steer.p w] == [dict get $drawn steer.p w] && [dict get $trial steer.p nf] == [dict get $drawn steer.p nf]} {
            set switch $candidate
        }
    }
    if {$switch eq ""} {
        return [rejected "the drawn steering switch is not a candidate of this sizing"]
    }
    set plan [use_switch $plan $switch]

    # the checks
    if {[short_gain $spec $plan $corners $windows $amplifier]} {
        return [rejected "the drawn sizing misses the integrator gain"]
    }
    dict for {corner fields} $corners {
        set hold [expr {[dict get $plan integ.hold units] * [capacitor_value $plan integ.hold [dict get $passives $corner]]}]
        set loops [corner_loops $spec $plan $corner [dict get $fields vdd] [dict get $windows $corner vri] \
            [dict get $windows $corner vrg] $hold [dict get $predicted $corner gmf] $passives $amplifier $wiring]
        foreach {loop limit} [list hold [dict get $spec hold_margin_deg] track [dict get $spec track_design_deg]] {
            if {[dict get $loops ${loop}_margin] < $limit} {
                return [rejected [format "the drawn sizing has %.1f deg of %s margin in the loop model at %s" \
                    [dict get $loops ${loop}_margin] $loop $corner]]
            }
        }
        if {[dict get $loops hold_gain_margin] < [dict get $spec hold_gain_margin_db]} {
            return [rejected [format "the drawn sizing has %.1f dB of hold gain margin in the loop model at %s" \
                [dict get $loops hold_gain_margin] $corner]]
        }
    }
    set simulated {}
    if {$kit ne ""} {
        set folder [file join $blest::table::build $kit size]
        set figures [simulated_hold $kit $spec $plan $corners $passives $wiring $folder]
        set target [dict get $spec hold_design_deg]
        set gain [dict get $spec hold_gain_margin_db]
        lassign [least_simulated $figures] least lowest
        if {$least < $target} {
            return [rejected [format "the drawn sizing has %.1f deg of simulated hold margin, under %g deg" $least $target]]
        }
        if {$lowest < $gain} {
            return [rejected [format "the drawn sizing has %.1f dB of simulated hold gain margin, under %g dB" \
                $lowest $gain]]
        }
        set simulated [dict create simulated $figures target $target gain $gain \
            history [list [format "drawn Cc %g um, %d units: %.1f deg, %.1f dB" [dict get $plan integ.comp w] \
                [dict get $plan integ.hold units] $least $lowest]]]
    }
    return [dict create plan $plan amplifier $amplifier simulated $simulated \
        tried [list "kept the drawn sizing: with the wiring of its own extraction it keeps the gain and both margins"]]
}

proc blest::size::rejected {reason} {
    return [dict create plan {} tried [list "drawn sizing searched again: $reason"]]
}
