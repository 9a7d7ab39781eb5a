namespace eval blest::size {
    variable pi 3.141592653589793
    variable tail_factor 3.0     ;# Gmf tail current over half of full scale
    variable clock_ma 0.05       ;# clock generator, from the supply budget
    variable node_cap_f 0.3e-12  ;# summing node: source capacitance and parasitic allowance
    variable finger_um 5.0       ;# widest finger of a steering switch half
    variable looked              ;# table values looked up in this sizing, see value
    array set looked {}
}

# CHECKS
# Each bound has its own procedure, so the tests can put a value just past
# it.  A miss stops the sizing with the bound and the corner in the message.

proc blest::size::check_overdrive {corner overdrive limit} {
    if {$overdrive < $limit} {
        blest::fail [format "switch overdrive %.3f V is under %.3f V at %s" $overdrive $limit $corner]
    }
}

proc blest::size::check_pole {corner pole bandwidth ratio} {
    if {$pole < $ratio * $bandwidth} {
        blest::fail [format "switch pole %.0f MHz is under %g x the %.0f MHz bandwidth at %s" \
            [expr {$pole / 1e6}] $ratio [expr {$bandwidth / 1e6}] $corner]
    }
}

proc blest::size::check_supply {corner current limit} {
    if {$current > $limit} {
        blest::fail [format "supply current %.3f mA is over %.3f mA at %s" \
            [expr {$current * 1e3}] [expr {$limit * 1e3}] $corner]
    }
}

# The follower sources its quiescent current plus the peak, which the window
# already allows for, and its constant sink takes the peak when the follower
# would otherwise cut off.
proc blest::size::check_follower {corner quiescent peak} {
    if {$quiescent < $peak} {
        blest::fail [format "follower quiescent current %.0f uA is under the %.0f uA peak at %s" \
            [expr {$quiescent * 1e6}] [expr {$peak * 1e6}] $corner]
    }
}

proc blest::size::check_window {corner window} {
    if {$window <= 0} {
        blest::fail [format "held-voltage window is %.3f V at %s" $window $corner]
    }
}

proc blest::size::check_degeneration {product} {
    if {$product < 1 || $product > 3} {
        blest::fail [format "gm x Rs/2 of the Gmf pair is %.2f, outside 1 to 3" $product]
    }
}

# EQUATIONS (2) AND (3)
# Vh = Iin / Gmf fills the window to the fill fraction, and the bandwidth
# Gmf / (2 pi C) sets C.

proc blest::size::transconductance {full_scale fill window} {
    return [expr {$full_scale / ($fill * $window)}]
}

proc blest::size::hold_capacitance {gmf bandwidth parasitic} {
    variable pi
    return [expr {$gmf / (2 * $pi * $bandwidth) - $parasitic}]
}

proc blest::size::bandwidth {gmf capacitance} {
    variable pi
    return [expr {$gmf / (2 * $pi * $capacitance)}]
}

# Split-tail degeneration: Gmf = 1 / ((1 + eta) Rs/2 + 1/gm), where eta is
# gmb/gm.  The pair's wells sit on vdd while its sources follow the input, so
# the body effect adds to the degeneration.
proc blest::size::degeneration {gmf gm {body 0.0}} {
    return [expr {2.0 * (1.0 / $gmf - 1.0 / $gm) / (1 + $body)}]
}

proc blest::size::degenerated {gm resistance {body 0.0}} {
    return [expr {1.0 / ((1 + $body) * $resistance / 2.0 + 1.0 / $gm)}]
}

# gm and gmb/gm of one Gmf pair device at mid scale, its source one Vsg over vrg.
proc blest::size::pair_values {plan corner vdd vrg current} {
    set vsg 0.6
    for {set round 0} {$round < 8} {incr round} {
        set vsb [expr {max(0.1, $vdd - $vrg - $vsg)}]
        set vsg [gate $plan gmf.pair $corner $current [width $plan gmf.pair] 0.45 $vsb]
    }
    set gm [expr {[value $plan gmf.pair $corner gm_id 0.45 $vsb $vsg] * $current}]
    set body [expr {([value $plan gmf.pair $corner vth 0.45 [expr {$vsb + 0.1}] $vsg]\
        - [value $plan gmf.pair $corner vth 0.45 [expr {$vsb - 0.1}] $vsg]) / 0.2}]
    return [list $gm [expr {abs($body)}]]
}

# Charge that one half of the steering switch leaves on the integrator input
# as its gate swings off.  While the gate still has overdrive the channel
# conducts, so the channel charge and the overlap charge of that part of the
# swing (on, the whole gate capacitance) split evenly between the two sides.
# The rest of the swing reaches the input through its own overlap alone.
proc blest::size::half_charge {width on overlap overdrive vdd} {
    set conducting [expr {max(0.0, min($overdrive, $vdd))}]
    return [dict create \
        channel [expr {$width * 0.5 * $on * $conducting}] \
        overlap [expr {$width * $overlap * ($vdd - $conducting)}]]
}

# Both halves at one corner: the parts and the net charge, electrons from the
# nfet against holes from the pfet, left on the integrator input.
proc blest::size::switch_charge {terms n_width p_width} {
    dict with terms {}
    set n [half_charge $n_width $n_on $n_overlap $n_overdrive $vdd]
    set p [half_charge $p_width $p_on $p_overlap $p_overdrive $vdd]
    return [dict create n_channel [dict get $n channel] n_overlap [dict get $n overlap] \
        p_channel [dict get $p channel] p_overlap [dict get $p overlap] \
        net [expr {[dict get $p channel] + [dict get $p overlap] - [dict get $n channel] - [dict get $n overlap]}]]
}

