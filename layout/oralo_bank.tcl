# device sizes of the schematic (um); every mim is square
set drain_mim {4.30 5.86 8.10 11.33}
set gate_mim {4.03 5.48 7.57 10.56}
set fixed_drain_mim 5.30
set switch_l 0.13
set drain_finger_w 4.53
set gate_finger_w 3.97
set switch_fingers {1 2 4 8}
set driver_n_w 6.0
set driver_p_w 12.0
set raise_n_w 0.5
set raise_p_w 1.0
set pull_w 1.0
set rhigh_w 0.5
set feed_l 92
set divider_l 46

# floorplan (um), mirrored about x = 0 with the dp and gp side at negative x
set centre 20.5
set row_gap 1.5
set line_pitch 7.0
set lane_pitch 1.4
set landing [expr {$centre - 1.9}]
set trunk 6.0
set rail_end 19.0

set out [file normalize [file join [file dirname [info script]] .. build layout]]
file mkdir $out

proc grid {value} { return [expr {round($value * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x1 $x2] x2 x1 }
    if {$y1 > $y2} { lassign [list $y1 $y2] y2 y1 }
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc square {layer x y size} {
    set x [grid $x]
    set y [grid $y]
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# one via of level 1 (Via1) to 6 (TopVia2) with its two metal pads
proc via {level x y {pads 1}} {
    set cut {0 0.2 0.2 0.2 0.2 0.62 1.9}
    set bottom {0 0.3 0.4 0.4 0.4 0.82 2.0}
    set top {0 0.4 0.4 0.4 0.82 1.64 2.0}
    if {$pads} {
        square m$level $x $y [lindex $bottom $level]
        square m[expr {$level + 1}] $x $y [lindex $top $level]
    }
    square via$level $x $y [lindex $cut $level]
}

proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} { via $level $x $y }
}

proc tap {x1 x2 y} {
    set y [grid $y]
    rect psc $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
    rect psd [expr {$x1 - 0.07}] [expr {$y - 0.15}] [expr {$x2 + 0.07}] [expr {$y + 0.15}]
    rect m1 [expr {$x1 - 0.05}] [expr {$y - 0.08}] [expr {$x2 + 0.05}] [expr {$y + 0.08}]
}

proc ntap {x1 x2 y} {
    set y [grid $y]
    rect nsc $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
    rect nsd [expr {$x1 - 0.07}] [expr {$y - 0.15}] [expr {$x2 + 0.07}] [expr {$y + 0.15}]
    rect m1 [expr {$x1 - 0.05}] [expr {$y - 0.08}] [expr {$x2 + 0.05}] [expr {$y + 0.08}]
}

proc pin {name layer x y} {
    box values [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $name c $layer
    select area label
    port make
    select clear
}

# a text label without a port, which names an inner net after the schematic
proc tag {name layer x y} {
    box values [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $name c $layer
}

# device cells from the kit's generators, drawn once each
proc device {kind cell parameters} {
    cellname create $cell
    pushstack $cell
    sg13g2::${kind}_draw [dict merge [sg13g2::${kind}_defaults] $parameters]
    popstack
}

proc place {cell x y} {
    getcell $cell child 0 0 parent [grid $x]um [grid $y]um
}

proc mim {cell size} {
    device cap_cmim $cell [list w $size l $size doports 0]
}

proc switch_cell {cell width fingers} {
    device sg13_lv_nmos $cell [list w $width l $::switch_l nf $fingers guard 0 \
        conn_gates [expr {$fingers > 1}] viasrc 0 viadrn 0 viagate 0 doports 0]
}

proc inverter_cells {name n_w p_w} {
    device sg13_lv_nmos ${name}_n [list w $n_w l $::switch_l nf 1 guard 0 topc 0 botc 1 \
        viasrc 0 viadrn 0 viagate 0 doports 0]
    device sg13_lv_pmos ${name}_p [list w $p_w l $::switch_l nf 1 guard 0 topc 1 botc 0 \
        viasrc 0 viadrn 0 viagate 0 doports 0]
}

proc pull_cell {cell top} {
    device sg13_lv_nmos $cell [list w $::pull_w l $::switch_l nf 1 guard 0 topc $top botc [expr {!$top}] \
        viasrc 0 viadrn 0 viagate 0 doports 0]
}

proc rhigh_cell {cell length} {
    device rhigh $cell [list w $::rhigh_w l $length guard 0 bar 0 doports 0]
}

load oralo_bank -silent

for {set bit 0} {$bit < 4} {incr bit} {
    mim oralo_bank_drain_mim$bit [lindex $drain_mim $bit]
    mim oralo_bank_gate_mim$bit [lindex $gate_mim $bit]
    set fingers [lindex $switch_fingers $bit]
    switch_cell oralo_bank_drain_switch$bit $drain_finger_w $fingers
    switch_cell oralo_bank_gate_switch$bit $gate_finger_w $fingers
}
mim oralo_bank_fixed_drain_mim $fixed_drain_mim
inverter_cells oralo_bank_driver $driver_n_w $driver_p_w
inverter_cells oralo_bank_raise $raise_n_w $raise_p_w
pull_cell oralo_bank_pull_top 1
pull_cell oralo_bank_pull_bottom 0
rhigh_cell oralo_bank_feed $feed_l
rhigh_cell oralo_bank_divider $divider_l

# mim column and winding buses, as distances from the axis
set column_width [expr {max([tcl::mathfunc::max {*}$drain_mim], [tcl::mathfunc::max {*}$gate_mim]) + 1.2}]
set mim_inner [expr {$centre + 0.6}]
set drain_bus [expr {$centre + $column_width + 0.6}]
set gate_bus [expr {$drain_bus + 2.5}]

# lanes: drain plates, then gate plates two pitches further out
proc plate_lane {bit kind} {
    set index [expr {$bit + ($kind eq "gate" ? 5 : 0)}]
    return [expr {6.3 + $::lane_pitch * $index}]
}
proc driver_x {slot} { return [expr {($slot - 3.5) * $::lane_pitch}] }
set driver_slot {2 0 4 6}

# mos geometry, centred on the cell origin
proc contact_x {fingers index} { return [expr {($index - $fingers / 2.0) * 0.51}] }
proc diffusion_half {fingers} { return [expr {$fingers * 0.255 + 0.15}] }

# each bit's two mims sit one above the other on the lines of their switches;
# bits 2 and 0 are turned over so that drain plates face drain plates across the rows
array set upper {3 drain 2 gate 1 drain 0 gate}
proc other {kind} { return [expr {$kind eq "drain" ? "gate" : "drain"}] }
proc finger_w {kind} { return [expr {$kind eq "drain" ? $::drain_finger_w : $::gate_finger_w}] }
proc mim_size {kind bit} { return [lindex [set ::${kind}_mim] $bit] }
for {set bit 0} {$bit < 4} {incr bit} {
    set pitch($bit) [expr {max($line_pitch, ([mim_size drain $bit] + [mim_size gate $bit]) / 2 + 3.0)}]
}

# row extents, top to bottom: fixed drain, bits 3 to 0
set rows {}
lappend rows [list fixed_drain [expr {-$fixed_drain_mim / 2 - 0.6}] [expr {$fixed_drain_mim / 2 + 0.6}]]
for {set bit 3} {$bit >= 0} {incr bit -1} {
    set top $upper($bit)
    set bottom [other $top]
    set low [expr {min(-[mim_size $bottom $bit] / 2 - 0.6, -([finger_w $bottom] / 2 + 0.37))}]
    set high [expr {$pitch($bit) + max([mim_size $top $bit] / 2 + 0.6, [finger_w $top] / 2 + 0.95)}]
    lappend rows [list $bit $low $high]
}
set y 0.0
foreach row $rows {
    lassign $row name low high
    set y [expr {$y - $high}]
    set origin($name) $y
    set y [expr {$y + $low - $row_gap}]
}
set array_bottom [expr {$y + $row_gap}]
for {set bit 0} {$bit < 4} {incr bit} {
    set line_y($upper($bit),$bit) [expr {$origin($bit) + $pitch($bit)}]
    set line_y([other $upper($bit)],$bit) $origin($bit)
}

# winding buses on metal5, outside the column so that no plate crosses a winding
set drain_low [expr {$line_y(drain,0) - 1.0}]
set drain_high [expr {$origin(fixed_drain) + 1.0}]
set gate_low [expr {$line_y(gate,0) - 1.0}]
set gate_high [expr {$line_y(gate,3) + 1.0}]
foreach side {-1 1} {
    rect m5 [expr {$side * $drain_bus}] $drain_low [expr {$side * ($drain_bus + 1.5)}] $drain_high
    rect m5 [expr {$side * $gate_bus}] $gate_low [expr {$side * ($gate_bus + 1.5)}] $gate_high
}
set label_y [expr {$drain_low + 0.3}]
pin dp metal5 [expr {-$drain_bus - 0.75}] $label_y
pin dn metal5 [expr {$drain_bus + 0.75}] $label_y
set label_y [expr {$gate_low + 0.3}]
pin gp metal5 [expr {-$gate_bus - 0.75}] $label_y
pin gn metal5 [expr {$gate_bus + 0.75}] $label_y

# bottom plates out to their bus; the gate ones pass under the drain bus on metal4
proc mim_at {cell size side y winding} {
    global mim_inner drain_bus gate_bus
    place $cell [expr {$side * ($mim_inner + $size / 2)}] $y
    set plate_end [expr {$mim_inner + $size + 0.4}]
    if {$winding eq "drain"} {
        rect m5 [expr {$side * $plate_end}] [expr {$y - 1.0}] [expr {$side * ($drain_bus + 0.2)}] [expr {$y + 1.0}]
        return
    }
    rect m5 [expr {$side * $plate_end}] [expr {$y - 1.0}] [expr {$side * ($drain_bus - 0.6)}] [expr {$y + 1.0}]
    rect m4 [expr {$side * ($drain_bus - 1.1)}] [expr {$y - 0.6}] [expr {$side * ($gate_bus + 1.0)}] [expr {$y + 0.6}]
    foreach offset {-0.3 0.3} {
        via 4 [expr {$side * ($drain_bus - 0.9)}] [expr {$y + $offset}]
        via 4 [expr {$side * ($gate_bus + 0.75)}] [expr {$y + $offset}]
    }
}

# a top plate led across the axis onto a tab of the far bottom plate
proc crossing {cell size winding y_centre band} {
    global centre mim_inner
    foreach side {-1 1} {
        set centre_x [expr {$side * ($mim_inner + $size / 2)}]
        mim_at $cell $size $side $y_centre $winding
        set y [expr {$y_centre + $side * $band}]
        set stop [expr {-$side * ($centre - 0.84)}]
        rect m6 $centre_x [expr {$y - 0.82}] $stop [expr {$y + 0.82}]
        rect m5 [expr {-$side * ($centre - 2.2)}] [expr {$y - 0.82}] [expr {-$side * ($centre + 0.2)}] [expr {$y + 0.82}]
        via 5 [expr {-$side * ($centre - 1.66)}] $y
    }
}
crossing oralo_bank_fixed_drain_mim $fixed_drain_mim drain $origin(fixed_drain) -1.64

# one diffusion up to its bar; no full-height metal2 strap, which would couple the plates
proc reach_bar {x y} {
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    via 1 $x $y 0
    via 2 $x $y 0
}
proc line {bit kind y} {
    global landing trunk pull_w
    set fingers [lindex $::switch_fingers $bit]
    set width [finger_w $kind]
    set cell oralo_bank_${kind}_switch$bit
    set half [diffusion_half $fingers]
    set offset [expr {0.5 + $half}]
    place $cell [expr {-$offset}] $y
    place $cell $offset $y

    # halves end for end: the outer diffusions of the left half take the n plate
    set bar [expr {$width / 4}]
    set p_y [expr {$y + $bar}]
    set n_y [expr {$y - $bar}]
    set end [expr {$offset + [contact_x $fingers $fingers] + 0.2}]
    rect m3 [expr {-$landing}] [expr {$p_y - 0.25}] $end [expr {$p_y + 0.25}]
    rect m3 [expr {-$end}] [expr {$n_y - 0.25}] $landing [expr {$n_y + 0.25}]
    tag $kind${bit}p metal3 0 $p_y
    tag $kind${bit}n metal3 0 $n_y
    for {set index 0} {$index <= $fingers} {incr index} {
        set x [contact_x $fingers $index]
        if {$index % 2 == 0} {
            reach_bar [expr {-$offset + $x}] $n_y
            reach_bar [expr {$offset + $x}] $p_y
        } else {
            reach_bar [expr {-$offset + $x}] $p_y
            reach_bar [expr {$offset + $x}] $n_y
        }
    }

    # plates down to their lanes
    via 3 [expr {-[plate_lane $bit $kind]}] $p_y
    via 3 [plate_lane $bit $kind] $n_y
    foreach side {-1 1} bar_y [list $p_y $n_y] {
        set x [expr {$side * $landing}]
        rect m4 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $bar_y
        via 3 $x $bar_y
        stack $x $y 4 6
    }

    # gates joined along the top contact row and lifted to the switch lane
    set lane [driver_x [lindex $::driver_slot $bit]]
    set gate_y [expr {$y + $width / 2 + 0.22}]
    set left [expr {-$offset + [contact_x $fingers 0.5] - 0.13}]
    set right [expr {-$left}]
    rect m1 [expr {min($left, $lane - 0.13)}] [expr {$gate_y - 0.08}] [expr {max($right, $lane + 0.13)}] [expr {$gate_y + 0.08}]
    set foot_y [expr {$y - $width / 2 - 0.22}]
    rect m1 $left [expr {$foot_y - 0.08}] $right [expr {$foot_y + 0.08}]
    set lift [expr {$y + $width / 2 + 0.75}]
    rect m1 [expr {$lane - 0.13}] $gate_y [expr {$lane + 0.13}] $lift
    stack $lane $lift 1 4

    # plate pull-downs on the vss trunks, gated from the nearer row
    foreach side {-1 1} bar_y [list $p_y $n_y] row_y [list $gate_y $foot_y] end {top bottom} {
        set x [expr {$side * ($trunk - 0.255)}]
        place oralo_bank_pull_$end $x [expr {$bar_y - $side * 0.095}]
        via 1 [expr {$side * $trunk}] $bar_y 0
        reach_bar [expr {$side * ($trunk - 0.51)}] $bar_y
        set pad_y [expr {$bar_y - $side * ($pull_w / 2 + 0.22)}]
        rect m1 [expr {$x - 0.13}] $pad_y [expr {$x + 0.13}] [expr {$row_y - $side * 0.08}]
        rect m1 $x [expr {$row_y - 0.08}] [expr {$side * $offset}] [expr {$row_y + 0.08}]
    }
    return $lift
}

# switched bits
for {set bit 0} {$bit < 4} {incr bit} {
    set y_gate $line_y(gate,$bit)
    set y_drain $line_y(drain,$bit)

    # top plates in to the landings on topmetal1
    foreach side {-1 1} {
        mim_at oralo_bank_drain_mim$bit [mim_size drain $bit] $side $y_drain drain
        mim_at oralo_bank_gate_mim$bit [mim_size gate $bit] $side $y_gate gate
        foreach y [list $y_drain $y_gate] {
            rect m6 [expr {$side * ($landing - 0.82)}] [expr {$y - 0.82}] \
                [expr {$side * ($mim_inner + 0.7)}] [expr {$y + 0.82}]
        }
    }

    set lift($bit) [expr {max([line $bit drain $y_drain], [line $bit gate $y_gate])}]

    # substrate ties between the lines
    set tie_y [expr {$origin($bit) + $pitch($bit) / 2}]
    tap [expr {-$trunk - 0.2}] [expr {$trunk + 0.2}] $tie_y
    via 1 -$trunk $tie_y
    via 1 $trunk $tie_y
}

# drivers: a strong inverter onto the switch gates, a small one for the plate bias
set vss_y [expr {$array_bottom - 3.0}]
set n_top [expr {$vss_y - 0.8}]
set p_top [expr {$n_top - $driver_n_w - 4.0}]
set vdd_y [expr {$p_top - $driver_p_w - 0.8}]
tap -$rail_end $rail_end $vss_y
rect m1 -$rail_end [expr {$vss_y - 0.2}] $rail_end [expr {$vss_y + 0.2}]
ntap -5.8 5.8 $vdd_y
rect m1 -5.8 [expr {$vdd_y - 0.2}] 5.8 [expr {$vdd_y + 0.2}]
rect nwell -6.3 [expr {$vdd_y - 0.65}] 6.3 [expr {$p_top + 0.5}]
pin vss metal1 [expr {-$rail_end + 0.5}] $vss_y
pin vdd metal1 -5.0 $vdd_y
foreach side {-1 1} {
    rect m2 [expr {$side * $trunk - 0.15}] $vss_y [expr {$side * $trunk + 0.15}] $lift(3)
    via 1 [expr {$side * $trunk}] $vss_y
}

set gap_top [expr {$n_top - $driver_n_w - 0.6}]
proc inverter {cell_name slot n_w p_w} {
    global n_top p_top vss_y vdd_y
    set drain [driver_x $slot]
    set gate [expr {$drain - 0.255}]
    set source [expr {$drain - 0.51}]
    # the generator centres its extent, so a gate contact on one side only moves
    # the channel 0.095 um away from that contact
    place ${cell_name}_n $gate [expr {$n_top - $n_w / 2 - 0.095}]
    place ${cell_name}_p $gate [expr {$p_top - $p_w / 2 + 0.095}]
    rect m1 [expr {$source - 0.13}] [expr {$n_top - $n_w / 2}] [expr {$source + 0.13}] $vss_y
    rect m1 [expr {$source - 0.13}] [expr {$p_top - $p_w / 2}] [expr {$source + 0.13}] $vdd_y
    rect m1 [expr {$gate - 0.13}] [expr {$p_top + 0.14}] [expr {$gate + 0.13}] [expr {$n_top - $n_w - 0.14}]
    via 1 $drain [expr {$n_top - $n_w / 2}]
    via 1 $drain [expr {$p_top - $p_w / 2}]
    rect m2 [expr {$drain - 0.15}] [expr {$p_top - $p_w / 2}] [expr {$drain + 0.15}] [expr {$n_top - $n_w / 2}]
}

set bank_top [expr {$vdd_y - 2.5}]
for {set bit 0} {$bit < 4} {incr bit} {
    set slot [lindex $driver_slot $bit]
    inverter oralo_bank_driver $slot $driver_n_w $driver_p_w
    inverter oralo_bank_raise [expr {$slot + 1}] $raise_n_w $raise_p_w
    set drain [driver_x $slot]
    set raise [driver_x [expr {$slot + 1}]]

    # switch line up to its lane
    set lane_foot [expr {$vss_y + 0.8}]
    rect m2 [expr {$drain - 0.15}] [expr {$n_top - $driver_n_w / 2}] [expr {$drain + 0.15}] $lane_foot
    stack $drain $lane_foot 2 4
    rect m4 [expr {$drain - 0.2}] $lane_foot [expr {$drain + 0.2}] $lift($bit)
    tag switch$bit metal4 $drain [expr {$lane_foot + 0.5}]

    # switch line into the small inverter
    set link_y [expr {$p_top + 0.8}]
    rect m2 $drain [expr {$link_y - 0.2}] [expr {$drain + 0.5}] [expr {$link_y + 0.2}]
    via 1 [expr {$drain + 0.3}] $link_y
    rect m1 [expr {$drain + 0.3}] [expr {$link_y - 0.08}] [expr {$raise - 0.255}] [expr {$link_y + 0.08}]

    # code input
    set code_y [expr {$gap_top - 0.6 * $bit}]
    set tap_x [expr {$drain - 0.755}]
    rect m1 $tap_x [expr {$code_y - 0.08}] [expr {$drain - 0.255}] [expr {$code_y + 0.08}]
    stack $tap_x $code_y 1 3
    rect m3 [expr {-$rail_end - 1.0}] [expr {$code_y - 0.15}] $tap_x [expr {$code_y + 0.15}]
    pin code$bit metal3 [expr {-$rail_end - 0.8}] $code_y

    # plate bias down into the bank
    rect m2 [expr {$raise - 0.15}] $bank_top [expr {$raise + 0.15}] [expr {$p_top - $raise_p_w / 2}]
    tag raise$bit metal2 $raise [expr {$bank_top + 0.3}]
}

# vss shield between the drain and the gate lanes
foreach side {-1 1} {
    set x [expr {$side * [plate_lane 4 drain]}]
    rect m4 [expr {$x - 0.2}] $bank_top [expr {$x + 0.2}] $lift(3)
    stack $x $vss_y 1 4
}

# bank: plate feeds under their lanes, each divider in one column
set feed_bottom [expr {$bank_top - $feed_l - 0.56}]
set divider_join [expr {$bank_top - $divider_l - 0.56}]
set divider_foot [expr {$divider_join - 1.0 - $divider_l - 0.56}]
proc bias_y {bit} { return [expr {$::feed_bottom - 0.85 - 0.7 * $bit}] }
set vss_bus [expr {[bias_y 3] - 0.9}]

for {set bit 0} {$bit < 4} {incr bit} {
    foreach kind {drain gate} {
        foreach side {-1 1} {
            set x [expr {$side * [plate_lane $bit $kind]}]
            place oralo_bank_feed $x [expr {$bank_top - $feed_l / 2 - 0.28}]
            set y_line $line_y($kind,$bit)
            set width [finger_w $kind]
            rect m4 [expr {$x - 0.2}] $bank_top [expr {$x + 0.2}] [expr {$y_line - $side * $width / 4}]
            stack $x $bank_top 2 4
            rect m2 [expr {$x - 0.15}] [bias_y $bit] [expr {$x + 0.15}] $feed_bottom
            via 2 $x [bias_y $bit]
        }
    }

    set x [driver_x [expr {[lindex $driver_slot $bit] + 1}]]
    set drop [expr {$x + 0.7}]
    place oralo_bank_divider $x [expr {$bank_top - $divider_l / 2 - 0.28}]
    place oralo_bank_divider $x [expr {$divider_join - 1.0 - $divider_l / 2 - 0.28}]
    set joint [expr {$divider_join - 0.5}]
    rect m2 [expr {$x - 0.2}] [expr {$divider_join - 1.2}] [expr {$drop + 0.15}] [expr {$divider_join + 0.2}]
    rect m2 [expr {$drop - 0.15}] [bias_y $bit] [expr {$drop + 0.15}] $joint
    via 2 $drop [bias_y $bit]
    rect m2 [expr {$x - 0.15}] $vss_bus [expr {$x + 0.15}] $divider_foot
    via 2 $x $vss_bus
    rect m3 [expr {-[plate_lane 3 gate] - 0.3}] [expr {[bias_y $bit] - 0.2}] \
        [expr {[plate_lane 3 gate] + 0.3}] [expr {[bias_y $bit] + 0.2}]
    tag bias$bit metal3 0 [bias_y $bit]
}
rect m3 [expr {-$rail_end - 0.2}] [expr {$vss_bus - 0.2}] [expr {$rail_end + 0.2}] [expr {$vss_bus + 0.2}]
foreach side {-1 1} {
    set x [expr {$side * $rail_end}]
    rect m2 [expr {$x - 0.15}] $vss_bus [expr {$x + 0.15}] $vss_y
    via 1 $x $vss_y
    via 2 $x $vss_bus
}

select top cell
puts "oralo_bank size: [box width] x [box height]"
gds write $out/oralo_bank.magic.gds
quit -noprompt
