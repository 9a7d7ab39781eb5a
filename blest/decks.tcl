namespace eval blest::decks {}

# BENCHES
# Plain ngspice decks for sign-off: each instantiates th_pingpong by name,
# takes its supply from {vdd} and prints its figures as "name = value".
# Sign-off adds models, corner, temperature and the cell netlist.

proc blest::decks::values {spec} {
    set period [expr {1e3 / [dict get $spec clock_mhz]}]
    return [dict create \
        period $period \
        half [expr {$period / 2}] \
        full [expr {[dict get $spec full_scale_ua]}] \
        mid [expr {[dict get $spec full_scale_ua] / 2.0}] \
        iref [dict get $spec iref_ua] \
        source [dict get $spec source_cap_pf] \
        load [dict get $spec load_cap_pf] \
        lead [dict get $spec step_lead_ns]]
}

# Shared lines of every bench: supply, reference current, port loads.
proc blest::decks::ports {values suffix} {
    dict with values {}
    return [join [list \
        "vdd$suffix vdd$suffix 0 {vdd}" \
        "iref$suffix vdd$suffix iref$suffix ${iref}u" \
        "csource$suffix iin$suffix 0 ${source}p" \
        "cload$suffix out$suffix 0 ${load}p"] \n]
}

proc blest::decks::ac {spec} {
    set values [values $spec]
    dict with values {}
    return [string map [list @PORTS@ [ports $values ""]] [subst -nocommands {* th_pingpong track bandwidth, switches static, input at mid scale
xdut iin iref out clk vdd 0 th_pingpong
@PORTS@
iin 0 iin dc ${mid}u ac 1u
vclk clk 0 dc {vdd}

.control
* channel A tracks while clk is high
ac dec 50 1meg 10g
let gain = abs(v(xdut.vh_a))/abs(v(xdut.vh_a)[0])
meas ac bw_a when gain=0.7071 fall=1
set bw_a = "\$&bw_a"
alter vclk dc = 0
ac dec 50 1meg 10g
let gain = abs(v(xdut.vh_b))/abs(v(xdut.vh_b)[0])
meas ac bw_b when gain=0.7071 fall=1
let bw_a_mhz = \$bw_a / 1e6
let bw_b_mhz = bw_b / 1e6
let bw_mhz = bw_a_mhz
if bw_b_mhz < bw_a_mhz
  let bw_mhz = bw_b_mhz
end
print bw_a_mhz bw_b_mhz bw_mhz
.endc
.end
}]]
}