# The charge of the plan's own switch at one corner.
proc blest::size::plan_charge {plan corner vdd vri} {
    return [switch_charge [switch_terms $plan $corner $vdd $vri] [width $plan steer.n] [width $plan steer.p]]
}

# TABLE HELPERS

proc blest::size::table {plan role corner} {
    return [blest::table::load [blest::kit::get name] [dict get $plan $role device] $corner]
}

# Gate voltage of a device carrying a current, at its own bias, kept for the
# rest of the sizing as value keeps its look-ups.
proc blest::size::gate {plan role corner current width vds vsb} {
    variable looked
    set density [expr {$current / $width}]
    set key "gate [dict get $plan $role device] $corner [dict get $plan $role l] $vds $vsb $density"
    if {![info exists looked($key)]} {
        set looked($key) [blest::table::vgs_for [table $plan $role $corner] [dict get $plan $role l] $vds $vsb \
            id_w $density]
    }
    return $looked($key)
}

# A diode-connected device: Vgs found with Vds = Vgs, by a few substitutions.
proc blest::size::diode {plan role corner current width} {
    set vgs 0.6
    for {set round 0} {$round < 8} {incr round} {
        set vgs [gate $plan $role $corner $current $width $vgs 0]
    }
    return $vgs
}

# A sizing looks up the same points many times as its loop search repeats,
# so each value is kept for the rest of that sizing; design empties the
# store when it starts, so a new sweep is always read.
proc blest::size::value {plan role corner quantity vds vsb vgs} {
    variable looked
    set device [dict get $plan $role device]
    set l [dict get $plan $role l]
    set key "$device $corner $quantity $l $vds $vsb $vgs"
    if {![info exists looked($key)]} {
        set looked($key) [blest::table::at [table $plan $role $corner] $quantity $l $vds $vsb $vgs]
    }
    return $looked($key)
}

# One MIM unit of a capacitor role at a corner's density and edge growth.
proc blest::size::capacitor_value {plan role passives} {
    set dw [dict get $passives mim_dw]
    return [expr {[dict get $passives mim_density] * 1e-15 * ([dict get $plan $role w] + $dw) * ([dict get $plan $role l] + $dw)}]
}

proc blest::size::width {plan role} {
    return [expr {[dict get $plan $role w] * [dict get $plan $role nf]}]
}

# Edges of the held-voltage window at one corner: the Gmf pair and the
# follower each keep the saturation margin under vdd.  At the bottom the sink
# keeps the margin over ground, and the Gmf pair device that carries the
# most current keeps its source 0.1 V over its drain, which sits on the
# mirror diode.  The second bound is the binding one at fast_hot, where the
# pair's threshold is near zero and the loop rails below it.
proc blest::size::window_edges {plan corner vdd tail full quiescent peak margin} {
    set most [expr {$tail + $full / 2}]
    set vpair [gate $plan gmf.pair $corner $most [width $plan gmf.pair] 0.45 0.3]
    set gmf_top [expr {$vdd - $margin - $vpair}]
    set vfollow [gate $plan integ.follower $corner [expr {$quiescent + $peak}] [width $plan integ.follower] 0.45 0.3]
    set follower_top [expr {$vdd - $margin - $vfollow}]
    set vmirror [diode $plan gmf.mirror $corner $most [width $plan gmf.mirror]]
    set gmf_bottom [expr {$vmirror - $vpair + 0.1}]
    return [list [expr {min($gmf_top, $follower_top)}] [expr {max($margin, $gmf_bottom)}] $gmf_top $follower_top]
}

# SIZING

