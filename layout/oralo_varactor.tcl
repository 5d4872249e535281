# device sizes, as in the schematic
set drain_w 9.74
set drain_l 0.3
set drain_nx 7
set gate_w 9.74
set gate_l 0.72
set gate_nx 3
set well_res_w 1
set well_res_l 3

set cell oralo_varactor
file mkdir build/layout
cd build/layout
cellname rename (UNNAMED) $cell

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# place a generated device with its own origin at (x, y)
proc device {name orient x y type args} {
    box 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    getcell $def $orient child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
    return $def
}

proc gds_record {type dtype {data ""}} {
    return [binary format Scc [expr {4 + [string length $data]}] $type $dtype]$data
}

proc gds_string {text} {
    if {[string length $text] % 2} {append text "\0"}
    return $text
}

# a GDS cell holding one text at its origin
proc text_cell {cell layer text} {
    set stamp [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]
    set out [open $cell.gds wb]
    puts -nonewline $out [join [list \
        [gds_record 0 2 [binary format S 600]] \
        [gds_record 1 2 $stamp] \
        [gds_record 2 6 [gds_string $cell]] \
        [gds_record 3 5 [binary format H* 3e4189374bc6a7f03944b82fa09b5a54]] \
        [gds_record 5 2 $stamp] \
        [gds_record 6 6 [gds_string $cell]] \
        [gds_record 12 0] \
        [gds_record 13 2 [binary format S $layer]] \
        [gds_record 22 2 [binary format S 0]] \
        [gds_record 16 3 [binary format I2 {0 0}]] \
        [gds_record 25 6 [gds_string $text]] \
        [gds_record 17 0] \
        [gds_record 7 0] \
        [gds_record 4 0]] ""]
    close $out
    gds readonly true
    gds read $cell.gds
    gds readonly false
}

# half sizes of an SVaricap's diffusion, as the generator lays out its finger pairs
proc core_half {l nx} {
    expr {(($nx - 1) * 2 * ($l + 0.25) + 2 * $l + 0.91) / 2}
}

proc core_half_height {w} {
    expr {($w + 0.55) / 2}
}

# placement: drain group, the two well resistors, gate group
set drain_half [core_half $drain_l $drain_nx]
set gate_half [core_half $gate_l $gate_nx]
set drain_x 0
set res_gap 1.55
set res_pitch 2.0
set res_d_x [expr {$drain_x + $drain_half + 0.4 + $res_gap}]
set res_g_x [expr {$res_d_x + $res_pitch}]
set gate_x [expr {$res_g_x + $res_gap + $gate_half + 0.4}]
set res_y [expr {$well_res_l / 2.0 + 0.24}]

set drain_def [device vard h $drain_x 0 SVaricap w $drain_w l $drain_l nx $drain_nx]
set gate_def [device varg 0 $gate_x 0 SVaricap w $gate_w l $gate_l nx $gate_nx]
set res_def [device rwd 0 $res_d_x $res_y rppd w $well_res_w l $well_res_l bar 0 guard 0]
device rwg 0 $res_g_x $res_y rppd w $well_res_w l $well_res_l bar 0 guard 0

# The kit's DRC deck knows an SVaricap only by an "SVaricap" text on TEXT (63/0), which
# Magic cannot write, so a read-only GDS cell carries the text to each device centre.
text_cell ${cell}_svaricap_text 63 SVaricap
load $cell
foreach x [list $drain_x $gate_x] {
    box 0 0 0 0
    getcell ${cell}_svaricap_text child 0 0 parent ${x}um 0um
}

