namespace eval blest::size {}

# INTEGRATOR AMPLIFIER
# Two stages in a Miller loop: a pfet_01v8_lvt pair against vri with an nfet
# mirror load (o1), an nfet common-source stage with a pfet current source
# from vbp (o2), and an nfet source follower with a constant sink biased by
# its own low-density diode.
# The compensation capacitor Cc runs from vh back to o1 and the hold
# capacitor C from vh back to g.

proc blest::size::check_gain {corner gain limit} {
    if {$gain < $limit} {
        blest::fail [format "integrator gain %.1f dB is under %.1f dB at %s" $gain $limit $corner]
    }
}

proc blest::size::check_margin {loop corner margin limit} {
    if {$margin < $limit} {
        blest::fail [format "%s loop phase margin %.1f deg is under %.1f deg at %s" $loop $margin $limit $corner]
    }
}

proc blest::size::check_gain_margin {corner margin limit} {
    if {$margin < $limit} {
        blest::fail [format "hold loop gain margin %.1f dB is under %.1f dB at %s" $margin $limit $corner]
    }
}

# Widths from the mirror ratios.  The second stage runs at the current
# density of the mirror, so o1 sits at the mirror's Vgs when the pair is
# balanced and the amplifier has no built-in offset.
proc blest::size::integrator {spec plan unit stage2} {
    set tail [expr {$unit * [width $plan integ.tail]}]
    set density [expr {$tail / 2 / [width $plan integ.mirror]}]

    dict set plan integ.load nf [expr {max(1, int(round($stage2 / $unit / [dict get $plan integ.load w])))}]
    set load [expr {$unit * [width $plan integ.load]}]
    dict set plan integ.drive nf [expr {max(1, int(round($load / $density / [dict get $plan integ.drive w])))}]

    set sink_density [expr {$unit * [width $plan integ.sinkleg] / [width $plan integ.sinkref]}]
    set target [expr {[dict get $spec follower_quiescent_ua] * 1e-6}]
    dict set plan integ.sink nf [expr {int(ceil($target / $sink_density / [dict get $plan integ.sink w] - 1e-9))}]
    set quiescent [expr {$sink_density * [width $plan integ.sink]}]

    return [dict create plan $plan tail $tail stage2 $load quiescent $quiescent \
        sinkleg [expr {$unit * [width $plan integ.sinkleg]}]]
}

