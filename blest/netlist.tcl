namespace eval blest::netlist {}

# NETLIST WRITER
# The topology of the ping-pong track-and-hold is fixed here; every size comes
# from the sizing record.  Kit devices only, and repeated instances where a
# block needs several equal devices.

proc blest::netlist::mos {record name role drain gate source bulk} {
    set device [blest::record::device $record $role]
    dict with device {}
    set total [expr {$w * $nf}]
    return [format "%s %s %s %s %s %s w=%s l=%s nf=%d" $name $drain $gate $source $bulk \
        $model [blest::format_number $total] [blest::format_number $l] $nf]
}

proc blest::netlist::resistor {record name role plus minus body} {
    set device [blest::record::device $record $role]
    return [format "%s %s %s %s %s l=%s" $name $plus $minus $body \
        [dict get $device model] [blest::format_number [dict get $device l]]]
}

proc blest::netlist::capacitor {record name role top bottom} {
    set device [blest::record::device $record $role]
    return [format "%s %s %s %s w=%s l=%s" $name $top $bottom [dict get $device model] \
        [blest::format_number [dict get $device w]] [blest::format_number [dict get $device l]]]
}

proc blest::netlist::bias {record} {
    set lines [list ".subckt th_bias iref vbp vri vrg vdd vss"]
    lappend lines [mos $record xref bias.ref iref iref vss vss]
    lappend lines [mos $record xpleg bias.pleg vbp iref vss vss]
    lappend lines [mos $record xpdiode bias.pdiode vbp vbp vdd vdd]
    lappend lines [mos $record xrileg bias.rileg vri vbp vdd vdd]
    lappend lines [mos $record xridiode bias.ridiode vri vri vss vss]

    lappend lines [mos $record xrgleg bias.rgleg vrg vbp vdd vdd]
    lappend lines [mos $record xrgdiode bias.rgdiode vrg vrg vss vss]
    lappend lines ".ends th_bias"
    return $lines
}

proc blest::netlist::gmf {record} {
    set lines [list ".subckt th_gmf inp inn out vbp vdd vss"]
    lappend lines [mos $record xtail1 gmf.tail s1 vbp vdd vdd]
    lappend lines [mos $record xtail2 gmf.tail s2 vbp vdd vdd]
    lappend lines [resistor $record xrdeg gmf.rdeg s1 s2 vss]
    lappend lines [mos $record xpair1 gmf.pair dd inp s1 vdd]
    lappend lines [mos $record xpair2 gmf.pair out inn s2 vdd]
    lappend lines [mos $record xmirror1 gmf.mirror dd dd vss vss]
    lappend lines [mos $record xmirror2 gmf.mirror out dd vss vss]
    lappend lines ".ends th_gmf"
    return $lines
}

# Two-stage Miller integrator: the g side of the pair feeds the mirror diode
# d, so o1 rises with g and the second stage inverts once more down to vh.
# The boost device is a regular-threshold nfet on o1: it carries a few uA at
# rest and conducts hard only when o1 rises in a large step, so the sink
# keeps up with the hold capacitor current instead of letting the follower
# cut off.  Each channel biases its own sink: a shared line was kicked by the
# channel that swaps and moved the other channel's held value.
proc blest::netlist::integrator {record} {
    set lines [list ".subckt th_integ g vh vri vbp vdd vss"]
    lappend lines [mos $record xtail integ.tail s vbp vdd vdd]
    lappend lines [mos $record xpair1 integ.pair d g s vdd]
    lappend lines [mos $record xpair2 integ.pair o1 vri s vdd]
    lappend lines [mos $record xmirror1 integ.mirror d d vss vss]
    lappend lines [mos $record xmirror2 integ.mirror o1 d vss vss]
    lappend lines [mos $record xdrive integ.drive o2 o1 vss vss]
    lappend lines [mos $record xload integ.load o2 vbp vdd vdd]
    lappend lines [mos $record xfollow integ.follower vdd o2 vh vss]
    lappend lines [mos $record xsinkleg integ.sinkleg sb vbp vdd vdd]
    lappend lines [mos $record xsinkref integ.sinkref sb sb vss vss]
    lappend lines [mos $record xsink integ.sink vh sb vss vss]
    lappend lines [mos $record xboost integ.boost vh o1 vss vss]
    lappend lines [capacitor $record xcomp integ.comp o1 vh]

    # hold capacitor: top plate on the integrator input
    set units [dict get [blest::record::device $record integ.hold] units]
    for {set index 1} {$index <= $units} {incr index} {
        lappend lines [capacitor $record xhold$index integ.hold g vh]
    }
    lappend lines ".ends th_integ"
    return $lines
}