# Four copies run side by side, so one transient holds both directions on
# both channels: copies c and d get the inverted clock, which puts channel B
# in the position of channel A.  Each input settles for one period, steps
# ${lead} ns before a track-to-hold edge, and keeps its value for two more
# periods, when the held value is the settled reference.
proc blest::decks::step {spec} {
    set values [values $spec]
    dict with values {}
    set edge [expr {$period + $half}]
    set step [expr {$edge - $lead}]
    set sample [expr {$edge + $half - 2}]
    set reference [expr {$sample + 2 * $period}]
    set tracked [expr {$edge - 0.1 + 2 * $period}]
    set stop [expr {$reference + 1}]
    set lines [list "* th_pingpong full-scale step settling, both channels and both directions"]
    foreach copy {a b c d} channel {a a b b} from [list 0 $full 0 $full] to [list $full 0 $full 0] clock {clk clk clk_n clk_n} {
        lappend lines "x$copy iin$copy iref$copy out$copy $clock vdd$copy 0 th_pingpong" \
            [ports $values $copy] \
            "iin$copy 0 iin$copy pwl(0 ${from}u ${step}n ${from}u [expr {$step + 0.1}]n ${to}u)"
    }
    lappend lines "vclk clk 0 pulse(0 {vdd} 0 0.1n 0.1n [expr {$half - 0.1}]n ${period}n)" \
        "vclkn clk_n 0 pulse({vdd} 0 0 0.1n 0.1n [expr {$half - 0.1}]n ${period}n)" ""
    # A 100 ps step keeps the extracted RC netlist within the CI budget; on the
    # schematic it moves the settling figures by less than 0.05 LSB against 20 ps.
    lappend lines ".control" "tran 100p ${stop}n"
    foreach copy {a b c d} channel {a a b b} {
        lappend lines "meas tran held_$copy find v(x$copy.vh_$channel) at=${sample}n" \
            "meas tran final_$copy find v(x$copy.vh_$channel) at=${reference}n" \
            "meas tran track_$copy find v(x$copy.vh_$channel) at=${tracked}n"
    }
    lappend lines \
        "* one LSB from the settled held values at 0 and full scale, per channel" \
        "let lsb_a = abs(final_a - final_b) / $full" \
        "let lsb_b = abs(final_c - final_d) / $full" \
        "let error_a = abs(held_a - final_a) / lsb_a" \
        "let error_b = abs(held_b - final_b) / lsb_a" \
        "let error_c = abs(held_c - final_c) / lsb_b" \
        "let error_d = abs(held_d - final_d) / lsb_b" \
        "let settle_lsb = error_a" \
        "if error_b > settle_lsb" "  let settle_lsb = error_b" "end" \
        "if error_c > settle_lsb" "  let settle_lsb = error_c" "end" \
        "if error_d > settle_lsb" "  let settle_lsb = error_d" "end" \
        "* acquisition: last time in the track window that the follower output is more than 0.5 LSB" \
        "* from its settled track value, taken at the same point two periods later" \
        "let acq_ns = 0"
    foreach copy {a b c d} channel {a a b b} lsb {lsb_a lsb_a lsb_b lsb_b} {
        lappend lines \
            "let off = abs(v(x$copy.vh_$channel) - track_$copy) / $lsb" \
            "let index = 0" \
            "let last = ${step}n" \
            "while index < length(time)" \
            "  if time\[index\] > ${step}n and time\[index\] <= ${edge}n and off\[index\] > 0.5" \
            "    let last = time\[index\]" \
            "  end" \
            "  let index = index + 1" \
            "end" \
            "if (last - ${step}n) * 1e9 > acq_ns" \
            "  let acq_ns = (last - ${step}n) * 1e9" \
            "end"
    }
    lappend lines "let lsb_mv = lsb_a * 1e3" \
        "print error_a error_b error_c error_d lsb_mv" \
        "print settle_lsb acq_ns" ".endc" ".end" ""
    return [join $lines \n]
}

proc blest::decks::supply {spec} {
    set values [values $spec]
    dict with values {}
    set start $period
    set stop [expr {3 * $period}]
    set width [expr {$half - 0.1}]
    return [string map [list @PORTS@ [ports $values ""]] [subst -nocommands {* th_pingpong supply current with the clock running, at 0, mid and full scale
xdut iin iref out clk vdd 0 th_pingpong
@PORTS@
iin 0 iin dc 0
vclk clk 0 pulse(0 {vdd} 0 0.1n 0.1n ${width}n ${period}n)

.control
* mean over two periods after one period of start-up, at 0, mid and full scale
set levels = ( 0 ${mid}u ${full}u )
set means = ( )
foreach level \$levels
  alter iin dc = \$level
  tran 100p ${stop}n
  meas tran mean avg i(vdd) from=${start}n to=${stop}n
  set means = ( \$means \$&mean )
end

* the supply sources current, so the mean is negative; printed as a magnitude
let idd_0_ma = abs(\$means\[0\]) * 1e3
let idd_mid_ma = abs(\$means\[1\]) * 1e3
let idd_full_ma = abs(\$means\[2\]) * 1e3
let idd_ma = idd_0_ma
if idd_mid_ma > idd_ma
  let idd_ma = idd_mid_ma
end
if idd_full_ma > idd_ma
  let idd_ma = idd_full_ma
end
print idd_0_ma idd_mid_ma idd_full_ma
print idd_ma
.endc
.end
}]]
}