# Small-signal values of one integrator at one corner with its output at vh.
proc blest::size::amplifier {plan corner vdd vri vh currents} {
    variable pi
    dict with currents {}
    set half [expr {$tail / 2}]

    # input pair and mirror
    set vmirror [diode $plan integ.mirror $corner $half [width $plan integ.mirror]]
    set vsg 0.7
    for {set round 0} {$round < 8} {incr round} {
        set source [expr {$vri + $vsg}]
        set vsg [gate $plan integ.pair $corner $half [width $plan integ.pair] \
            [expr {max(0.05, $source - $vmirror)}] [expr {max(0.0, $vdd - $source)}]]
    }
    set source [expr {$vri + $vsg}]
    set pair_vds [expr {max(0.05, $source - $vmirror)}]
    set pair_vsb [expr {max(0.0, $vdd - $source)}]
    set gm1 [expr {[value $plan integ.pair $corner gm_id $pair_vds $pair_vsb $vsg] * $half}]
    set gds_pair [expr {[value $plan integ.pair $corner gds_id $pair_vds $pair_vsb $vsg] * $half}]
    set gds_mirror [expr {[value $plan integ.mirror $corner gds_id $vmirror 0 $vmirror] * $half}]

    # follower and its sink
    set vbn [diode $plan integ.sinkref $corner $sinkleg [width $plan integ.sinkref]]
    set fol_vds [expr {max(0.05, $vdd - $vh)}]
    set fol_vsb [expr {max(0.0, $vh)}]
    set vgs_f [gate $plan integ.follower $corner $quiescent [width $plan integ.follower] $fol_vds $fol_vsb]
    set gm_f [expr {[value $plan integ.follower $corner gm_id $fol_vds $fol_vsb $vgs_f] * $quiescent}]
    set gds_f [expr {[value $plan integ.follower $corner gds_id $fol_vds $fol_vsb $vgs_f] * $quiescent}]
    set low [expr {max(0.0, $fol_vsb - 0.1)}]
    set body [expr {([value $plan integ.follower $corner vth $fol_vds [expr {$low + 0.2}] $vgs_f] \
        - [value $plan integ.follower $corner vth $fol_vds $low $vgs_f]) / 0.2}]
    set gds_sink [expr {[value $plan integ.sink $corner gds_id [expr {max(0.05, $vh)}] 0 $vbn] * $quiescent}]
    set boost [expr {[value $plan integ.boost $corner id_w [expr {max(0.05, $vh)}] 0 $vmirror] * [width $plan integ.boost]}]
    set boost_peak [expr {[value $plan integ.boost $corner id_w [expr {max(0.05, $vh)}] 0 [expr {$vmirror + 0.3}]]\
        * [width $plan integ.boost]}]
    set conductance [expr {$gm_f * (1 + $body) + $gds_f + $gds_sink}]
    set follower_gain [expr {$gm_f / $conductance}]

    # second stage
    set o2 [expr {$vh + $vgs_f}]
    set vbp [diode $plan bias.pdiode $corner $unit [width $plan bias.pdiode]]
    set gm2 [expr {[value $plan integ.drive $corner gm_id [expr {max(0.05, $o2)}] 0 $vmirror] * $stage2}]
    set gds_drive [expr {[value $plan integ.drive $corner gds_id [expr {max(0.05, $o2)}] 0 $vmirror] * $stage2}]
    set gds_load [expr {[value $plan integ.load $corner gds_id [expr {max(0.05, $vdd - $o2)}] 0 $vbp] * $stage2}]

    set first [expr {$gm1 / ($gds_pair + $gds_mirror)}]
    set second [expr {$gm2 / ($gds_drive + $gds_load)}]
    set gain [expr {$first * $second * $follower_gain}]
    return [dict create gm1 $gm1 gm2 $gm2 gm_f $gm_f g1 [expr {$gds_pair + $gds_mirror}] g2 [expr {$gds_drive + $gds_load}] \
        go $conductance first $first second $second follower $follower_gain \
        gain $gain gain_db [expr {20 * log10($gain)}] ro [expr {1.0 / $conductance}] \
        gds_f $gds_f body_f $body gds_sink $gds_sink \
        vsg $vsg source $source o1 $vmirror o2 $o2 vgs_f $vgs_f vbp $vbp vbn $vbn \
        tail_vsd [expr {$vdd - $source}] load_vsd [expr {$vdd - $o2}] boost $boost boost_peak $boost_peak]
}

proc blest::size::switch_conductance {plan corner vdd vri} {
    set conductance [expr {[value $plan steer.n $corner id_w 0.05 $vri [expr {$vdd - $vri}]] * [width $plan steer.n] / 0.05}]
    set p_overdrive [expr {$vri - [value $plan steer.p $corner vth 0.05 [expr {$vdd - $vri}] $vri]}]
    if {$p_overdrive > 0} {
        set conductance [expr {$conductance + [value $plan steer.p $corner id_w 0.05 [expr {$vdd - $vri}] $vri]\
            * [width $plan steer.p] / 0.05}]
    }
    return $conductance
}

# COMPLEX ARITHMETIC
proc blest::size::cadd {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc blest::size::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc blest::size::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {double($br * $br + $bi * $bi)}]
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

proc blest::size::cabs {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}

proc blest::size::carg {a} {
    return [expr {atan2([lindex $a 1], [lindex $a 0]) * 180 / $blest::size::pi}]
}

# AMPLIFIER POLES
# The amplifier alone, from g to vh, with g held by a source: C then loads vh
# to ground and Cc stays in its Miller place.  Its poles are the roots of
# det(G + sC), a cubic in s, whose coefficients come from the determinant at
# four points of s in units of 2 pi 100 MHz.

proc blest::size::det3 {m} {
    lassign $m r0 r1 r2
    lassign $r0 a b c
    lassign $r1 d e f
    lassign $r2 g h i
    return [expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}]
}

proc blest::size::pencil {conductances capacitances x} {
    set rows {}
    foreach grow $conductances crow $capacitances {
        lappend rows [lmap gvalue $grow cvalue $crow {expr {$gvalue + $x * $cvalue}}]
    }
    return [det3 $rows]
}

