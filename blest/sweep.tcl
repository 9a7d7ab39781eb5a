namespace eval blest::sweep {
    variable width 5                                 ;# um, every swept device
    variable step 0.02                               ;# V, Vgs grid
    variable drains {0.05 0.1 0.2 0.3 0.45 0.6 0.9 1.2}  ;# V, plus vdd/2 and vdd
    variable bulks {0 0.3 0.6 0.9 1.2 1.6}               ;# V, source above bulk
    variable probes {id gm gds cgg cgb cgso cgdo cgbo vth capbd}
    variable resistor_lengths {10 20}                ;# um
    variable capacitor_sides {10 30}                 ;# um, square plates
}

# SWEEP
# Every device at every corner of the kit, into build/KIT/tables.

proc blest::sweep::run {kit {workers 2}} {
    set entry [blest::kit::load $kit]
    set devices [dict keys [dict get $entry devices]]
    set corners [dict keys [dict get $entry corners]]
    return [sweep $kit [file join $blest::table::build $kit] $devices $corners $workers]
}

# All ngspice runs go first and the tables are written only when every run
# has passed, so a failed sweep leaves the previous tables in place.
proc blest::sweep::sweep {kit folder devices corners {workers 2}} {
    set entry [blest::kit::load $kit]
    foreach device $devices {
        if {![dict exists $entry devices $device]} {
            blest::fail "kit $kit has no device $device"
        }
        foreach key {model type lengths} {
            if {![dict exists $entry devices $device $key]} {
                blest::fail "kit $kit: device $device has no $key"
            }
        }
    }
    foreach corner $corners {
        if {![dict exists $entry corners $corner]} {
            blest::fail "kit $kit has no corner $corner"
        }
    }

    # decks
    # The mismatch decks are the longest, so they start first.
    set jobs {}
    set parts {}
    set seeds [blest::mismatch::seeds [dict keys [dict get $entry devices]]]
    if {$blest::mismatch::corner in $corners} {
        foreach device $devices {
            set run [file join $folder sweep mismatch.$device]
            file delete -force $run
            lappend jobs [list $run [blest::mismatch::deck $device [dict get $seeds $device]]]
            lappend parts [list mismatch $device $blest::mismatch::corner $run]
        }
    }
    foreach corner $corners {
        foreach device $devices {
            set run [file join $folder sweep $device.$corner]
            file delete -force $run
            lappend jobs [list $run [device_deck $device $corner]]
            lappend parts [list device $device $corner $run]
        }
        set run [file join $folder sweep passives.$corner]
        file delete -force $run
        lappend jobs [list $run [passive_deck $corner]]
        lappend parts [list passives {} $corner $run]
    }

    set logs [blest::spice::run_many $jobs $workers]

    # tables
    set texts [dict create]
    set passives [dict create]
    set mismatch [dict create]
    foreach part $parts log $logs {
        lassign $part kind device corner run
        switch -- $kind {
            device {
                set table [device_table $device $corner $run]
                set path [file join $folder tables $device.$corner.tcl]
                dict set texts $path [blest::table::text $table table "bin/blest sweep $kit"]
            }
            mismatch {
                set points [blest::mismatch::points $device $log]
                set law [blest::mismatch::fit $device $points]
                dict set mismatch $device \
                    [blest::mismatch::entry $device [dict get $seeds $device] $points $law]
            }
            passives {
                dict set passives $corner [passive_values $corner $log]
            }
        }
    }
    set record [dict create \
        kit $kit \
        resistor [dict get $entry resistor model] \
        resistor_width [dict get $entry resistor width] \
        capacitor [dict get $entry capacitor model] \
        units {sheet_resistance ohm/sq end_resistance ohm mim_density fF/um2 mim_dw um} \
        corners $passives]
    dict set texts [file join $folder tables passives.tcl] \
        [blest::table::text $record passives "bin/blest sweep $kit"]
    if {[dict size $mismatch] > 0} {
        dict set texts [file join $folder tables mismatch.tcl] \
            [blest::table::text [blest::mismatch::record $kit $mismatch] mismatch "bin/blest sweep $kit"]
    }

    dict for {path text} $texts {
        blest::write_file $path $text
    }
    return [dict keys $texts]
}