proc blest::size::design {spec plan corners passives wiring {kit {}} {layout {}}} {
    variable pi
    variable tail_factor
    variable clock_ma
    variable node_cap_f
    variable looked
    array unset looked

    set iref [expr {[dict get $spec iref_ua] * 1e-6}]
    set full [expr {[dict get $spec full_scale_ua] * 1e-6}]
    set peak [expr {[dict get $spec follower_peak_ua] * 1e-6}]
    set margin [dict get $spec saturation_margin_v]
    set fill [dict get $spec window_fill]
    set target [expr {[dict get $spec design_bandwidth_mhz] * 1e6}]
    set parasitic [expr {[dict get $spec parasitic_cap_pf] * 1e-12}]
    set ratio [dict get $spec switch_pole_ratio]
    set supply_limit [expr {[dict get $spec supply_ma] * 1e-3}]
    set report [dict create]

    # mirror currents
    set unit [expr {$iref / [width $plan bias.pdiode]}]
    set tail_width [dict get $plan gmf.tail w]
    dict set plan gmf.tail nf [expr {int(ceil($tail_factor * $full / 2 / $unit / $tail_width))}]
    set tail [expr {$unit * [width $plan gmf.tail]}]
    dict set plan pedestal.sink nf [expr {int(round([dict get $spec pedestal_ua] / [dict get $spec iref_ua]\
        * [width $plan bias.ref] / [dict get $plan pedestal.sink w]))}]
    set amplifier [integrator $spec $plan $unit [expr {[dict get $spec stage2_ua] * 1e-6}]]
    set plan [dict get $amplifier plan]
    dict unset amplifier plan
    dict set amplifier unit $unit
    set gain_tail [dict get $amplifier tail]
    set quiescent [dict get $amplifier quiescent]
    set leg [expr {$unit * [width $plan bias.rileg]}]
    set rg_leg [expr {$unit * [width $plan bias.rgleg]}]

    # virtual ground: widen the reference diode until the switch has its overdrive everywhere
    set switch_limit [dict get $spec switch_overdrive_v]
    for {set fingers 1} {$fingers <= 64} {incr fingers} {
        dict set plan bias.ridiode nf $fingers
        set short {}
        dict for {corner fields} $corners {
            set vdd [dict get $fields vdd]
            set vri [diode $plan bias.ridiode $corner $leg [width $plan bias.ridiode]]
            set vth [value $plan steer.n $corner vth 0.05 $vri [expr {$vdd - $vri}]]
            set overdrive [expr {$vdd - $vri - $vth}]
            if {$overdrive < $switch_limit && ($short eq "" || $overdrive < [lindex $short 1])} {
                set short [list $corner $overdrive]
            }
        }
        if {$short eq ""} {
            break
        }
    }
    if {$short ne ""} {
        check_overdrive {*}$short $switch_limit
    }

    # Gmf reference: the diode width that gives the widest narrowest window
    set best {}
    for {set fingers 8} {$fingers <= 64} {incr fingers 4} {
        dict set plan bias.rgdiode nf $fingers
        set narrowest Inf
        dict for {corner fields} $corners {
            set vrg [diode $plan bias.rgdiode $corner $rg_leg [width $plan bias.rgdiode]]
            lassign [window_edges $plan $corner [dict get $fields vdd] $tail $full $quiescent $peak $margin] \
                top bottom
            set narrowest [expr {min($narrowest, 2 * min($top - $vrg, $vrg - $bottom))}]
        }
        if {$best eq "" || $narrowest > [lindex $best 1]} {
            set best [list $fingers $narrowest]
        }
    }
    dict set plan bias.rgdiode nf [lindex $best 0]

    # window per corner; Gmf from the narrowest
    set windows [dict create]
    set gmf_target 0.0
    set hard_corner {}
    dict for {corner fields} $corners {
        set vdd [dict get $fields vdd]
        set vri [diode $plan bias.ridiode $corner $leg [width $plan bias.ridiode]]
        set vrg [diode $plan bias.rgdiode $corner $rg_leg [width $plan bias.rgdiode]]
        lassign [window_edges $plan $corner $vdd $tail $full $quiescent $peak $margin] top bottom gmf_top follower_top

        # the loop centres mid scale on vrg, so the window is twice the nearer edge
        set window [expr {2 * min($top - $vrg, $vrg - $bottom)}]
        check_window $corner $window
        dict set windows $corner [dict create vri $vri vrg $vrg bottom $bottom gmf_top $gmf_top \
            follower_top $follower_top window $window]
        set gmf [transconductance $full $fill $window]
        if {$gmf > $gmf_target} {
            set gmf_target $gmf
            set hard_corner $corner
        }
    }

    # degeneration, drawn for the target at tt
    lassign [pair_values $plan tt [dict get $corners tt vdd] [dict get $windows tt vrg] $tail] gm body
    set resistance [degeneration $gmf_target $gm $body]
    check_degeneration [expr {$gm * $resistance / 2}]
    set sheet [dict get $passives tt sheet_resistance]
    set ends [dict get $passives tt end_resistance]
    set resistor_width [blest::kit::get resistor width]
    set wired [expr {[wire_resistance $wiring xgmf_s1 rdeg pair] + [wire_resistance $wiring xgmf_s2 rdeg pair]}]
    set resistor_length [expr {round(($resistance - $ends - $wired) / $sheet * $resistor_width * 100) / 100.0}]
    dict set plan gmf.rdeg l $resistor_length

    # predicted Gmf per corner; C for the design bandwidth at the lowest Gmf
    set predicted [dict create]
    set gmf_low Inf
    dict for {corner fields} $corners {
        lassign [pair_values $plan $corner [dict get $fields vdd] [dict get $windows $corner vrg] $tail] gm body
        set drawn [expr {[dict get $passives $corner sheet_resistance] * $resistor_length / $resistor_width\
            + [dict get $passives $corner end_resistance] + $wired}]
        set gmf [degenerated $gm $drawn $body]
        dict set predicted $corner [dict create gm $gm body $body rdeg $drawn gmf $gmf]
        set gmf_low [expr {min($gmf_low, $gmf)}]
    }
    set units Inf
    dict for {corner fields} $passives {
        set unit_cap [capacitor_value $plan integ.hold $fields]
        set needed [hold_capacitance [dict get $predicted $corner gmf] $target $parasitic]
        set count [expr {int(floor($needed / $unit_cap + 1e-9))}]
        if {$count < $units} {
            set units $count
            set capacitance $needed
        }
    }
    dict set plan integ.hold units $units

    # split, nulling resistor and Cc for the hold margin and hold units for the
    # track margin with the kit's nfet; then the switch narrowed as far as
    # those units keep the track margin, and the units again
    set candidates [switch_candidates $spec $plan $corners $windows]
    set plan [use_switch $plan [lindex $candidates end]]
    set fewest $units
    set limit [dict get $spec hold_margin_deg]
    set start $plan
    set simulated {}
    set kept {}
    if {$layout ne ""} {
        set kept [keep_drawn $spec $start $layout $corners $windows $predicted $passives $unit $candidates \
            $wiring $kit]
    }
    if {$kept ne "" && [dict get $kept plan] ne ""} {
        set plan [dict get $kept plan]
        set amplifier [dict get $kept amplifier]
        set chosen [dict create tried [dict get $kept tried]]
        set simulated [dict get $kept simulated]
    } else {
        if {$kept ne ""} {
            set tried [dict get $kept tried]
        }
        # The first pass sizes the loop model for the spec's hold margin and
        # gain margin.  Each later pass learns by how much the model read high
        # against the simulated hold loop of the plan before, in degrees and
        # in dB, sizes the model for the design margin and the gain-margin
        # bound plus those amounts (the working copy model holds the bounds
        # per corner), and grows Cc until the simulation keeps both.  Of the
        # plans so confirmed, the one with the widest worst-corner track
        # bandwidth is kept.
        set best {}
        set model $spec
        for {set pass 0} {$pass < 4} {incr pass} {
            set chosen [compensate $model $start $corners $windows $predicted $passives $unit $fewest $wiring $limit]
            set plan [dict get $chosen plan]
            set amplifier [dict get $chosen amplifier]
            # switch, units and the check of both channels again until none
            # moves: a switch narrowed for the units may ask for more, and more
            # units or a larger Cc allow a narrower one
            dict set plan integ.hold units [dict get $chosen units]
            for {set round 0} {$round < 4} {incr round} {
                set before $plan
                set switch [narrowest_switch $spec $plan $corners $windows $predicted $passives $amplifier \
                    [dict get $plan integ.hold units] $candidates $wiring]
                set plan [use_switch $plan $switch]
                dict set plan integ.hold units [margin_units $spec $plan $corners $windows $predicted $passives \
                    $amplifier $fewest $wiring]
                set plan [settle $model $plan $corners $windows $predicted $passives $amplifier $wiring]
                if {$plan eq $before} {
                    break
                }
            }
            if {$kit eq ""} {
                break
            }
            if {$pass == 0} {
                set figures [simulated_hold $kit $spec $plan $corners $passives $wiring \
                    [file join $blest::table::build $kit size]]
            } else {
                set confirmed [confirm $kit $spec $plan $corners $windows $predicted $passives $amplifier $wiring]
                set plan [dict get $confirmed plan]
                set figures [dict get $confirmed simulated]
                dict set confirmed limits $limit
                set width [worst_bandwidth $spec $plan $corners $windows $predicted $passives $amplifier $wiring]
                if {$best eq "" || $width > [dict get $best width]} {
                    set best [dict create plan $plan amplifier $amplifier chosen $chosen simulated $confirmed width $width]
                }
            }
            set next [calibrated_limits $spec $plan $corners $windows $predicted $passives $amplifier $wiring $figures]
            set gains [calibrated_gains $spec $plan $corners $windows $predicted $passives $amplifier $wiring $figures]
            if {$pass > 0 && [same_limits $limit $next] && [same_limits [dict get $model hold_gain_margin_db] $gains]} {
                break
            }
            set limit $next
            dict set model hold_gain_margin_db $gains
        }
        if {$best ne ""} {
            dict with best {}
        }
        if {$kept ne ""} {
            dict set chosen tried [concat $tried [dict get $chosen tried]]
        }
    }
    set units [dict get $plan integ.hold units]
    set gain_tail [dict get $amplifier tail]

    # per-corner predictions and checks
    dict for {corner fields} $corners {
        set vdd [dict get $fields vdd]
        set vri [dict get $windows $corner vri]
        set hold [expr {$units * [capacitor_value $plan integ.hold [dict get $passives $corner]]}]
        set gmf [dict get $predicted $corner gmf]
        set bandwidth [bandwidth $gmf [expr {$hold + $parasitic}]]

        set vth [value $plan steer.n $corner vth 0.05 $vri [expr {$vdd - $vri}]]
        set overdrive [expr {$vdd - $vri - $vth}]
        check_overdrive $corner $overdrive $switch_limit
        set conductance [switch_conductance $plan $corner $vdd $vri]
        set p_overdrive [expr {$vri - [value $plan steer.p $corner vth 0.05 [expr {$vdd - $vri}] $vri]}]
        set pole [expr {$conductance / (2 * $blest::size::pi * $node_cap_f)}]
        check_pole $corner $pole $bandwidth $ratio

        set charge [plan_charge $plan $corner $vdd $vri]
        set lsb [expr {1e-6 / $gmf}]
        set step_lsb [expr {-[dict get $charge net] / $hold / $lsb}]

        check_follower $corner $quiescent $peak

        # integrator gain over the swing, loops at mid scale
        set vrg [dict get $windows $corner vrg]
        set swing [expr {$fill * [dict get $windows $corner window] / 2}]
        set gains {}
        foreach vh [list [expr {$vrg - $swing}] $vrg [expr {$vrg + $swing}]] {
            lappend gains [dict get [amplifier $plan $corner $vdd $vri $vh $amplifier] gain_db]
        }
        set gain_db [tcl::mathfunc::min {*}$gains]
        check_gain $corner $gain_db [dict get $spec integrator_gain_db]
        set middle [amplifier $plan $corner $vdd $vri $vrg $amplifier]
        set comp [capacitor_value $plan integ.comp [dict get $passives $corner]]
        set loops [corner_loops $spec $plan $corner $vdd $vri $vrg $hold $gmf $passives $amplifier $wiring]
        set bare [corner_loops $spec $plan $corner $vdd $vri $vrg $hold $gmf $passives $amplifier [bare_wiring] \
            [list $vrg]]
        set poles [amplifier_poles $middle [lumped_caps $spec $plan $corner $vdd $vri $vrg $amplifier $passives \
            $hold $wiring]]
        set current [expr {$iref + $unit * ([width $plan bias.pdiode] + [width $plan bias.rileg] + [width $plan bias.rgleg])\
            + 2 * $tail + 2 * ($gain_tail + [dict get $amplifier stage2] + [dict get $amplifier sinkleg] + $quiescent\
            + [dict get $middle boost]) + $clock_ma * 1e-3}]
        check_supply $corner $current $supply_limit
        set summing [summing_node $spec $plan $corner $vdd $vri $vrg $tail [dict get $predicted $corner rdeg]]
        check_margin track $corner [dict get $loops track_margin] [dict get $spec phase_margin_deg]
        check_margin hold $corner [dict get $loops hold_margin] [dict get $spec hold_margin_deg]
        check_gain_margin $corner [dict get $loops hold_gain_margin] [dict get $spec hold_gain_margin_db]

        dict set report $corner [dict merge [dict get $windows $corner] [dict get $predicted $corner] \
            [dict create hold $hold bandwidth [dict get $loops bandwidth] equation $bandwidth \
                 schematic [dict get $bare bandwidth] \
                 overdrive $overdrive p_overdrive $p_overdrive summing $summing \
                 pole $pole charge $charge step_lsb $step_lsb lsb $lsb supply $current gains $gains \
                 gain_db $gain_db comp $comp poles $poles \
                 gbw [expr {[dict get $middle gm1] / (2 * $pi * $comp)}] \
                 null [expr {[dict exists $plan integ.null] ? [null_resistance $plan [dict get $passives $corner]] : 0}]] \
                 $loops [dict filter $middle key o1 o2 tail_vsd load_vsd boost boost_peak]]
    }

    set budget {}
    if {$kit ne ""} {
        set budget [matching_budget $kit $spec $plan $corners $windows $predicted $passives]
    }

    return [dict create plan $plan report $report budget $budget \
        summary [dict create gmf_target $gmf_target hard_corner $hard_corner gmf_low $gmf_low \
            capacitance $capacitance resistance $resistance resistor_length $resistor_length wired $wired \
            tried [dict get $chosen tried] simulated $simulated \
            tail $tail gain_tail $gain_tail stage2 [dict get $amplifier stage2] quiescent $quiescent unit $unit]]
}