# Template for bin/blest loop, which completes it for each run.
proc blest::decks::loop {spec} {
    set values [values $spec]
    return [string map [list @PORTS@ [ports $values ""]] {* th_pingpong track loop gain, loop broken at the Gmf gate, switches static
xdut iin iref out clk vdd 0 th_pingpong
@PORTS@
iin 0 iin dc {input_current}
vclk clk 0 dc {clock_level}
* bin/blest loop sets input_current, clock_level and breaks (v(piece) and v(gate side) of each break source)
* The held channel's input has no DC path, so 1 Gohm across each hold capacitor sets its
* operating point; its pole sits near 0.1 Hz, far below the sweep.
rhold_a xdut.vh_a xdut.ga 1e9
rhold_b xdut.vh_b xdut.gb 1e9

.control
ac dec 25 1k 10g
set wr_singlescale
set wr_vecnames
wrdata loop.dat v(xdut.ga) v(xdut.vh_a) v(xdut.gb) v(xdut.vh_b) $breaks
.endc
.end
}]
}

# Template for bin/blest summing, which completes it for each run.
proc blest::decks::summing {spec} {
    set values [values $spec]
    return [string map [list @PORTS@ [ports $values ""]] {* th_pingpong summing-node resistance, track loop open at the Gmf gate for AC only, switches static
xdut iin iref out clk vdd 0 th_pingpong
@PORTS@
iin 0 iin dc {input_current} ac 1
vclk clk 0 dc {clock_level}
* bin/blest summing sets input_current, clock_level and held (the holding channel, a or b).
* Its copy of the cell joins the Gmf gate to fb through 1e9 H and to ground through 1 F,
* so the loop is closed at DC and the gate is at AC ground over the sweep.
* The held channel's input has no DC path, so 1 Gohm across its hold capacitor sets its
* operating point.  The tracking channel gets its own from the loop and no resistor, because
* 1 Gohm there would read about 2 % low at 30 kohm.
rhold xdut.vh_{held} xdut.g{held} 1e9

.control
ac dec 2 100 1k
set wr_singlescale
set wr_vecnames
wrdata summing.dat v(iin)
.endc
.end
}]
}

# Template for bin/blest hold, which completes it for each run.
proc blest::decks::hold {spec} {
    set values [values $spec]
    return [string map [list @PORTS@ [ports $values ""]] {* th_pingpong hold loop gain, held integrator broken at its pair gate, switches static
xdut iin iref out clk vdd 0 th_pingpong
@PORTS@
iin 0 iin dc {input_current}
vclk clk 0 dc {clock_level}
* bin/blest hold sets input_current, clock_level, held and tracking (channel a or b), and its
* copy of the cell has the pair gates of each integrator moved to hold_ga and hold_gb.
* Each break is vbreak from the gate side to g and ibreak into the gate side.  They carry no
* signal until the control section turns on those of the held channel.
vbreak_a xdut.hold_ga xdut.ga dc 0 ac 0
ibreak_a 0 xdut.hold_ga dc 0 ac 0
vbreak_b xdut.hold_gb xdut.gb dc 0 ac 0
ibreak_b 0 xdut.hold_gb dc 0 ac 0
* The held input has no DC path, so 1 Gohm across each hold capacitor sets its operating
* point; its pole sits far below the sweep.  Alone it would hold vh at vri whatever the
* input, so a source in series sets the held level.
rheld_a xdut.vh_a held_a 1e9
vheld_a held_a xdut.ga dc 0
rheld_b xdut.vh_b held_b 1e9
vheld_b held_b xdut.gb dc 0

.control
* held level from the tracking channel at this input
op
let tracked_vh = v(xdut.vh_$tracking)
let vri = v(xdut.vri)
print tracked_vh vri
let source = tracked_vh - vri
set target = "$&tracked_vh"
set source = "$&source"
alter vheld_$held dc = $source
* The off steering switch leaks into g and out through the 1 Gohm, tens of mV at fast_hot,
* and g sits off vri by the amplifier's offset, so the level is corrected twice.
repeat 2
  op
  let source = $source + $target - v(xdut.vh_$held)
  set source = "$&source"
  alter vheld_$held dc = $source
end
op
let held_vh = v(xdut.vh_$held)
print held_vh

set wr_singlescale
set wr_vecnames
* voltage injection
alter vbreak_$held acmag = 1
ac dec 25 1k 10g
wrdata voltage.dat v(xdut.g$held) v(xdut.hold_g$held)

* current injection
alter vbreak_$held acmag = 0
alter ibreak_$held acmag = 1
ac dec 25 1k 10g
wrdata current.dat i(vbreak_$held)
.endc
.end
}]
}