# tank straps on metal2 over the poly contact rows
foreach {x half w bottom top} [list $drain_x [expr {$drain_half - 0.35}] $drain_w dp dn \
                                     $gate_x [expr {$gate_half - 0.35}] $gate_w gp gn] {
    set x1 [expr {$x - $half}]
    set x2 [expr {$x + $half}]
    set strap_y1 [expr {[core_half_height $w] + 0.045}]
    set strap_y2 [expr {$strap_y1 + 0.41}]
    foreach {y1 y2 name} [list -$strap_y2 -$strap_y1 $bottom $strap_y1 $strap_y2 $top] {
        rect m1 $x1 $y1 $x2 $y2
        rect m2 $x1 $y1 $x2 $y2
        rect m2c [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
        pin $name m2 $x1 $y1 $x2 $y2
    }
}

# wells to the lower resistor heads
set well_d_x [expr {$drain_x + $drain_half - 0.01}]
set well_g_x [expr {$gate_x - $gate_half + 0.01}]
rect m1 [expr {$well_d_x - 0.1}] -0.48 [expr {$well_d_x + 0.6}] 0.48
rect m2c [expr {$well_d_x - 0.05}] -0.3 [expr {$well_d_x + 0.55}] 0.3
rect m2 [expr {$well_d_x - 0.05}] -0.15 [expr {$res_d_x + 0.43}] 0.15
rect m1 [expr {$well_g_x - 0.6}] -0.48 [expr {$well_g_x + 0.1}] 0.48
rect m2c [expr {$well_g_x - 0.55}] -0.3 [expr {$well_g_x + 0.05}] 0.3
rect m2 [expr {$res_g_x - 0.43}] -0.15 [expr {$well_g_x + 0.05}] 0.15

# vtune across the upper resistor heads
set head_y [expr {2 * $res_y}]
rect m2 [expr {$res_d_x - 0.43}] [expr {$head_y - 0.15}] [expr {$res_g_x + 0.43}] [expr {$head_y + 0.15}]
pin vtune m2 [expr {$res_d_x - 0.43}] [expr {$head_y - 0.15}] [expr {$res_g_x + 0.43}] [expr {$head_y + 0.15}]

# substrate ring on vss, 1 um clear of the wells and the substrate tabs
set ring_w 0.4
set ring_x1 [expr {$drain_x - $drain_half - 0.24 - 1.0 - $ring_w}]
set ring_x2 [expr {$gate_x + $gate_half + 0.24 + 1.0 + $ring_w}]
set ring_y [expr {max([core_half_height $drain_w], [core_half_height $gate_w]) + 0.76 + 1.0 + $ring_w}]
rect psc $ring_x1 -$ring_y $ring_x2 [expr {-$ring_y + $ring_w}]
rect psc $ring_x1 [expr {$ring_y - $ring_w}] $ring_x2 $ring_y
rect psc $ring_x1 -$ring_y [expr {$ring_x1 + $ring_w}] $ring_y
rect psc [expr {$ring_x2 - $ring_w}] -$ring_y $ring_x2 $ring_y
pin vss m1 $ring_x1 -$ring_y $ring_x2 [expr {-$ring_y + $ring_w}]

# The deck's SVaricap is the NWell around it, and the poly contact rows overhang that
# NWell by 15 nm, which the deck then checks against the substrate tabs (Cnt.e), so each
# device cell gets its NWell extended over both rows. The extension is obswell, which
# Magic writes as NWell, because drawn nwell would grow nBuLay under the tabs (NBL.a).
tech unlock obswell
foreach {def half w} [list $drain_def $drain_half $drain_w $gate_def $gate_half $gate_w] {
    load $def
    set edge [expr {[core_half_height $w] + 0.24}]
    rect obswell [expr {-$half - 0.4}] [expr {-$edge - 0.035}] [expr {$half + 0.24}] -$edge
    rect obswell [expr {-$half - 0.4}] $edge [expr {$half + 0.24}] [expr {$edge + 0.035}]
}

# Magic writes rppd without its EXTBlock, so the resistor cell carries it as a mask hint
# 0.18 um around the resistor's poly
load $res_def
set block_x [expr {$well_res_w / 2.0 + 0.18}]
set block_y [expr {$well_res_l / 2.0 + 0.43 + 0.18}]
property MASKHINTS_EXTBLOCK "-$block_x -$block_y $block_x $block_y"
load $cell

# own names for the generated cells, so they cannot meet another block's in build/layout
cellname rename $drain_def ${cell}_drain_varicap
cellname rename $gate_def ${cell}_gate_varicap
cellname rename $res_def ${cell}_well_rppd

select top cell
puts "size [box values]"
writeall force
gds write $cell.gds
quit -noprompt