# DEVICE DECK
# The lengths sit side by side on shared gate, drain and bulk sources, so one
# DC sweep covers all of them.  The source is the ground node.  A PMOS gets
# negative gate and drain voltages and a positive bulk.

proc blest::sweep::device_deck {device corner} {
    variable width
    variable step
    variable probes
    set entry [blest::kit::get devices $device]
    set model [dict get $entry model]
    set sign [expr {[dict get $entry type] eq "p" ? -1 : 1}]
    set fields [blest::kit::get corners $corner]
    set vdd [dict get $fields vdd]

    set lines [list "* $device sweep at $corner" \
        [blest::kit::model_lines $corner] \
        ".temp [dict get $fields temp]" ""]
    set saves {}
    set index 0
    foreach length [dict get $entry lengths] {
        incr index
        lappend lines "xm$index d g 0 b $model w=$width l=$length nf=1 [junction_fields]"
        set names {}
        foreach probe $probes {
            lappend names [probe $model $index $probe]
        }
        lappend saves "+ [join $names]"
    }
    lappend lines "vg g 0 0" "vd d 0 0" "vb b 0 0" "" ".control" \
        "set probes = (" {*}$saves "+ )" \
        "save \$probes" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "option numdgt=7"

    set stop [blest::format_number [expr {$sign * $vdd}]]
    set increment [blest::format_number [expr {$sign * $step}]]
    foreach vsb [bulk_grid] {
        lappend lines "alter vb dc = [blest::format_number [expr {-$sign * $vsb}]]"
        foreach vds [drain_grid $vdd] {
            lappend lines "alter vd dc = [blest::format_number [expr {$sign * $vds}]]" \
                "dc vg 0 $stop $increment" \
                "wrdata [data_file $vds $vsb] \$probes" \
                "destroy all"
        }
    }
    lappend lines ".endc" ".end" ""
    return [join $lines \n]
}

# The drain of a swept device is one end strip of the kit's generator, so
# capbd over its area gives the junction capacitance per um2 of a drawn
# strip, its sidewalls included.
proc blest::sweep::junction_fields {} {
    variable width
    set end [dict get [blest::kit::get diffusion] end]
    set area [blest::format_number [expr {$width * $end}]]
    set perimeter [blest::format_number [expr {2 * ($width + $end)}]]
    return "ad=$area as=$area pd=$perimeter ps=$perimeter"
}

proc blest::sweep::probe {model index name} {
    return "@m.xm$index.m$model\[$name\]"
}

proc blest::sweep::drain_grid {vdd} {
    variable drains
    set grid $drains
    lappend grid [expr {$vdd / 2.0}] $vdd
    set canonical {}
    foreach value $grid {
        lappend canonical [blest::format_number $value]
    }
    return [lsort -real -unique $canonical]
}

proc blest::sweep::bulk_grid {} {
    variable bulks
    return $bulks
}

proc blest::sweep::vgs_grid {vdd} {
    variable step
    set count [expr {round($vdd / $step)}]
    set grid {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend grid [blest::format_number [expr {$index * $step}]]
    }
    return $grid
}

proc blest::sweep::data_file {vds vsb} {
    return vds$vds.vsb$vsb.dat
}

# DEVICE TABLE
# Cgg adds the overlap capacitances to the intrinsic one, because BSIM4's cgg
# leaves them out and at L = 0.15 um they are about 40 % of the total.