# Gate capacitance in conduction, drain overlap capacitance (both per um) and
# overdrive of both halves at one corner, the integrator input at the virtual
# ground.
proc blest::size::switch_terms {plan corner vdd vri} {
    set p_vsb [expr {$vdd - $vri}]
    return [dict create vdd $vdd \
        n_on [value $plan steer.n $corner cgg_w 0.05 $vri [expr {$vdd - $vri}]] \
        n_overlap [value $plan steer.n $corner cov_w 0.05 $vri 0] \
        n_overdrive [expr {$vdd - $vri - [value $plan steer.n $corner vth 0.05 $vri [expr {$vdd - $vri}]]}] \
        p_on [value $plan steer.p $corner cgg_w 0.05 $p_vsb $vri] \
        p_overlap [value $plan steer.p $corner cov_w 0.05 $p_vsb 0] \
        p_overdrive [expr {$vri - [value $plan steer.p $corner vth 0.05 $p_vsb $vri]}]]
}

# Drawable widths up to the widest: fingers of 1 to 5 um on a 0.25 um step,
# each width with its fewest fingers.
proc blest::size::switch_widths {widest} {
    variable finger_um
    set widths [dict create]
    for {set fingers 1} {$fingers * 1.0 <= $widest} {incr fingers} {
        for {set quarter 4} {$quarter <= 4 * $finger_um} {incr quarter} {
            set width [expr {$fingers * $quarter / 4.0}]
            if {$width <= $widest && ![dict exists $widths $width]} {
                dict set widths $width [list [expr {$quarter / 4.0}] $fingers]
            }
        }
    }
    return [lsort -real -stride 2 -index 0 $widths]
}

