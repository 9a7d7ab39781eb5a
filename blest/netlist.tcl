namespace eval blest::netlist {}

# NETLIST WRITER
# The topology of the ping-pong track-and-hold is fixed here; every size comes
# from the sizing record.  Kit devices only, and repeated instances where a
# block needs several equal devices.

proc blest::netlist::mos {record name role drain gate source bulk} {
    set device [blest::record::device $record $role]
    dict with device {}
    return [mos_card $name [list $drain $gate $source $bulk] $model $role $w $l $nf]
}

# Junction areas and perimeters follow the pieces that the layout draws, so a
# schematic run carries the diffusion that extraction finds.
proc blest::netlist::mos_card {name nodes model role w l nf} {
    set junctions [blest::floorplan::junctions [blest::kit::get diffusion] $role $w $l $nf]
    set fields {}
    foreach key {ad as pd ps} {
        lappend fields $key=[blest::format_number [expr {round([dict get $junctions $key] * 1e4) / 1e4}]]
    }
    return [format "%s %s %s w=%s l=%s nf=%d %s" $name [join $nodes] $model \
        [blest::format_number [expr {$w * $nf}]] [blest::format_number $l] $nf [join $fields]]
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

proc blest::netlist::gmf {record {wiring {}}} {
    set lines [list ".subckt th_gmf inp inn out vbp vdd vss"]
    lappend lines [mos $record xtail1 gmf.tail s1 vbp vdd vdd]
    lappend lines [mos $record xtail2 gmf.tail s2 vbp vdd vdd]
    if {$wiring eq ""} {
        lappend lines [resistor $record xrdeg gmf.rdeg s1 s2 vss]
    } else {
        lappend lines [resistor $record xrdeg gmf.rdeg r1 r2 vss]
        foreach side {1 2} {
            set ohms [blest::wiring::ohms $wiring xgmf_s$side rdeg pair]
            lappend lines "rw$side s$side r$side [blest::format_number [expr {max($ohms, 0.001)}]]"
        }
    }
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
# channel that swaps and moved the other channel's held value.  The nulling
# resistor in series with the Miller capacitor moves the zero of the Miller
# path into the left half-plane.
proc blest::netlist::integrator {record {wiring {}} {channel {}}} {
    set name th_integ
    set nodes [dict create gh g vf vh vs vh vc vh vk vh]
    if {$wiring ne ""} {
        set name th_integ_$channel
        set nodes [dict create gh gh vf vf vs vs vc vc vk vk]
    }
    dict with nodes {}
    set lines [list ".subckt $name g vh vri vbp vdd vss"]
    lappend lines [mos $record xtail integ.tail s vbp vdd vdd]
    lappend lines [mos $record xpair1 integ.pair d g s vdd]
    lappend lines [mos $record xpair2 integ.pair o1 vri s vdd]
    lappend lines [mos $record xmirror1 integ.mirror d d vss vss]
    lappend lines [mos $record xmirror2 integ.mirror o1 d vss vss]
    lappend lines [mos $record xdrive integ.drive o2 o1 vss vss]
    lappend lines [mos $record xload integ.load o2 vbp vdd vdd]
    lappend lines [mos $record xfollow integ.follower vdd o2 $vf vss]
    lappend lines [mos $record xsinkleg integ.sinkleg sb vbp vdd vdd]
    lappend lines [mos $record xsinkref integ.sinkref sb sb vss vss]
    lappend lines [mos $record xsink integ.sink $vs sb vss vss]
    lappend lines [mos $record xboost integ.boost $vf o1 vss vss]
    lappend lines [resistor $record xnull integ.null o1 z vss]
    lappend lines [capacitor $record xcomp integ.comp z $vk]

    # hold capacitor: top plate on the integrator input
    set units [dict get [blest::record::device $record integ.hold] units]
    for {set index 1} {$index <= $units} {incr index} {
        lappend lines [capacitor $record xhold$index integ.hold $gh $vc]
    }
    if {$wiring ne ""} {
        lappend lines {*}[integrator_wiring $wiring $channel]
    }
    lappend lines ".ends $name"
    return $lines
}

# WIRED SCHEMATIC
# A copy of the schematic that carries the wiring record of the last
# extraction as lumped elements, for the sizer's simulated hold margin: each
# net's capacitance to ground less its couplings, the couplings between
# nets, and the recorded resistance between the follower and the hold
# capacitor, the Miller capacitor, the switch taps and the sink, and between
# the hold capacitor plates and the pair gate.  It is never signed off.

# Node of a recorded net inside the integrator of its channel, or {} when the
# net lies elsewhere.
proc blest::netlist::inner_node {net channel} {
    if {$net eq "g$channel"} {
        return gh
    }
    if {$net eq "vh_$channel"} {
        return vc
    }
    if {[regexp "^xi${channel}_(\\w+)\$" $net -> node]} {
        return $node
    }
    return {}
}

# Node of a recorded net seen from the top of th_pingpong.
proc blest::netlist::top_node {net} {
    foreach channel {a b} {
        set inner [inner_node $net $channel]
        if {$inner ne ""} {
            return xi$channel.$inner
        }
    }
    if {[regexp {^xgmf_(\w+)$} $net -> node]} {
        return xgmf.$node
    }
    return $net
}

proc blest::netlist::ground_part {wiring net} {
    set ground [dict get $wiring totals $net]
    dict for {pair value} [dict get $wiring couplings] {
        if {$net in $pair} {
            set ground [expr {$ground - $value}]
        }
    }
    return [expr {max(0.0, $ground)}]
}

proc blest::netlist::integrator_wiring {wiring channel} {
    set lines {}
    set net vh_$channel
    foreach {name from to node} [list rwgh g$channel {hold pair} gh rwvc $net {follower hold} vc \
            rwvk $net {follower comp} vk rwvt $net {follower taps} vh rwvs $net {follower sink} vs] {
        set ohms [blest::wiring::ohms $wiring $from {*}$to]
        set start [expr {$name eq "rwgh" ? "g" : "vf"}]
        lappend lines "$name $start $node [blest::format_number [expr {max($ohms, 0.001)}]]"
    }
    set index 0
    dict for {net value} [dict get $wiring totals] {
        set node [inner_node $net $channel]
        if {$node ne ""} {
            lappend lines "cwg[incr index] $node vss [blest::format_number [ground_part $wiring $net]]f"
        }
    }
    dict for {pair value} [dict get $wiring couplings] {
        lassign [lmap net $pair {inner_node $net $channel}] first second
        if {$first ne "" && $second ne ""} {
            lappend lines "cwc[incr index] $first $second [blest::format_number $value]f"
        }
    }
    return $lines
}

# Couplings that cross the channels or reach a shared net, and the ground
# part of every shared net, placed at the top by hierarchical node names.
proc blest::netlist::top_wiring {wiring} {
    set lines {}
    set index 0
    dict for {net value} [dict get $wiring totals] {
        if {[inner_node $net a] eq "" && [inner_node $net b] eq ""} {
            lappend lines "cwg[incr index] [top_node $net] vss [blest::format_number [ground_part $wiring $net]]f"
        }
    }
    dict for {pair value} [dict get $wiring couplings] {
        lassign $pair first second
        set inside 0
        foreach channel {a b} {
            if {[inner_node $first $channel] ne "" && [inner_node $second $channel] ne ""} {
                set inside 1
            }
        }
        if {!$inside} {
            lappend lines "cwc[incr index] [top_node $first] [top_node $second] [blest::format_number $value]f"
        }
    }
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
            lappend lines [mos_card xdum$index [list $net $net $net $net] $model dummy \
                [dict get $dummy w] [dict get $dummy l] [dict get $dummy nf]]
        }
    }
    return $lines
}