proc blest::sweep::device_table {device corner run} {
    variable width
    variable probes
    set entry [blest::kit::get devices $device]
    set model [dict get $entry model]
    set lengths [dict get $entry lengths]
    set fields [blest::kit::get corners $corner]
    set vdd [dict get $fields vdd]
    set vgs [vgs_grid $vdd]
    set pi [expr {acos(-1)}]

    set curves [dict create]
    foreach vsb [bulk_grid] {
        foreach vds [drain_grid $vdd] {
            set file [file join $run [data_file $vds $vsb]]
            set names {}
            set index 0
            foreach length $lengths {
                incr index
                foreach probe $probes {
                    lappend names [probe $model $index $probe]
                }
            }
            set columns [read_data $file $names $vgs]

            set index 0
            foreach length $lengths {
                incr index
                set curve [dict create gm_id {} id_w {} ft {} gds_id {} vth {} cgg_w {} cov_w {} cgb_w {} cj_a {}]
                set area [expr {$width * [dict get [blest::kit::get diffusion] end]}]
                foreach probe $probes {
                    set column($probe) [dict get $columns [probe $model $index $probe]]
                }
                foreach sweep [dict get $columns sweep] id $column(id) gm $column(gm) \
                        gds $column(gds) cgg $column(cgg) cgb $column(cgb) cgso $column(cgso) \
                        cgdo $column(cgdo) cgbo $column(cgbo) vth $column(vth) capbd $column(capbd) {
                    set id [expr {abs($id)}]
                    if {$id <= 0} {
                        blest::fail "$file: no drain current for l=$length at vgs=$sweep"
                    }
                    set total [expr {$cgg + $cgso + $cgdo + $cgbo}]
                    if {$gm <= 0 || $total <= 0 || $capbd <= 0} {
                        blest::fail "$file: gm $gm, gate capacitance $total and junction\
                            capacitance $capbd for l=$length at vgs=$sweep"
                    }
                    dict lappend curve gm_id [blest::table::number [expr {$gm / $id}]]
                    dict lappend curve id_w [blest::table::number [expr {$id / $width}]]
                    dict lappend curve ft [blest::table::number [expr {$gm / (2 * $pi * $total)}]]
                    dict lappend curve gds_id [blest::table::number [expr {$gds / $id}]]
                    dict lappend curve vth [blest::table::number [expr {abs($vth)}]]
                    dict lappend curve cgg_w [blest::table::number [expr {$total / $width}]]
                    dict lappend curve cov_w [blest::table::number [expr {$cgdo / $width}]]
                    # Gate-bulk capacitance vanishes in strong inversion; a zeptofarad
                    # floor keeps it on the logarithmic scale of the look-up.
                    dict lappend curve cgb_w [blest::table::number [expr {max(abs($cgb) + $cgbo, 1e-21) / $width}]]
                    dict lappend curve cj_a [blest::table::number [expr {$capbd / $area}]]
                }
                dict set curves [list $length $vds $vsb] $curve
            }
        }
    }

    return [dict create \
        kit [blest::kit::get name] \
        device $device \
        model $model \
        type [dict get $entry type] \
        corner $corner \
        temp [dict get $fields temp] \
        vdd $vdd \
        width $width \
        units {vgs V vds V vsb V gm_id 1/V id_w A/um ft Hz gds_id 1/V vth V cgg_w F/um cov_w F/um cgb_w F/um cj_a F/um2} \
        lengths $lengths \
        vds [drain_grid $vdd] \
        vsb [bulk_grid] \
        vgs $vgs \
        curves $curves]
}