# Steering switch: for every nfet up to the kit's width, the pfet with the
# smallest worst-corner charge whose conductance keeps the switch pole above
# the bound at every corner.  Returns {nfet pfet worst} per nfet, narrowest
# first; equal charge keeps the narrower pfet.
proc blest::size::switch_candidates {spec plan corners windows} {
    variable pi
    variable node_cap_f
    set needed [expr {2 * $pi * $node_cap_f * [dict get $spec switch_pole_ratio] \
        * [dict get $spec design_bandwidth_mhz] * 1e6}]
    set widths [switch_widths [dict get $spec switch_width_um]]

    # per-um terms; conductance per um of each half from a 1 um device
    set terms [dict create]
    dict for {corner fields} $corners {
        set vdd [dict get $fields vdd]
        set vri [dict get $windows $corner vri]
        dict set terms $corner [switch_terms $plan $corner $vdd $vri]
        set unit [dict replace $plan steer.n [dict replace [dict get $plan steer.n] w 1.0 nf 1] \
            steer.p [dict replace [dict get $plan steer.p] w 0.0 nf 1]]
        set n_siemens [switch_conductance $unit $corner $vdd $vri]
        set unit [dict replace $plan steer.n [dict replace [dict get $plan steer.n] w 0.0 nf 1] \
            steer.p [dict replace [dict get $plan steer.p] w 1.0 nf 1]]
        dict set terms $corner siemens [list $n_siemens [switch_conductance $unit $corner $vdd $vri]]
    }

    set candidates {}
    dict for {n_width n_fingers} $widths {
        if {$n_width > [width $plan steer.n] + 1e-9} {
            break
        }
        set best {}
        dict for {p_width p_fingers} $widths {
            set worst 0.0
            set short 0
            dict for {corner corner_terms} $terms {
                lassign [dict get $corner_terms siemens] n_siemens p_siemens
                if {$n_siemens * $n_width + $p_siemens * $p_width < $needed} {
                    set short 1
                    break
                }
                set charge [dict get [switch_charge $corner_terms $n_width $p_width] net]
                set worst [expr {max($worst, abs($charge))}]
            }
            if {!$short && ($best eq "" || $worst < [lindex $best 2] - 1e-21)} {
                set best [list [list $n_width {*}$n_fingers] [list $p_width {*}$p_fingers] $worst]
            }
        }
        if {$best ne ""} {
            lappend candidates $best
        }
    }
    if {$candidates eq ""} {
        blest::fail [format "no steering switch up to %g um a half keeps its pole over %g x %g MHz" \
            [dict get $spec switch_width_um] [dict get $spec switch_pole_ratio] [dict get $spec design_bandwidth_mhz]]
    }
    return $candidates
}