# Template for bin/blest pedestal, which sets the input level of each run.
# Both reads of a channel fall in the second clock period, after start-up.
proc blest::decks::pedestal {spec} {
    set values [values $spec]
    dict with values {}
    set width [expr {$half - 0.1}]
    set settle 20.0
    set edge_a [expr {$period + $half}]
    set edge_b [expr {2 * $period}]
    set held_a [expr {$edge_a + $settle}]
    set held_b [expr {$edge_b + $settle}]
    set stop [expr {$held_b + 1}]
    return [string map [list @PORTS@ [ports $values ""]] [subst -nocommands {* th_pingpong pedestal of each channel at its track-to-hold edge, clock running
xdut iin iref out clk vdd 0 th_pingpong
@PORTS@
iin 0 iin dc {input_current}
vclk clk 0 pulse(0 {vdd} 0 0.1n 0.1n ${width}n ${period}n)
* bin/blest pedestal sets input_current
* Channel A goes to hold on the falling clock edge at ${edge_a} ns and channel B on the
* rising edge at ${edge_b} ns.  The tracked value is read where the edge starts, before the
* clock generator turns the steering switch off.  The held value is read ${settle} ns after
* the edge because the held integrator takes up the switch charge in its own loop.  On the
* schematic that loop settles to 1 uV within 8 ns, but after extraction it still rings by
* about 1 mV at 10 ns and by about 0.1 mV at 20 ns.
* With the default reltol the 100 ps step moves the schematic's pedestal by up to 0.2 LSB
* against a 5 ps step.  With 1e-4 it moves it by under 0.02 LSB, for about 20 % more run
* time after extraction.
.option reltol=1e-4

.control
tran 100p ${stop}n
meas tran before_a find v(xdut.vh_a) at=${edge_a}n
meas tran after_a find v(xdut.vh_a) at=${held_a}n
meas tran before_b find v(xdut.vh_b) at=${edge_b}n
meas tran after_b find v(xdut.vh_b) at=${held_b}n
.endc
.end
}]]
}

# Inter-channel offset at mid scale with the clock running: three periods,
# the held value at out read 2 ns before the end of each hold phase after the
# first period (B, A, B, A), A minus B in LSB.  The LSB comes first from a DC
# sweep of the input with the clock low, where channel B tracks: the slope of
# vh_b over 16 uA around mid scale.
proc blest::decks::offset {spec} {
    set values [values $spec]
    dict with values {}
    set width [expr {$half - 0.1}]
    set low [expr {$mid - 8}]
    set high [expr {$mid + 8}]
    set b1 [expr {$period + $half - 2}]
    set a1 [expr {2 * $period - 2}]
    set b2 [expr {2 * $period + $half - 2}]
    set a2 [expr {3 * $period - 2}]
    set stop [expr {$a2 + 1}]
    return [string map [list @PORTS@ [ports $values ""]] [subst -nocommands {* th_pingpong inter-channel offset at mid scale, clock running
xdut iin iref out clk vdd 0 th_pingpong
@PORTS@
iin 0 iin dc ${mid}u
vclk clk 0 pulse(0 {vdd} 0 0.1n 0.1n ${width}n ${period}n)
* out follows the holding channel: A while the clock is low, B while it is high.

.control
* one LSB: vh_b per uA of input while channel B tracks (the clock source is low at DC)
dc iin ${low}u ${high}u 16u
let lsb = abs(v(xdut.vh_b)[1] - v(xdut.vh_b)[0]) / 16
set lsb = "\$&lsb"
tran 100p ${stop}n
meas tran held_b1 find v(out) at=${b1}n
meas tran held_a1 find v(out) at=${a1}n
meas tran held_b2 find v(out) at=${b2}n
meas tran held_a2 find v(out) at=${a2}n
let offset_lsb = ((held_a1 + held_a2) - (held_b1 + held_b2)) / 2 / \$lsb
let offset_abs_lsb = abs(offset_lsb)
let lsb_mv = \$lsb * 1e3
print lsb_mv
print offset_lsb offset_abs_lsb
.endc
.end
}]]
}