# A wrdata file with one scale column and a header of vector names.  Every
# row must hold numbers only and the sweep must land on the Vgs grid.
proc blest::sweep::read_data {file names grid} {
    if {![file readable $file]} {
        blest::fail "ngspice wrote no $file"
    }
    set lines [split [string trim [blest::read_file $file]] \n]
    set header [lrange [lindex $lines 0] 1 end]
    if {$header ne [lrange $names 0 end]} {
        blest::fail "$file: unexpected columns '[lindex $lines 0]'"
    }
    set data [lrange $lines 1 end]
    if {[llength $data] != [llength $grid]} {
        blest::fail "$file: [llength $data] rows, expected [llength $grid]"
    }
    set columns [dict create sweep {}]
    foreach name $names {
        dict set columns $name {}
    }
    set number 1
    foreach line $data {
        incr number
        if {[llength $line] != [llength $names] + 1} {
            blest::fail "$file line $number: [llength $line] fields, expected [expr {[llength $names] + 1}]"
        }
        foreach value $line {
            if {![string is double -strict $value] || $value != $value} {
                blest::fail "$file line $number: '$value' is not a number"
            }
        }
        set sweep [expr {abs([lindex $line 0])}]
        if {abs($sweep - [lindex $grid $number-2]) > 1e-6} {
            blest::fail "$file line $number: gate at $sweep V, off the grid"
        }
        dict lappend columns sweep $sweep
        foreach name $names value [lrange $line 1 end] {
            dict lappend columns $name $value
        }
    }
    return $columns
}

# PASSIVES
# Two resistor lengths give the sheet resistance per drawn square and the
# resistance of both heads.  Two square MIM plates give the area density and
# the amount (mim_dw) that the model adds to both drawn w and l.

proc blest::sweep::passive_deck {corner} {
    variable resistor_lengths
    variable capacitor_sides
    set resistor [blest::kit::get resistor model]
    set capacitor [blest::kit::get capacitor model]
    set fields [blest::kit::get corners $corner]

    set lines [list "* passives at $corner" \
        [blest::kit::model_lines $corner] \
        ".temp [dict get $fields temp]" ""]
    set index 0
    foreach length $resistor_lengths {
        incr index
        lappend lines "xr$index r$index 0 0 $resistor l=$length" "vr$index r$index 0 0.1"
    }
    set index 0
    foreach side $capacitor_sides {
        incr index
        lappend lines "xc$index c$index 0 $capacitor w=$side l=$side" "vc$index c$index 0 dc 0 ac 1"
    }
    lappend lines "" ".control" "op"
    set prints {}
    set index 0
    foreach length $resistor_lengths {
        incr index
        lappend lines "let resistance_$index = abs(0.1 / i(vr$index))"
        lappend prints resistance_$index
    }
    lappend lines "print [join $prints]" "ac lin 1 1meg 1meg"
    set prints {}
    set index 0
    foreach side $capacitor_sides {
        incr index
        lappend lines "let capacitance_$index = abs(i(vc$index)) / (2 * pi * 1e6)"
        lappend prints capacitance_$index
    }
    lappend lines "print [join $prints]" ".endc" ".end" ""
    return [join $lines \n]
}

proc blest::sweep::passive_values {corner log} {
    variable resistor_lengths
    variable capacitor_sides
    set values [blest::spice::values $log]
    foreach name {resistance_1 resistance_2 capacitance_1 capacitance_2} {
        if {![dict exists $values $name]} {
            blest::fail "passives at $corner: ngspice printed no $name"
        }
    }
    set width [blest::kit::get resistor width]
    lassign $resistor_lengths short long
    lassign $capacitor_sides small large
    dict with values {}

    set sheet [expr {($resistance_2 - $resistance_1) * $width / ($long - $short)}]
    set ends [expr {$resistance_1 - $sheet * $short / $width}]
    set root [expr {(sqrt($capacitance_2) - sqrt($capacitance_1)) / ($large - $small)}]
    set density [expr {$root * $root}]
    set growth [expr {sqrt($capacitance_1 / $density) - $small}]
    if {$sheet <= 0 || $density <= 0} {
        blest::fail "passives at $corner: sheet resistance $sheet, MIM density $density"
    }
    return [dict create \
        temp [blest::kit::get corners $corner temp] \
        sheet_resistance [blest::table::number $sheet] \
        end_resistance [blest::table::number $ends] \
        mim_density [blest::table::number [expr {$density * 1e15}]] \
        mim_dw [blest::table::number $growth]]
}