# A candidate's widths in the plan, each as finger width and count.
proc blest::size::use_switch {plan candidate} {
    lassign $candidate n p
    foreach role {steer.n steer.p} entry [list $n $p] {
        lassign $entry total finger fingers
        dict set plan $role w $finger
        dict set plan $role nf $fingers
    }
    return $plan
}

# The narrower the switch, the less charge, but its resistance ahead of the
# integrator input costs track-loop phase.  Of the nfets at least as wide as
# the narrowest that keeps the track design margin with units hold units, the one
# with the least charge wins.  The margin falls as the nfet narrows, so a
# bisection finds that narrowest nfet.
proc blest::size::narrowest_switch {spec plan corners windows predicted passives amplifier units candidates wiring} {
    set limit [dict get $spec track_design_deg]
    set low 0
    set high [expr {[llength $candidates] - 1}]
    if {[misses_margin $spec [use_switch $plan [lindex $candidates $high]] $corners $windows $predicted \
            $passives $amplifier $units track $limit $wiring]} {
        return [lindex $candidates $high]
    }
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        if {[misses_margin $spec [use_switch $plan [lindex $candidates $middle]] $corners $windows $predicted \
                $passives $amplifier $units track $limit $wiring]} {
            set low [expr {$middle + 1}]
        } else {
            set high $middle
        }
    }
    set best [lindex $candidates $low]
    foreach candidate [lrange $candidates $low end] {
        if {[lindex $candidate 2] < [lindex $best 2] - 1e-21} {
            set best $candidate
        }
    }
    return $best
}

# RECORD AND REPORT

proc blest::size::record {kit spec plan} {
    set devices [dict create]
    dict for {role fields} $plan {
        if {[dict exists $fields device]} {
            set model [dict get [blest::kit::get devices [dict get $fields device]] model]
            set entry [dict create model $model w [dict get $fields w] l [dict get $fields l] nf [dict get $fields nf]]
        } elseif {[dict exists $fields resistor]} {
            set entry [dict create model [blest::kit::get resistor model] w [blest::kit::get resistor width] \
                l [dict get $fields l]]
        } else {
            set entry [dict create model [blest::kit::get capacitor model] w [dict get $fields w] \
                l [dict get $fields l] units [dict get $fields units]]
        }
        dict set devices $role $entry
    }
    return [dict create kit $kit design [dict get $spec design] cell [dict get $spec cell] devices $devices]
}

