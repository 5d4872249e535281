# device sizes, as in circuits/oralo_pair.sp (um)
set nmos_w 2.25
set nmos_fingers 8
set pmos_w 1.9
set pmos_fingers 38
set nmos_l 0.13
set pmos_l 0.18
set dummy_fingers 2
set couple_mim 14
set damp_mim 27
set bias_w 0.5
set top_l 38.4
set bottom_l 9.6
set gate_l 16.3
set damp_w 1.0
set damp_l 1.7

# floorplan (um), mirrored about x = 0 with the dp side at negative x
# the generator's contact columns sit at the channel length plus 0.38 um
set pitch(sg13_lv_nmos) [expr {$nmos_l + 0.38}]
set pitch(sg13_lv_pmos) [expr {$pmos_l + 0.38}]
set diffusion_gap 0.5
set rail_gap 1.0
set gate_bus_w 0.6
set drain_bus_w 0.8
set bus_space 0.5
set row_space 2.0
set mim_space 1.5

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
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# one via of level 1 (Via1) to 5 (TopVia1) with its two metal pads; a pad of 0 leaves
# that metal to the wire already there
proc via {level x y {bottom 0.4} {top 0.4}} {
    set cut {0 0.2 0.2 0.2 0.2 0.62}
    if {$level == 5} { lassign {0.82 1.64} bottom top }
    if {$bottom > 0} { square m$level $x $y $bottom }
    if {$top > 0} { square m[expr {$level + 1}] $x $y $top }
    square via$level $x $y [lindex $cut $level]
}

proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} { via $level $x $y }
}