# Roots of a3 x^3 + a2 x^2 + a1 x + a0 by the Durand-Kerner iteration.
proc blest::size::cubic_roots {a3 a2 a1 a0} {
    if {$a3 == 0} {
        blest::fail "the amplifier model has fewer than three poles"
    }
    set coefficients [list [expr {double($a2) / $a3}] [expr {double($a1) / $a3}] [expr {double($a0) / $a3}]]
    set roots [list {1.0 0.0} {0.4 0.9} {-0.65 0.72}]
    for {set round 0} {$round < 500} {incr round} {
        set next {}
        foreach root $roots index {0 1 2} {
            set value {1.0 0.0}
            foreach coefficient $coefficients {
                set value [cadd [cmul $value $root] [list $coefficient 0.0]]
            }
            set denominator {1.0 0.0}
            foreach other $roots oindex {0 1 2} {
                if {$oindex != $index} {
                    set denominator [cmul $denominator [cadd $root [cmul {-1.0 0.0} $other]]]
                }
            }
            lappend next [cadd $root [cmul {-1.0 0.0} [cdiv $value $denominator]]]
        }
        set roots $next
    }
    return $roots
}

# Poles as {frequency_hz q}, lowest first; a real pole shows q 0.5, a pole in
# the right half-plane q Inf, and a complex pair appears once.
proc blest::size::amplifier_poles {amplifier caps} {
    variable pi
    dict with amplifier {}
    dict with caps {}
    set conductances [list [list $g1 0 0] [list $gm2 $g2 0] [list 0 [expr {-$gm_f}] $go]]
    set capacitances [list [list [expr {$c1 + $comp}] 0 [expr {-$comp}]] [list 0 $c2 0] \
        [list [expr {-$comp}] 0 [expr {$comp + $hold + $hold_load}]]]
    set unit [expr {2 * $pi * 1e8}]
    set scaled [lmap row $capacitances {lmap value $row {expr {$value * $unit}}}]
    set p0 [pencil $conductances $scaled 0]
    set p1 [pencil $conductances $scaled 1]
    set m1 [pencil $conductances $scaled -1]
    set p2 [pencil $conductances $scaled 2]
    set a2 [expr {($p1 + $m1) / 2 - $p0}]
    set odd [expr {($p1 - $m1) / 2}]
    set a3 [expr {($p2 - $p0 - 4 * $a2 - 2 * $odd) / 6}]
    set a1 [expr {$odd - $a3}]
    set poles {}
    foreach root [cubic_roots $a3 $a2 $a1 $p0] {
        lassign $root real imaginary
        if {$imaginary < -1e-9 * hypot($real, $imaginary)} {
            continue
        }
        set magnitude [expr {hypot($real, $imaginary)}]
        set q [expr {$real < 0 ? $magnitude / (-2 * $real) : Inf}]
        if {abs($imaginary) <= 1e-9 * $magnitude} {
            set q [expr {$real < 0 ? 0.5 : Inf}]
        }
        lappend poles [list [expr {$magnitude * 1e8}] $q]
    }
    return [lsort -real -index 0 $poles]
}

# First fall of a magnitude through a level on a log frequency grid, with
# the phase unwrapped from the low end.  Returns the frequency and the phase
# there, or {} when it never falls through.
proc blest::size::crossing {frequencies magnitudes phases level} {
    set unwrapped {}
    set last {}
    set offset 0.0
    foreach phase $phases {
        if {$last ne ""} {
            while {$phase + $offset - $last > 180} {
                set offset [expr {$offset - 360}]
            }
            while {$phase + $offset - $last < -180} {
                set offset [expr {$offset + 360}]
            }
        }
        set last [expr {$phase + $offset}]
        lappend unwrapped $last
    }
    for {set index 1} {$index < [llength $frequencies]} {incr index} {
        set before [lindex $magnitudes $index-1]
        set after [lindex $magnitudes $index]
        if {$before >= $level && $after < $level} {
            set fraction [expr {log($before / $level) / log($before / $after)}]
            set f0 [lindex $frequencies $index-1]
            set f1 [lindex $frequencies $index]
            set frequency [expr {$f0 * pow($f1 / $f0, $fraction)}]
            set p0 [lindex $unwrapped $index-1]
            set phase [expr {$p0 + $fraction * ([lindex $unwrapped $index] - $p0)}]
            return [list $frequency $phase]
        }
    }
    return {}
}