proc blest::size::report {kit sizing} {
    set summary [dict get $sizing summary]
    set report [dict get $sizing report]
    set lines [list "Blest sizing of th_pingpong on $kit" ""]
    lappend lines [format "Gmf target %.3f mS from the window at %s; lowest predicted Gmf %.3f mS" \
        [expr {[dict get $summary gmf_target] * 1e3}] [dict get $summary hard_corner] \
        [expr {[dict get $summary gmf_low] * 1e3}]]
    lappend lines [format "Rs %.0f ohm with %.0f ohm of recorded wiring to the pair sources (l = %.2f um); C %.3f pF needed, %d units drawn" \
        [dict get $summary resistance] [dict get $summary wired] [dict get $summary resistor_length] \
        [expr {[dict get $summary capacitance] * 1e12}] [dict get $sizing plan integ.hold units]]
    lappend lines [format "Gmf tails %.0f uA each; integrator tails %.0f uA, second stages %.0f uA, follower sinks %.0f uA" \
        [expr {[dict get $summary tail] * 1e6}] [expr {[dict get $summary gain_tail] * 1e6}] \
        [expr {[dict get $summary stage2] * 1e6}] [expr {[dict get $summary quiescent] * 1e6}]] ""

    lappend lines "Compensation candidates (tail fingers, nulling resistor body, least Cc side for the hold phase and gain margins on"
    lappend lines "channel A at mid scale, hold units for the track margin, worst-corner track bandwidth)"
    foreach line [dict get $summary tried] {
        lappend lines "  $line"
    }
    lappend lines "" "Headroom stack (V)"
    lappend lines [format "%-10s %6s %6s %8s %8s %8s %8s" corner vri vrg bottom gmf_top fol_top window]
    dict for {corner fields} $report {
        dict with fields {}
        lappend lines [format "%-10s %6.3f %6.3f %8.3f %8.3f %8.3f %8.3f" $corner $vri $vrg $bottom $gmf_top $follower_top $window]
    }
    lappend lines "" "Integrator amplifier (gain from g to vh at the bottom, middle and top of the swing; at mid scale o1, o2,"
    lappend lines "the headroom of tail and load, and the boost current at rest and with o1 raised by 0.3 V)"
    lappend lines [format "%-10s %7s %7s %7s %6s %6s %7s %7s %9s %9s" corner low_dB mid_dB top_dB o1_V o2_V tail_V load_V \
        boost_uA peak_uA]
    dict for {corner fields} $report {
        dict with fields {}
        lappend lines [format "%-10s %7.1f %7.1f %7.1f %6.3f %6.3f %7.3f %7.3f %9.2f %9.0f" $corner {*}$gains $o1 $o2 \
            $tail_vsd $load_vsd [expr {$boost * 1e6}] [expr {$boost_peak * 1e6}]]
    }
    lappend lines "" "Loops with the recorded wiring (Cc, nulling resistor, gm1/Cc; crossover and phase margin of the"
    lappend lines "hold loop, worst of both channels at the bottom, middle and top of the held range, with the channel"
    lappend lines "and the held vh where it is least, and the least gain margin; the track loop at mid scale, worse channel)"
    lappend lines [format "%-10s %6s %6s %8s %9s %8s %7s %4s %7s %9s %8s" corner Cc_pF Rz_ohm gbw_MHz hold_MHz hold_PM \
        GM_dB ch held_V track_MHz track_PM]
    dict for {corner fields} $report {
        dict with fields {}
        lappend lines [format "%-10s %6.3f %6.0f %8.0f %9.0f %8.1f %7.1f %4s %7.3f %9.1f %8.1f" $corner [expr {$comp * 1e12}] \
            $null [expr {$gbw / 1e6}] [expr {$hold_crossover / 1e6}] $hold_margin $hold_gain_margin $channel $hold_level \
            [expr {$track_crossover / 1e6}] $track_margin]
    }
    set simulated [dict get $summary simulated]
    if {$simulated ne ""} {
        lappend lines "" "Hold loop simulated on the schematic with the recorded wiring as lumped elements (bin/blest hold"
        lappend lines "on that netlist, worst of both channels at 0, 128 and 256 uA; Cc grows until every corner keeps"
        lappend lines [format "%g deg and %g dB)" [dict get $simulated target] [dict get $simulated gain]]
        lappend lines [format "%-10s %8s %9s %4s %7s %7s %9s %8s" corner hold_PM hold_MHz ch uA GM_dB model_PM model_GM]
        dict for {corner figures} [dict get $simulated simulated] {
            dict with figures {}
            lappend lines [format "%-10s %8.1f %9.0f %4s %7s %7.1f %9.1f %8.1f" $corner $margin [expr {$crossover / 1e6}] \
                $channel $level $gain_margin [dict get $report $corner hold_margin] \
                [dict get $report $corner hold_gain_margin]]
        }
        lappend lines "Rounds: [join [dict get $simulated history] {; }]"
    }
    lappend lines "" "Amplifier poles (g to vh with C to ground and Cc in place, at mid scale; a complex pair shows once,"
    lappend lines "with its natural frequency and Q)"
    lappend lines [format "%-10s %9s %6s %9s %6s %9s %6s" corner p1_MHz q1 p2_MHz q2 p3_MHz q3]
    dict for {corner fields} $report {
        set cells {}
        foreach pole [dict get $fields poles] {
            lassign $pole frequency q
            lappend cells [format "%9.3g %6.2f" [expr {$frequency / 1e6}] $q]
        }
        while {[llength $cells] < 3} {
            lappend cells [format "%9s %6s" - -]
        }
        lappend lines [format "%-10s %s" $corner [join $cells " "]]
    }
    lappend lines "" "Predicted figures (eq3_MHz is Gmf / 2 pi C; sch_MHz and rc_MHz the -3 dB point of the loop model"
    lappend lines "without wiring, against the schematic, and with the wiring of the last extraction; margin from rc_MHz)"
    lappend lines [format "%-10s %7s %7s %8s %8s %8s %8s %8s %9s %8s" corner gm_mS Rs_ohm Gmf_mS C_pF eq3_MHz sch_MHz rc_MHz \
        margin idd_mA]
    dict for {corner fields} $report {
        dict with fields {}
        lappend lines [format "%-10s %7.3f %7.0f %8.3f %8.3f %8.1f %8.1f %8.1f %8.0f%% %8.3f" $corner [expr {$gm * 1e3}] $rdeg \
            [expr {$gmf * 1e3}] [expr {$hold * 1e12}] [expr {$equation / 1e6}] [expr {$schematic / 1e6}] [expr {$bandwidth / 1e6}] \
            [expr {($bandwidth / 110e6 - 1) * 100}] [expr {$supply * 1e3}]]
    }
    lappend lines "" "Summing node (resistance at iin with fb held, at 0, 128 and 256 uA, and the conductance of each side"
    lappend lines "where it is least: pair2 through the degeneration and the mirror, mirror2, pedestal sink)"
    lappend lines [format "%-10s %8s %8s %8s %9s %9s %9s" corner R0_kohm R128_kohm R256_kohm pair_uS mirror_uS sink_uS]
    dict for {corner fields} $report {
        set levels [dict get $fields summing levels]
        set least [dict get $fields summing least]
        lappend lines [format "%-10s %8.2f %9.2f %9.2f %9.1f %9.1f %9.1f" $corner \
            {*}[lmap entry $levels {expr {[dict get $entry resistance] / 1e3}}] \
            [expr {[dict get $least pair_side] * 1e6}] [expr {[dict get $least mirror_side] * 1e6}] \
            [expr {[dict get $least sink_side] * 1e6}]]
    }
    lappend lines "" [format "Steering switch (nfet %g um, pfet %g um; overdrive of each half and pole)" \
        [width [dict get $sizing plan] steer.n] [width [dict get $sizing plan] steer.p]]
    lappend lines [format "%-10s %8s %8s %9s" corner n_ov_V p_ov_V pole_MHz]
    dict for {corner fields} $report {
        dict with fields {}
        lappend lines [format "%-10s %8.3f %8.3f %9.0f" $corner $overdrive $p_overdrive [expr {$pole / 1e6}]]
    }
    lappend lines "" "Switch charge on the integrator input as the channel goes to hold (fC; channel and overlap part"
    lappend lines "of each half, net charge, and the predicted pedestal -Q/C, held minus tracked value)"
    lappend lines [format "%-10s %8s %8s %8s %8s %8s %8s %8s" corner n_chan n_over p_chan p_over net_fC ped_mV ped_LSB]
    dict for {corner fields} $report {
        dict with fields {}
        lappend lines [format "%-10s %8.2f %8.2f %8.2f %8.2f %8.2f %8.3f %8.2f" $corner \
            [expr {-[dict get $charge n_channel] * 1e15}] [expr {-[dict get $charge n_overlap] * 1e15}] \
            [expr {[dict get $charge p_channel] * 1e15}] [expr {[dict get $charge p_overlap] * 1e15}] \
            [expr {[dict get $charge net] * 1e15}] [expr {-[dict get $charge net] / $hold * 1e3}] $step_lsb]
    }
    if {[dict exists $sizing budget] && [dict get $sizing budget] ne ""} {
        lappend lines "" {*}[blest::budget::report [dict get $sizing budget]]
    }
    return [join $lines \n]
}