proc hline {layer x1 x2 y width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vline {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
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

proc place {cell x y {orient 0}} {
    getcell $cell $orient child 0 0 parent [grid $x]um [grid $y]um
}

# gate contacts on one side only, side 1 putting them above the channel; the generator
# counts its drains from the left end, and only the columns that leave on metal2 get vias
proc mos_cell {kind cell width length fingers side {via_even 0} {via_odd 0}} {
    device $kind $cell [list w $width l $length nf $fingers guard 0 \
        topc [expr {$side > 0}] botc [expr {$side < 0}] conn_gates 1 viagate 0 \
        viadrn $via_even viasrc $via_odd doports 0]
}

proc res_cell {cell width length} {
    device rppd $cell [list w $width l $length guard 0 bar 0 doports 0]
}

load oralo_pair -silent
set group_n [expr {$nmos_fingers / 2}]
set group_p [expr {$pmos_fingers / 2}]
mos_cell sg13_lv_nmos oralo_pair_nmos $nmos_w $nmos_l $group_n 1 0 100
mos_cell sg13_lv_nmos oralo_pair_nmos_dummy $nmos_w $nmos_l $dummy_fingers -1
mos_cell sg13_lv_pmos oralo_pair_pmos $pmos_w $pmos_l $group_p -1 100 0
mos_cell sg13_lv_pmos oralo_pair_pmos_dummy $pmos_w $pmos_l $dummy_fingers 1
device cap_cmim oralo_pair_couple_mim [list w $couple_mim l $couple_mim doports 0]
device cap_cmim oralo_pair_damp_mim [list w $damp_mim l $damp_mim doports 0]
res_cell oralo_pair_top_res $bias_w $top_l
res_cell oralo_pair_bottom_res $bias_w $bottom_l
res_cell oralo_pair_gate_res $bias_w $gate_l
res_cell oralo_pair_damp_res $damp_w $damp_l
load oralo_pair -silent

# generator geometry: contact columns at the finger pitch, the channel 0.095 um
# off the cell origin away from the gate contacts
proc diffusion_half {fingers pitch} { return [expr {$fingers * $pitch / 2.0 + 0.15}] }
proc contact_x {fingers index pitch} { return [expr {($index - $fingers / 2.0) * $pitch}] }

# a row of groups, left to right: {cell fingers flip net}, centred on x = 0
proc row_layout {pitch groups} {
    set width [expr {$::diffusion_gap * ([llength $groups] - 1)}]
    foreach group $groups { set width [expr {$width + 2 * [diffusion_half [lindex $group 1] $pitch]}] }
    set x [expr {-$width / 2.0}]
    set placed {}
    foreach group $groups {
        set half [diffusion_half [lindex $group 1] $pitch]
        lappend placed [concat [expr {$x + $half}] $group]
        set x [expr {$x + 2 * $half + $::diffusion_gap}]
    }
    return [list [expr {$width / 2.0}] $placed]
}

lassign [row_layout $pitch(sg13_lv_nmos) [list \
    [list oralo_pair_nmos_dummy $dummy_fingers 1 vss] \
    [list oralo_pair_nmos $group_n 1 a] [list oralo_pair_nmos $group_n 1 b] \
    [list oralo_pair_nmos $group_n -1 b] [list oralo_pair_nmos $group_n -1 a] \
    [list oralo_pair_nmos_dummy $dummy_fingers 1 vss]]] nmos_half nmos_row
lassign [row_layout $pitch(sg13_lv_pmos) [list \
    [list oralo_pair_pmos_dummy $dummy_fingers 1 vtop] \
    [list oralo_pair_pmos $group_p 1 a] [list oralo_pair_pmos $group_p 1 b] \
    [list oralo_pair_pmos $group_p -1 b] [list oralo_pair_pmos $group_p -1 a] \
    [list oralo_pair_pmos_dummy $dummy_fingers 1 vtop]]] pmos_half pmos_row

# heights: nmos channel at y = 0, then gp gn dn dp pgp pgn buses, then the pmos channel
set nmos_h [expr {$nmos_w / 2.0}]
set pmos_h [expr {$pmos_w / 2.0}]
set gate_pitch [expr {$gate_bus_w + $bus_space}]
set mixed_pitch [expr {($gate_bus_w + $drain_bus_w) / 2.0 + $bus_space}]
set drain_pitch [expr {$drain_bus_w + $bus_space}]
set bus(gp) [expr {$nmos_h + 0.3 + $bus_space}]
set bus(gn) [expr {$bus(gp) + $gate_pitch}]
set bus(dn) [expr {$bus(gn) + $mixed_pitch}]
set bus(dp) [expr {$bus(dn) + $drain_pitch}]
set bus(pgp) [expr {$bus(dp) + $mixed_pitch}]
set bus(pgn) [expr {$bus(pgp) + $gate_pitch}]
set pmos_y [expr {$bus(pgn) + $bus_space + 0.3 + $pmos_h}]
set vss_y [expr {-$nmos_h - $rail_gap}]
set vtop_y [expr {$pmos_y + $pmos_h + $rail_gap}]
set band_y [expr {($bus(gp) + $bus(pgn)) / 2.0}]
set bus_width [dict create gp $gate_bus_w gn $gate_bus_w pgp $gate_bus_w pgn $gate_bus_w \
    dp $drain_bus_w dn $drain_bus_w]

# stacks up to the coupling mims sit just outside the pmos well
set stack_x [expr {$pmos_half + 0.31 + 1.0}]
set plate_edge [expr {$stack_x + 0.41 + 0.5}]
set couple_x [expr {$plate_edge + 0.6 + $couple_mim / 2.0}]

# nmos row: sources down to the vss rail, drains up on metal2, gates up on metal1
set nmos_gate [dict create a gn b gp]
set nmos_drain [dict create a dp b dn]
set reach [dict create gp 0 gn 0 pgp 0 pgn 0 dp 0 dn 0]
proc widen {net x} {
    global reach
    dict set reach $net [expr {max([dict get $reach $net], abs($x))}]
}

foreach group $nmos_row {
    lassign $group x cell fingers flip net
    set bottom [expr {-$nmos_h + 0.07}]
    if {$net eq "vss"} {
        # dummy: gate, drain and source all on the rail
        place $cell $x -0.095
        set half [diffusion_half $fingers $pitch(sg13_lv_nmos)]
        rect m1 [expr {$x - $half + 0.02}] $vss_y [expr {$x + $half - 0.02}] [expr {$bottom + 0.3}]
        continue
    }
    place $cell $x 0.095
    for {set index 0} {$index <= $fingers} {incr index} {
        set cx [expr {$x + [contact_x $fingers $index $pitch(sg13_lv_nmos)]}]
        if {$index % 2 == 0} {
            vline m1 $cx $vss_y [expr {$bottom + 0.1}] 0.3
        } else {
            set target [dict get $nmos_drain $net]
            vline m2 $cx [expr {$nmos_h - 0.05}] [expr {$bus($target) + 0.15}] 0.2
            via 2 $cx $bus($target) 0 0
            widen $target $cx
        }
    }
    set target [dict get $nmos_gate $net]
    vline m1 $x [expr {$nmos_h + 0.2}] [expr {$bus($target) + 0.2}] 0.26
    via 1 $x $bus($target) 0 0
    rect m2 [expr {$x - 0.15}] [expr {$bus($target) - 0.25}] [expr {$x + 0.15}] [expr {$bus($target) + 0.25}]
    via 2 $x $bus($target) 0 0
    widen $target $x
}

# pmos row: sources up to the vtop rail, drains down on metal4, gates down on metal1
set pmos_gate [dict create a pgn b pgp]
set pmos_drain [dict create a dp b dn]
foreach group $pmos_row {
    lassign $group x cell fingers flip net
    set top [expr {$pmos_y + $pmos_h - 0.07}]
    if {$net eq "vtop"} {
        place $cell $x [expr {$pmos_y + 0.095}]
        set half [diffusion_half $fingers $pitch(sg13_lv_pmos)]
        rect m1 [expr {$x - $half + 0.02}] [expr {$top - 0.3}] [expr {$x + $half - 0.02}] $vtop_y
        continue
    }
    place $cell $x [expr {$pmos_y - 0.095}] [expr {$flip > 0 ? 0 : "h"}]
    for {set index 0} {$index <= $fingers} {incr index} {
        set cx [expr {$x + $flip * [contact_x $fingers $index $pitch(sg13_lv_pmos)]}]
        if {$index % 2 == 1} {
            vline m1 $cx [expr {$top - 0.1}] $vtop_y 0.3
        } else {
            set target [dict get $pmos_drain $net]
            set foot [expr {$pmos_y - $pmos_h + 0.2}]
            via 2 $cx $foot 0 0
            rect m3 [expr {$cx - 0.15}] [expr {$foot - 0.25}] [expr {$cx + 0.15}] [expr {$foot + 0.25}]
            via 3 $cx $foot 0 0
            vline m4 $cx [expr {$bus($target) - 0.15}] [expr {$foot + 0.15}] 0.2
            via 3 $cx $bus($target) 0 0
            widen $target $cx
        }
    }
    set target [dict get $pmos_gate $net]
    set gx [expr {$x + $flip * [contact_x $fingers [expr {($fingers + 1) / 2}] $pitch(sg13_lv_pmos)]}]
    vline m1 $gx [expr {$bus($target) - 0.2}] [expr {$pmos_y - $pmos_h - 0.2}] 0.26
    via 1 $gx $bus($target) 0 0
    rect m2 [expr {$gx - 0.15}] [expr {$bus($target) - 0.25}] [expr {$gx + 0.15}] [expr {$bus($target) + 0.25}]
    via 2 $gx $bus($target) 0 0
    widen $target $gx
}

# rails, substrate tap and the pmos well
set nmos_rail [expr {$nmos_half + 0.5}]
set pmos_rail [expr {$pmos_half + 0.3}]
hline m1 -$nmos_rail $nmos_rail $vss_y 0.6
hline psc [expr {-$nmos_rail + 0.1}] [expr {$nmos_rail - 0.1}] $vss_y 0.16
hline psd [expr {-$nmos_rail + 0.03}] [expr {$nmos_rail - 0.03}] $vss_y 0.3
hline m1 -$pmos_rail $pmos_rail $vtop_y 0.6
hline nsc [expr {-$pmos_half + 0.1}] [expr {$pmos_half - 0.1}] $vtop_y 0.16
hline nsd [expr {-$pmos_half + 0.03}] [expr {$pmos_half - 0.03}] $vtop_y 0.3
rect nwell [expr {-$pmos_half - 0.31}] [expr {$pmos_y - $pmos_h - 0.31}] \
    [expr {$pmos_half + 0.31}] [expr {$vtop_y + 0.6}]
pin vss metal1 [expr {-$nmos_rail + 0.4}] $vss_y
pin vtop metal1 [expr {-$pmos_rail + 0.4}] $vtop_y

# buses, each mirrored onto its partner; the gate buses run out to their mim
set stack_side [dict create gn -1 pgn -1 gp 1 pgp 1]
set partner [dict create gp gn gn gp dp dn dn dp pgp pgn pgn pgp]
dict for {net width} $bus_width {
    set span [expr {max([dict get $reach $net], [dict get $reach [dict get $partner $net]]) + 0.15}]
    if {[dict exists $stack_side $net]} {
        set far $stack_x
    } else {
        set far [expr {$pmos_half + 0.31}]
    }
    set side [expr {$net in {gn pgn dp} ? -1 : 1}]
    hline m3 [expr {$side * $far}] [expr {-$side * $span}] $bus($net) $width
}
pin dp metal3 [expr {-$pmos_half}] $bus(dp)
pin dn metal3 $pmos_half $bus(dn)
pin gn metal3 [expr {-$stack_x + 0.8}] $bus(gn)
pin gp metal3 [expr {$stack_x - 0.8}] $bus(gp)
tag pgn metal3 [expr {-$pmos_half}] $bus(pgn)
tag pgp metal3 $pmos_half $bus(pgp)

# coupling mims: winding on the top plate, pmos gate on the bottom plate
foreach side {-1 1} gate {gn gp} pgate {pgn pgp} {
    place oralo_pair_couple_mim [expr {$side * $couple_x}] $band_y
    set x [expr {$side * $stack_x}]
    stack $x $bus($gate) 3 6
    rect m6 [expr {$x - $side * 0.82}] [expr {$bus($gate) - 0.82}] \
        [expr {$side * ($plate_edge + 1.1)}] [expr {$bus($gate) + 0.82}]
    stack $x $bus($pgate) 3 5
    rect m5 [expr {$x - $side * 0.41}] [expr {$bus($pgate) - 0.5}] \
        [expr {$side * ($plate_edge + 0.1)}] [expr {$bus($pgate) + 0.5}]
}

# bias poly under the mims: gate resistors outside, the divider on the axis
set gate_head [expr {$gate_l / 2.0 + 0.24}]
set bottom_head [expr {$bottom_l / 2.0 + 0.24}]
set top_head [expr {$top_l / 2.0 + 0.24}]
set plate_bottom [expr {$band_y - $couple_mim / 2.0 - 0.6}]
set bias_y [expr {$plate_bottom - $mim_space}]
set top_y [expr {$bias_y - $row_space}]
set join_y [expr {($bias_y + $top_y) / 2.0}]
foreach side {-1 1} {
    set x [expr {$side * $couple_x}]
    place oralo_pair_gate_res $x $bias_y 90
    set outer [expr {$x + $side * $gate_head}]
    stack $outer $bias_y 2 5
    rect m5 [expr {$outer - 0.41}] $bias_y [expr {$outer + 0.41}] [expr {$plate_bottom + 0.3}]
    # along the plate's lower edge, for a resistor longer than the plate is wide
    rect m5 [expr {$x + $side * $couple_mim / 2.0}] [expr {$plate_bottom - 0.5}] [expr {$outer + $side * 0.41}] [expr {$plate_bottom + 0.3}]
    via 2 [expr {$x - $side * $gate_head}] $bias_y 0.4 0
}
place oralo_pair_bottom_res 0 $bias_y 90
place oralo_pair_top_res 0 $top_y 90

# pbias on metal3 across the row, and down to the divider's top resistor
set inner [expr {$couple_x - $gate_head}]
hline m3 [expr {-$inner - 0.25}] [expr {$inner + 0.25}] $bias_y 0.5
tag pbias metal3 [expr {-$inner}] $bias_y
via 2 -$bottom_head $bias_y 0.4 0
rect m2 [expr {-$top_head - 0.18}] [expr {$top_y - 0.18}] [expr {-$inner + 0.18}] [expr {$bias_y + 0.18}]

# vss from the rail to the divider's foot and on to the damping mim
set vss_x $bottom_head
vline m2 $vss_x [expr {$bias_y - 0.18}] [expr {$vss_y + 0.2}] 0.36
via 1 $vss_x $vss_y 0 0

# vtop down the axis to the divider's head
vline m4 0 [expr {$join_y - 0.25}] $vtop_y 0.5
stack 0 $vtop_y 1 4
hline m4 -0.25 [expr {$top_head + 0.25}] $join_y 0.5
vline m4 $top_head $top_y $join_y 0.5
stack $top_head $top_y 2 4

# damping network: mim from ctd to vss, resistor from ctd to ctg
set damp_half [expr {$damp_mim / 2.0 + 0.6}]
set damp_y [expr {$top_y - 0.45 - $mim_space - $damp_half}]
place oralo_pair_damp_mim 0 $damp_y
set tab_y [expr {$damp_y + $damp_half + 0.5}]
vline m2 $vss_x $tab_y [expr {$bias_y - 0.18}] 0.36
stack $vss_x $tab_y 2 5
rect m5 [expr {$vss_x - 0.41}] [expr {$damp_y + $damp_half - 0.3}] [expr {$vss_x + 0.41}] $tab_y

set ctd_y [expr {$damp_y + $damp_half - 4.0}]
set ctd_x [expr {$damp_half + 0.5 + 0.41}]
stack $ctd_x $ctd_y 2 6
rect m6 [expr {$ctd_x + 0.82}] [expr {$ctd_y - 0.82}] [expr {$damp_mim / 2.0 - 0.5}] [expr {$ctd_y + 0.82}]
set damp_x [expr {$ctd_x + 2.0}]
set damp_head [expr {$damp_l / 2.0 + 0.24}]
place oralo_pair_damp_res $damp_x [expr {$ctd_y - $damp_head}]
hline m2 $ctd_x $damp_x $ctd_y 0.36
pin ctd metal6 [expr {$ctd_x - 0.2}] $ctd_y
square m2 $damp_x [expr {$ctd_y - 2 * $damp_head}] 0.36
pin ctg metal2 $damp_x [expr {$ctd_y - 2 * $damp_head}]

select top cell
puts "oralo_pair size: [box width] x [box height]"
gds write $out/oralo_pair.magic.gds
quit -noprompt
