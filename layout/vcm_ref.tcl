# vcm_ref layout

# three shorted unit inverters drawn as the gm cell's columns: nMOS and pMOS width (um, L = 1 um)
set columns {1 12 36 2 12 36 3 12 36}
set gate_length 1
set output build/layout/vcm_ref.gds

proc um {value} {return "[format %.3f $value]um"}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

proc place {cell x y name} {
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
}

proc new_cell {name} {
    cellname create $name
    load $name
    box values 0 0 0 0
}

# device cells from the kit's generators, gate contacts facing each other
proc device {kind width} {
    set name vcm_ref_${kind}_[string map {. p} $width]
    if {[lsearch [cellname list allcells] $name] >= 0} {return $name}
    new_cell $name
    if {$kind eq "nfet"} {
        set extra {topc 1 botc 0 viagb 100}
    } else {
        set extra {topc 0 botc 1 viagt 100}
    }
    set parameters [dict merge [sky130::sky130_fd_pr__${kind}_01v8_lvt_defaults] \
        [list w $width l $::gate_length nf 1] $extra]
    sky130::sky130_fd_pr__${kind}_01v8_lvt_draw $parameters
    return $name
}

# column geometry of the gm cell (um)
set pitch 3.1
set margin 0.7
set n_top 14.19
set p_bottom [expr {$n_top + 2.8}]
set vcm_track [expr {$n_top + 1.5}]
set vdd_rail [list [expr {$p_bottom + 37.44}] [expr {$p_bottom + 38.44}]]
set cell_height [expr {$p_bottom + 38.74}]
set cell_width [expr {2 * ($margin + 1.48) + ([llength $columns] / 3 - 1) * $pitch}]

foreach {index n_width p_width} $columns {
    set nfet($n_width) [device nfet $n_width]
    set pfet($p_width) [device pfet $p_width]
}

puts "Drawing vcm_ref, [format %.2f $cell_width] by [format %.2f $cell_height] um"
new_cell vcm_ref

# draw the vss rail
rect metal1 0 0.1 $cell_width 0.7

foreach {index n_width p_width} $columns {
    set xc [expr {$margin + 1.48 + ($index - 1) * $pitch}]

    # place the nMOS, tie its source to the ring and rail
    place $nfet($n_width) $xc [expr {$n_top - $n_width / 2.0 - 0.895}] xn$index
    rect metal1 [expr {$xc + 0.53}] [expr {$n_top - $n_width - 1.45}] [expr {$xc + 0.76}] [expr {$n_top - $n_width - 1.0}]
    rect metal1 [expr {$xc - 1.19}] 0.1 [expr {$xc + 1.19}] [expr {$n_top - $n_width - 1.41}]

    # place the pMOS, tie its source to the ring and the ring to vdd
    place $pfet($p_width) $xc [expr {$p_bottom + $p_width / 2.0 + 0.92}] xp$index
    rect metal1 [expr {$xc + 0.53}] [expr {$p_bottom + $p_width + 1.0}] [expr {$xc + 0.76}] [expr {$p_bottom + $p_width + 1.5}]
    lassign $vdd_rail low high
    rect metal1 [expr {$xc - 1.19}] [expr {$p_bottom + $p_width + 1.46}] [expr {$xc + 1.19}] [expr {$high + 0.03}]
    rect via1 [expr {$xc - 1.0}] [expr {$low + 0.15}] [expr {$xc + 1.0}] [expr {$high - 0.15}]

    # join the two gate contacts
    rect metal1 [expr {$xc - 0.15}] [expr {$n_top - 0.89}] [expr {$xc + 0.15}] [expr {$p_bottom + 0.895}]

    # join the drains on metal2
    set xd [expr {$xc - 0.87}]
    rect metal1 [expr {$xc - 1.0}] [expr {$n_top - 1.58}] [expr {$xc - 0.53}] [expr {$n_top - 1.26}]
    rect metal1 [expr {$xc - 1.0}] [expr {$p_bottom + 1.32}] [expr {$xc - 0.53}] [expr {$p_bottom + 1.64}]
    via via1 $xd [expr {$n_top - 1.42}] 0.26 0.26
    via via1 $xd [expr {$p_bottom + 1.48}] 0.26 0.26
    rect metal2 [expr {$xd - 0.13}] [expr {$n_top - 1.58}] [expr {$xd + 0.13}] [expr {$p_bottom + 1.64}]

    # short gate and drain on the vcm track
    via via1 $xc $vcm_track 0.26 0.26
    via metal2 $xc $vcm_track 0.28 0.37
    via via2 $xc $vcm_track 0.28 0.28
    via metal2 $xd $vcm_track 0.28 0.37
    via via2 $xd $vcm_track 0.28 0.28
}

# run the vcm track and the vdd rail across the cell
rect metal3 0.3 [expr {$vcm_track - 0.2}] [expr {$cell_width - 0.3}] [expr {$vcm_track + 0.2}]
lassign $vdd_rail low high
rect metal2 0.3 $low [expr {$cell_width - 0.3}] $high

# draw one n-well over every pMOS
set p_width [lindex $columns 2]
rect nwell $margin $p_bottom [expr {$cell_width - $margin}] [expr {$p_bottom + $p_width + 1.84}]

# label the ports on metal
proc pin {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}
pin vcm metal3 0.6 $vcm_track
pin vdd metal2 0.6 [expr {($low + $high) / 2.0}]
pin vss metal1 0.6 0.4

# write the GDS
puts "Writing $output"
file mkdir [file dirname $output]
gds write $output
quit -noprompt