# MATCHING BUDGET
# The schematic of the plan, with channel A's devices moved one at a time,
# gives each device's offset sensitivity at mid scale; the steering switch
# adds its channel charge over C.
proc blest::size::matching_budget {kit spec plan corners windows predicted passives} {
    set corner $blest::budget::corner
    set fields [dict get $corners $corner]
    set vdd [dict get $fields vdd]
    set folder [file join $blest::table::build $kit size budget]
    file delete -force $folder
    set record [record $kit $spec $plan]
    set header [file join $folder header.spice]
    blest::write_file $header "* $corner, written by bin/blest size $kit\n[blest::kit::model_lines $corner]\n.temp [dict get $fields temp]\n.param vdd=$vdd\n"
    set text "* Schematic of the sizing, written by bin/blest size $kit\n[join [blest::netlist::body $record] \n]\n"
    set measured [blest::budget::sensitivities $text $header $folder [dict get $spec pedestal_ua]]

    # channel charge per volt of threshold: half of the conducting gate's charge reaches g
    set hold [expr {[dict get $plan integ.hold units] * [capacitor_value $plan integ.hold [dict get $passives $corner]]}]
    set terms [switch_terms $plan $corner $vdd [dict get $windows $corner vri]]
    set lsb [dict get $measured lsb]
    set switch [dict create]
    foreach half {n p} {
        set on [expr {[dict get $terms ${half}_overdrive] > 0}]
        dict set switch steer.$half [expr {$on * 0.5 * [dict get $terms ${half}_on] * [width $plan steer.$half] / $hold / $lsb}]
    }

    set entries [blest::budget::entries $kit $record $measured $switch]
    return [dict create corner $corner entries $entries totals [blest::budget::totals $entries] \
        offset [dict get $measured offset] lsb $lsb]
}

# The sizing of one design from the tables, written nowhere.
proc blest::size::sizing {kit design} {
    if {$design ne "th"} {
        blest::fail "unknown design $design (only th)"
    }
    blest::kit::load $kit
    set spec [blest::load_data [file join $blest::root spec th.tcl] spec]
    set corners [blest::kit::get corners]
    set passives [dict create]
    foreach corner [dict keys $corners] {
        dict set passives $corner [blest::table::passives $kit $corner]
    }
    set wiring [wiring $kit]
    return [design $spec [blest::kit::get th] $corners $passives $wiring $kit [drawn $kit $spec $wiring]]
}

# The devices of the committed sizing record when the wiring was extracted
# from its layout (the digests agree), else nothing.
proc blest::size::drawn {kit spec wiring {path {}}} {
    if {$path eq ""} {
        set path [blest::record::path $kit [dict get $spec cell]]
    }
    if {[dict get $wiring source] ne "extraction" || ![file exists $path]
            || [dict get $wiring digest] ne [blest::wiring::digest $path]} {
        return {}
    }
    set record [blest::load_data $path record]
    if {![dict exists $record devices]} {
        blest::fail "$path: record has no key devices"
    }
    return [dict get $record devices]
}

# Wiring of the last extraction, or for a kit that has none yet the
# committed allowances.
proc blest::size::wiring {kit} {
    set path [blest::wiring::path $kit]
    if {![file exists $path] && [blest::kit::get wiring] eq "allowance"} {
        set path [blest::wiring::path $kit allowance]
    }
    return [blest::wiring::load $path $kit]
}

proc blest::size::run {kit design} {
    set sizing [sizing $kit $design]
    set spec [blest::load_data [file join $blest::root spec th.tcl] spec]
    set record [record $kit $spec [dict get $sizing plan]]
    set text [report $kit $sizing]
    set command "bin/blest size $kit $design"
    blest::write_file [blest::record::path $kit [dict get $spec cell]] [blest::record::format $record $command]
    blest::write_file [file join $blest::root design $kit th_pingpong.report] \
        "# Generated by $command; regenerate it rather than edit it.\n$text\n"
    return $text
}