# Break-before-make of the steering switches: at each clock edge, the time
# from the last switch gate of the channel going to hold turning off (its
# nfet gate falling or its pfet gate rising through half the supply) to the
# first switch gate of the other channel turning on.  The clock starts low
# (channel B tracking), so the edge at half a period hands over from A to B
# and the edge at a full period from B to A; the least gap is nonoverlap_ps.
proc blest::decks::nonoverlap {spec} {
    set values [values $spec]
    dict with values {}
    set width [expr {$half - 0.1}]
    set stop [expr {$period + 5}]
    return [string map [list @PORTS@ [ports $values ""]] [subst -nocommands {* th_pingpong break-before-make of the steering switches, clock running
xdut iin iref out clk vdd 0 th_pingpong
@PORTS@
iin 0 iin dc ${mid}u
vclk clk 0 pulse(0 {vdd} 0 0.1n 0.1n ${width}n ${period}n)
* half the supply, the level at which a switch gate counts as turned
bhalf half 0 v = v(vdd) / 2

* A 100 ps step moves the gaps by under 7 ps against a 20 ps step after extraction.
.control
tran 100p ${stop}n
* A to B at ${half} ns: A's nfet gate falls, its pfet gate rises; B's nfet gate rises, its pfet gate falls
meas tran a_n_off when v(xdut.trk_a)=v(half) fall=1
meas tran a_p_off when v(xdut.trk_a_n)=v(half) rise=1
meas tran b_n_on when v(xdut.trk_b)=v(half) rise=1
meas tran b_p_on when v(xdut.trk_b_n)=v(half) fall=1
* B to A at ${period} ns
meas tran b_n_off when v(xdut.trk_b)=v(half) fall=2
meas tran b_p_off when v(xdut.trk_b_n)=v(half) rise=2
meas tran a_n_on when v(xdut.trk_a)=v(half) rise=2
meas tran a_p_on when v(xdut.trk_a_n)=v(half) fall=2
let a_off = max(a_n_off, a_p_off)
let b_on = min(b_n_on, b_p_on)
let b_off = max(b_n_off, b_p_off)
let a_on = min(a_n_on, a_p_on)
let gap_ab_ps = (b_on - a_off) * 1e12
let gap_ba_ps = (a_on - b_off) * 1e12
let nonoverlap_ps = min(gap_ab_ps, gap_ba_ps)
print gap_ab_ps gap_ba_ps
print nonoverlap_ps
.endc
.end
}]]
}

proc blest::decks::write {kit} {
    blest::kit::load $kit
    set spec [blest::load_data [file join $blest::root spec th.tcl] spec]
    set written {}
    foreach bench {ac step supply loop summing pedestal hold offset nonoverlap} {
        set text "[$bench $spec]"
        set path [file join $blest::root benches $kit $bench.sp]
        set lines [split $text \n]
        set text [join [linsert $lines 1 "* Generated by bin/blest decks $kit from spec/th.tcl; regenerate it rather than edit it."] \n]
        blest::write_file $path $text
        lappend written $path
    }
    return $written
}