proc blest::netlist::passgate {record cell block} {
    set lines [list ".subckt $cell a b on off vdd vss"]
    lappend lines [mos $record xn $block.n a on b vss]
    lappend lines [mos $record xp $block.p a off b vdd]
    lappend lines ".ends $cell"
    return $lines
}

# Non-overlapping phases from clk: trk_a is high while clk is high.
proc blest::netlist::clock {record} {
    set lines [list ".subckt th_clkgen clk trk_a trk_a_n trk_b trk_b_n vdd vss"]
    set inverters {
        xclkn  clk     clk_n
        xa2    a1      trk_a_n
        xa3    trk_a_n trk_a
        xb2    b1      trk_b_n
        xb3    trk_b_n trk_b
    }
    foreach {name in out} $inverters {
        lappend lines [mos $record ${name}n clock.inv_n $out $in vss vss]
        lappend lines [mos $record ${name}p clock.inv_p $out $in vdd vdd]
    }
    foreach {name left right out} {xa1 clk_n trk_b a1 xb1 clk trk_a b1} {
        lappend lines [mos $record ${name}n1 clock.nor_n $out $left vss vss]
        lappend lines [mos $record ${name}n2 clock.nor_n $out $right vss vss]
        lappend lines [mos $record ${name}p1 clock.nor_p ${name}m $left vdd vdd]
        lappend lines [mos $record ${name}p2 clock.nor_p $out $right ${name}m vdd]
    }
    lappend lines ".ends th_clkgen"
    return $lines
}

# Dummies that the layout draws at integrator row ends and around the hold
# array, all tied off, from blest::floorplan.
proc blest::netlist::dummies {record} {
    set lines {}
    set index 0
    foreach dummy [blest::floorplan::dummies $record] {
        incr index
        set net [dict get $dummy net]
        set model [dict get $dummy model]
        if {[dict get $dummy kind] eq "cap"} {
            lappend lines [format "xdum%d %s %s %s w=%s l=%s" $index $net $net $model \
                [blest::format_number [dict get $dummy w]] [blest::format_number [dict get $dummy l]]]
        } else {
            set nf [dict get $dummy nf]
            lappend lines [format "xdum%d %s %s %s %s %s w=%s l=%s nf=%d" $index $net $net $net $net \
                $model [blest::format_number [expr {[dict get $dummy w] * $nf}]] \
                [blest::format_number [dict get $dummy l]] $nf]
        }
    }
    return $lines
}

proc blest::netlist::top {record} {
    set lines [list ".subckt th_pingpong iin iref out clk vdd vss"]
    lappend lines "xbias iref vbp vri vrg vdd vss th_bias"
    lappend lines [mos $record xped pedestal.sink iin iref vss vss]
    lappend lines "xgmf fb vrg iin vbp vdd vss th_gmf"
    lappend lines "xia ga vh_a vri vbp vdd vss th_integ"
    lappend lines "xib gb vh_b vri vbp vdd vss th_integ"
    lappend lines "xsa iin ga trk_a trk_a_n vdd vss th_steer"
    lappend lines "xsb iin gb trk_b trk_b_n vdd vss th_steer"
    lappend lines "xfa vh_a fb trk_a trk_a_n vdd vss th_fbsel"
    lappend lines "xfb vh_b fb trk_b trk_b_n vdd vss th_fbsel"
    lappend lines "xoa vh_a out trk_b trk_b_n vdd vss th_outsel"
    lappend lines "xob vh_b out trk_a trk_a_n vdd vss th_outsel"
    lappend lines "xclk clk trk_a trk_a_n trk_b trk_b_n vdd vss th_clkgen"
    lappend lines {*}[dummies $record]
    lappend lines ".ends th_pingpong"
    return $lines
}

proc blest::netlist::write {kit design} {
    if {$design ne "th"} {
        blest::fail "unknown design $design (this release netlists th)"
    }
    blest::kit::load $kit
    set record [blest::record::load $kit th_pingpong]
    set lines [list "* Generated by bin/blest netlist $kit th from design/$kit/th_pingpong.tcl; regenerate it rather than edit it." \
        "* ping-pong track-and-hold, [dict get $record kit]" ""]
    foreach part [list [bias $record] [gmf $record] [integrator $record] \
                      [passgate $record th_steer steer] [passgate $record th_fbsel fbsel] \
                      [passgate $record th_outsel outsel] [clock $record] [top $record]] {
        lappend lines {*}$part ""
    }
    set path [file join $blest::root design $kit th_pingpong.spice]
    blest::write_file $path [join $lines \n]
    return $path
}