proc blest::netlist::top {record {wiring {}}} {
    set lines [list ".subckt th_pingpong iin iref out clk vdd vss"]
    lappend lines "xbias iref vbp vri vrg vdd vss th_bias"
    lappend lines [mos $record xped pedestal.sink iin iref vss vss]
    lappend lines "xgmf fb vrg iin vbp vdd vss th_gmf"
    set integ [expr {$wiring eq "" ? {th_integ th_integ} : {th_integ_a th_integ_b}}]
    lappend lines "xia ga vh_a vri vbp vdd vss [lindex $integ 0]"
    lappend lines "xib gb vh_b vri vbp vdd vss [lindex $integ 1]"
    lappend lines "xsa iin ga trk_a trk_a_n vdd vss th_steer"
    lappend lines "xsb iin gb trk_b trk_b_n vdd vss th_steer"
    lappend lines "xfa vh_a fb trk_a trk_a_n vdd vss th_fbsel"
    lappend lines "xfb vh_b fb trk_b trk_b_n vdd vss th_fbsel"
    lappend lines "xoa vh_a out trk_b trk_b_n vdd vss th_outsel"
    lappend lines "xob vh_b out trk_a trk_a_n vdd vss th_outsel"
    lappend lines "xclk clk trk_a trk_a_n trk_b trk_b_n vdd vss th_clkgen"
    lappend lines {*}[dummies $record]
    if {$wiring ne ""} {
        lappend lines {*}[top_wiring $wiring]
    }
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
    lappend lines {*}[body $record]
    set path [file join $blest::root design $kit th_pingpong.spice]
    blest::write_file $path [join $lines \n]
    return $path
}

# Subcircuits of the block, with the wiring record's lumped elements when one
# is given.
proc blest::netlist::body {record {wiring {}}} {
    set integrators [list [integrator $record]]
    if {$wiring ne ""} {
        set integrators [list [integrator $record $wiring a] [integrator $record $wiring b]]
    }
    set lines {}
    foreach part [list [bias $record] [gmf $record $wiring] {*}$integrators \
                      [passgate $record th_steer steer] [passgate $record th_fbsel fbsel] \
                      [passgate $record th_outsel outsel] [clock $record] [top $record $wiring]] {
        lappend lines {*}$part ""
    }
    return $lines
}
