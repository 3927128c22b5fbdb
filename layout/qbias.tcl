# qbias layout

# devices: name, kind, w, l (um), drain, gate, source, body
set devices {
    xn_ref      nfet_01v8_lvt   12  1   vc       vc      vss    vss
    xp_ref      pfet_01v8_lvt   36  1   vc       vc      vddq   vddq
    xp_str      pfet_01v8_lvt   108 1   str_p    str_p   vddq   vddq
    xn_str      nfet_01v8_lvt   36  1   str_n    str_n   vss    vss
    xp_vb       pfet_01v8_lvt   108 1   lad_p    str_p   vddq   vddq
    xn_vb       nfet_01v8_lvt   36  1   lad_n    str_n   vss    vss
    xn_pair_p   nfet_01v8_lvt   12  1   pair_out vb_p    vss    vss
    xp_pair_p   pfet_01v8_lvt   36  1   pair_out vb_p    vrep   vrep
    xn_pair_n   nfet_01v8_lvt   12  1   pair_out vb_n    vss    vss
    xp_pair_n   pfet_01v8_lvt   36  1   pair_out vb_n    vrep   vrep
    xp_pass     pfet_g5v0d10v5  150 1   vrep     gate    vpp    vpp
    xp_copy1    pfet_g5v0d10v5  150 1   vddm     gate    vpp    vpp
    xp_copy2    pfet_g5v0d10v5  150 1   vddm     gate    vpp    vpp
    xp_copy3    pfet_g5v0d10v5  150 1   vddm     gate    vpp    vpp
    xp_copy4    pfet_g5v0d10v5  150 1   vddm     gate    vpp    vpp
    xn_min      nfet_g5v0d10v5  4   4   vrep     ibias   vss    vss
    xn_min1     nfet_g5v0d10v5  4   4   vddm     ibias   vss    vss
    xn_min2     nfet_g5v0d10v5  4   4   vddm     ibias   vss    vss
    xn_min3     nfet_g5v0d10v5  4   4   vddm     ibias   vss    vss
    xn_min4     nfet_g5v0d10v5  4   4   vddm     ibias   vss    vss
    xn_tail     nfet_g5v0d10v5  4   2   tail     ibias   vss    vss
    xn_in_fb    nfet_05v0_nvt   8   4   amp_mir  vrep    tail   vss
    xn_in_ref   nfet_05v0_nvt   8   4   gate     vddq    tail   vss
    xp_mir      pfet_g5v0d10v5  7   2   amp_mir  amp_mir vpp    vpp
    xp_out      pfet_g5v0d10v5  7   2   gate     amp_mir vpp    vpp
    xp_en_b     pfet_g5v0d10v5  1   0.5 en_b     en      vpp    vpp
    xn_en_b     nfet_g5v0d10v5  1   0.5 en_b     en      vss    vss
    xp_off      pfet_g5v0d10v5  2   0.5 gate     en      vpp    vpp
    xn_off_rep  nfet_g5v0d10v5  2   0.5 vrep     en_b    vss    vss
    xn_off_dd   nfet_g5v0d10v5  2   0.5 vddm     en_b    vss    vss
    dummy_l     pfet_g5v0d10v5  150 1   vpp      vpp     vpp    vpp
    dummy_r     pfet_g5v0d10v5  150 1   vpp      vpp     vpp    vpp
}

# rows left to right: "gap N" starts a new well group N um on, "at X" puts the next centre at X
# The replica pair and the reference inverter stand as the gm cell's columns, pMOS over nMOS at its
# 3.1 um pitch within a rail and 4.3 um across rails. The pass device sits in the middle of its four
# copies between dummies, so the 1:4 copy shares one centroid.
set nmos_row {
    at 2.18 xn_pair_p at 5.28 xn_pair_n at 9.58 xn_ref xn_str xn_vb gap 2.5
    xn_in_fb xn_tail xn_in_ref xn_en_b xn_off_rep xn_off_dd
    xn_min1 xn_min2 xn_min xn_min3 xn_min4
}
set pmos_row {
    at 2.18 xp_pair_p at 5.28 xp_pair_n gap 0 at 9.58 xp_ref xp_str xp_vb gap 2.5
    resistors gap 2.0 xc_comp gap 1.5 xr_comp gap 2.5
    xp_mir xp_out xp_en_b xp_off
    dummy_l xp_copy1 xp_copy2 xp_pass xp_copy3 xp_copy4 dummy_r
}
set dummies {dummy_l dummy_r}
set nmos_rail vss
set pmos_rails {vddq vpp}

# sources also brought out to the channel, for the rails that the channel needs
set rail_taps {xn_ref xp_str}

# string and ladder resistors interdigitated, string first, a dummy at each end
set resistor_width 0.5
set resistor_length 30
set string_count 11
set ladder_count 10

# Each chain turns at alternate ends. The bottom ends face the channel, so lad_p, vb_p, vb_n, lad_n
# and str_p come out there and vc and str_n from the top.
set ladder_taps {0 lad_p 4 vb_p 5 vc 6 vb_n 10 lad_n}
set string_taps {0 str_p 11 str_n}

set output build/layout/qbias.gds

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

# stack vias from metal1 (or metal2) to metal4 on 0.5 um pads
proc stack {x y {from metal1}} {
    set layers {metal1 via1 metal2 via2 metal3 via3 metal4}
    foreach layer [lrange $layers [lsearch $layers $from] end] {
        if {[string match via* $layer]} {
            via $layer $x $y 0.32 0.32
        } else {
            via $layer $x $y 0.5 0.5
        }
    }
}

# layers of each device kind: gate, ring tap
array set layers {
    nfet_01v8_lvt  {nfetlvt psd}
    pfet_01v8_lvt  {pfetlvt nsd}
    nfet_g5v0d10v5 {mvnfet mvpsd}
    pfet_g5v0d10v5 {mvpfet mvnsd}
    nfet_05v0_nvt  {mvnnfet mvpsd}
}

box values 0 0 1um 1um
set scale [lindex [box values] 2]

proc to_um {values} {
    set result {}
    foreach value $values {lappend result [expr {double($value) / $::scale}]}
    return $result
}

# bounding box of one layer in the open cell
proc extent {layer} {
    box values -500um -500um 500um 500um
    select clear
    select area $layer
    set found [to_um [select bbox]]
    select clear
    return $found
}

proc cell_box {} {
    select top cell
    set found [to_um [box values]]
    select clear
    return $found
}

# draw a device cell and measure its gate, poly and ring
# Gate contacts face the channel; the ring carries a metal1 bar on the rail side.
proc device {kind width length gate_side bar_side} {
    set name qbias_${kind}_[string map {. p} ${width}_$length]
    if {[info exists ::geometry($name)]} {return $name}
    new_cell $name
    set extra [list w $width l $length nf 1 topc [expr {$gate_side eq "t"}] botc [expr {$gate_side eq "b"}] \
        viag$bar_side 100]
    set parameters [dict merge [sky130::sky130_fd_pr__${kind}_defaults] $extra]
    sky130::sky130_fd_pr__${kind}_draw $parameters
    lassign $::layers($kind) gate_type tap_type
    set ::geometry($name) [dict create gate [extent $gate_type] poly [extent poly] \
        tap [extent $tap_type] bbox [cell_box]]
    return $name
}

# draw a poly resistor array with bars on both ring ends
proc resistor {name width length count} {
    new_cell $name
    set parameters [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] \
        [list w $width l $length nx $count viagb 100 viagt 100]]
    sky130::sky130_fd_pr__res_high_po_0p35_draw $parameters
    set ::geometry($name) [dict create body [extent xhrpoly] ends [extent xpc] \
        tap [extent psd] bbox [cell_box]]
    return $name
}

proc capacitor {name width length} {
    new_cell $name
    set parameters [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $width l $length]]
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $parameters
    set bbox [cell_box]
    lassign $bbox x0 y0 x1 y1
    set ::geometry($name) [dict create tap [list $x0 [expr {$y0 - 0.6}] $x1 $y1] bbox $bbox]
    return $name
}

# terminal offset from the gate centre, clear of the gate riser
proc side_offset {length pitch} {
    return [expr {max($length / 2.0 + 0.145, $pitch)}]
}

# device table
foreach {name kind width length drain gate source body} $devices {
    set device($name) [list $kind $width $length $drain $gate $source $body]
}

# make the cells
foreach name [concat $nmos_row $pmos_row] {
    if {![info exists device($name)]} continue
    lassign $device($name) kind width length
    if {[string match p* $kind]} {
        set cell($name) [device $kind $width $length b t]
    } else {
        set cell($name) [device $kind $width $length t b]
    }
}
set resistor_columns [expr {$string_count + $ladder_count + 2}]
set cell(resistors) [resistor qbias_res_array $resistor_width $resistor_length $resistor_columns]
set cell(xr_comp) [resistor qbias_res_comp 1 45 1]
set cell(xc_comp) [capacitor qbias_cap_comp 24.5 24.5]

# place a row along x
proc row_x {row} {
    set x 0
    set gap 0.3
    set at {}
    set places {}
    for {set index 0} {$index < [llength $row]} {incr index} {
        set item [lindex $row $index]
        if {$item eq "gap"} {
            set gap [lindex $row [incr index]]
            continue
        }
        if {$item eq "at"} {
            set at [lindex $row [incr index]]
            continue
        }
        set bbox [dict get $::geometry($::cell($item)) bbox]
        if {$at ne ""} {
            set xc $at
        } else {
            if {[llength $places]} {set x [expr {$x + $gap}]}
            set xc [expr {$x - [lindex $bbox 0]}]
        }
        lappend places $item $xc
        set x [expr {$xc + [lindex $bbox 2]}]
        set gap 0.3
        set at {}
    }
    return [list $places $x]
}

lassign [row_x $nmos_row] nmos_places nmos_width
lassign [row_x $pmos_row] pmos_places pmos_width
set block_width [expr {max($nmos_width, $pmos_width)}]

# resistor array columns: chain, index (dummies have none), x in the cell
lassign [dict get $geometry($cell(resistors)) body] bx0 by0 bx1 by1
set column_pitch [expr {($bx1 - $bx0 - $resistor_width) / ($resistor_columns - 1)}]
set columns {}
for {set column 0} {$column < $resistor_columns} {incr column} {
    set x [expr {$bx0 + $resistor_width / 2.0 + $column * $column_pitch}]
    if {$column == 0 || $column == $resistor_columns - 1} {
        lappend columns dummy 0 $x
    } elseif {$column % 2} {
        lappend columns string [expr {($column + 1) / 2}] $x
    } else {
        lappend columns ladder [expr {$column / 2}] $x
    }
}

# column of a chain's resistor, and the end where two resistors meet (b or t)
proc column_x {chain index} {
    foreach {kind number x} $::columns {
        if {$kind eq $chain && $number == $index} {return $x}
    }
}
proc link_end {index} {
    return [expr {$index % 2 ? "t" : "b"}]
}

# resistor taps: net, column x, end
set resistor_taps {}
foreach {chain count taps} [list string $string_count $string_taps ladder $ladder_count $ladder_taps] {
    foreach {node net} $taps {
        if {$node == 0} {
            lappend resistor_taps $net [column_x $chain 1] b
        } elseif {$node == $count} {
            set free [expr {[link_end [expr {$count - 1}]] eq "t" ? "b" : "t"}]
            lappend resistor_taps $net [column_x $chain $count] $free
        } else {
            lappend resistor_taps $net [column_x $chain $node] [link_end $node]
        }
    }
}

# collect every riser: net, x, layer
set taps {}
set nmos_top 0.6
set nmos_bottom 0
set pmos_bottom 0
foreach {name xc} $nmos_places {
    lassign [dict get $::geometry($cell($name)) tap] tx0 ty0 tx1 ty1
    set nmos_bottom [expr {min($nmos_bottom, $ty0 - $ty1)}]
}
foreach {name xc} $nmos_places {
    lassign $device($name) kind width length drain gate source body
    lassign [dict get $::geometry($cell($name)) tap] tx0 ty0 tx1 ty1
    set nmos_y($name) [expr {-$ty1}]
    set offset [side_offset $length 0.6]
    foreach {net sign} [list $drain -1 $source 1] {
        if {$net ne $nmos_rail || ($net eq $source && [lsearch $rail_taps $name] >= 0)} {
            lappend taps $net [expr {$xc + $sign * $offset}] metal2
        }
    }
    lappend taps $gate $xc metal2
}
foreach {name xc} $pmos_places {
    lassign [dict get $::geometry($cell($name)) tap] tx0 ty0 tx1 ty1
    set pmos_y($name) [expr {-$ty0}]
    if {$name eq "resistors"} {
        foreach {net x end} $resistor_taps {
            lappend taps $net [expr {$xc + $x}] metal4
        }
        lappend taps vss [expr {$xc + [lindex $columns 2]}] metal4
        continue
    }
    if {$name eq "xr_comp"} {
        lappend taps vrep $xc metal4 vss [expr {$xc + 1.0}] metal4
        set pmos_bottom [expr {min($pmos_bottom, -0.8)}]
        continue
    }
    if {$name eq "xc_comp"} {
        lappend taps gate [expr {$xc - 6.0}] metal4
        continue
    }
    lassign $device($name) kind width length drain gate source body
    if {[lsearch $dummies $name] >= 0} continue
    set offset [side_offset $length 0.8]
    foreach {net sign} [list $drain -1 $source 1] {
        if {[lsearch $pmos_rails $net] < 0 || ($net eq $source && [lsearch $rail_taps $name] >= 0)} {
            lappend taps $net [expr {$xc + $sign * $offset}] metal4
        }
    }
    lappend taps $gate $xc metal4
    set pmos_bottom [expr {min($pmos_bottom, -0.8)}]
}

# assign tracks by left edge, nets sharing a track where their spans are apart
foreach {net x layer} $taps {
    if {![info exists span($net)]} {set span($net) [list $x $x]}
    lassign $span($net) low high
    set span($net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
}
set order [lsort -real -index 1 [lmap net [array names span] {list $net [lindex $span($net) 0]}]]
set track_ends {}
foreach item $order {
    set net [lindex $item 0]
    lassign $span($net) low high
    set chosen -1
    for {set index 0} {$index < [llength $track_ends]} {incr index} {
        if {[lindex $track_ends $index] < $low - 1.4} {set chosen $index; break}
    }
    if {$chosen < 0} {
        set chosen [llength $track_ends]
        lappend track_ends $high
    } else {
        lset track_ends $chosen $high
    }
    set track_of($net) $chosen
}
set track_count [llength $track_ends]
set track_pitch 0.8
set channel_height [expr {($track_count + 1) * $track_pitch}]

# vertical plan: vss rail, nMOS row, channel, pMOS row and its rails
# Both rows face the channel, so the risers are short and the rail straps take up the height.
set rail_width 1.0
set nmos_base [expr {1.2 + $rail_width + 0.6 - $nmos_bottom}]
set channel_bottom [expr {$nmos_base + $nmos_top}]
set pmos_base [expr {$channel_bottom + $channel_height - $pmos_bottom}]
proc track_y {index} {
    return [expr {$::channel_bottom + ($index + 1) * $::track_pitch}]
}

puts "Drawing qbias, $track_count tracks"
new_cell qbias

# draw the vss rail
set vss_y [expr {1.2 + $rail_width / 2.0}]
rect metal1 0 1.2 $block_width [expr {1.2 + $rail_width}]

# run a riser from a terminal to its net's track
proc riser {net x y layer} {
    set yt [track_y $::track_of($net)]
    if {$layer eq "metal2"} {
        rect metal2 [expr {$x - 0.14}] [expr {min($y, $yt) - 0.16}] [expr {$x + 0.14}] [expr {max($y, $yt) + 0.185}]
        via via2 $x $yt 0.28 0.28
    } else {
        rect metal4 [expr {$x - 0.2}] [expr {min($y, $yt) - 0.2}] [expr {$x + 0.2}] [expr {max($y, $yt) + 0.2}]
        via via3 $x $yt 0.32 0.32
    }
    lappend ::track_taps($net) $x
}

# draw the nMOS row
puts "Placing the nMOS row"
foreach {name xc} $nmos_places {
    set yc [expr {$nmos_base + $nmos_y($name)}]
    lassign $device($name) kind width length drain gate source body
    set g $geometry($cell($name))
    place $cell($name) $xc $yc $name
    lassign [dict get $g tap] tx0 ty0 tx1 ty1
    lassign [dict get $g gate] gx0 gy0 gx1 gy1
    lassign [dict get $g poly] px0 py0 px1 py1
    set ym [expr {$yc + ($gy0 + $gy1) / 2.0}]
    set inner [expr {$length / 2.0 + 0.03}]
    set outer [expr {$length / 2.0 + 0.26}]
    set offset [side_offset $length 0.6]

    # strap the ring bar to the vss rail
    rect metal1 [expr {$xc + $tx0 + 0.11}] 1.5 [expr {$xc + $tx1 - 0.11}] [expr {$yc + $ty0 + 0.1}]

    # bring drain and source out to the channel, tie a vss source to the ring
    foreach {net sign} [list $drain -1 $source 1] {
        if {$net eq $nmos_rail} {
            rect metal1 [expr {$xc + $sign * $inner}] [expr {$yc + $ty0 + 0.1}] [expr {$xc + $sign * $outer}] [expr {$yc + $gy0 + 0.1}]
            if {[lsearch $rail_taps $name] < 0} continue
        }
        set xr [expr {$xc + $sign * $offset}]
        rect metal1 [expr {min($xc + $sign * $inner, $xr - 0.16)}] [expr {$ym - 0.16}] \
            [expr {max($xc + $sign * $inner, $xr + 0.16)}] [expr {$ym + 0.16}]
        via via1 $xr $ym 0.26 0.26
        riser $net $xr $ym metal2
    }

    # lift the gate out of the ring
    set yg [expr {$yc + $ty1 + 0.35}]
    rect metal1 [expr {$xc - 0.16}] [expr {$yc + $py1 - 0.28}] [expr {$xc + 0.16}] [expr {$yg + 0.16}]
    via via1 $xc $yg 0.26 0.26
    riser $gate $xc $yg metal2
}

# draw the MOS devices of the pMOS row
puts "Placing the pMOS row"
foreach {name xc} $pmos_places {
    if {![info exists device($name)]} continue
    set yc [expr {$pmos_base + $pmos_y($name)}]
    lassign $device($name) kind width length drain gate source body
    set g $geometry($cell($name))
    place $cell($name) $xc $yc $name
    lassign [dict get $g tap] tx0 ty0 tx1 ty1
    lassign [dict get $g gate] gx0 gy0 gx1 gy1
    lassign [dict get $g poly] px0 py0 px1 py1
    set ym [expr {$yc + ($gy0 + $gy1) / 2.0}]
    set inner [expr {$length / 2.0 + 0.03}]
    set outer [expr {$length / 2.0 + 0.26}]
    set offset [side_offset $length 0.8]

    # strap the ring bar to its rail
    if {[lsearch $pmos_rails $body] >= 0} {
        lappend strapped($body) [list [expr {$xc + $tx0 + 0.11}] [expr {$yc + $ty1 - 0.1}] [expr {$xc + $tx1 - 0.11}]]
    }

    if {[lsearch $dummies $name] >= 0} {
        # tie drain and source to the bar and the gate to both
        foreach sign {-1 1} {
            rect metal1 [expr {$xc + $sign * $inner}] [expr {$yc + $gy1 - 0.1}] [expr {$xc + $sign * $outer}] [expr {$yc + $ty1 - 0.1}]
        }
        rect metal1 [expr {$xc - $outer}] [expr {$yc + $py0 + 0.05}] [expr {$xc + $outer}] [expr {$yc + $gy0 + 0.1}]
        continue
    }

    # tie the source to the ring, bring the rest out to the channel
    foreach {net sign} [list $drain -1 $source 1] {
        if {$net eq $source && $source eq $body} {
            rect metal1 [expr {$xc + $sign * $inner}] [expr {$yc + $gy1 - 0.1}] [expr {$xc + $sign * $outer}] [expr {$yc + $ty1 - 0.1}]
            if {[lsearch $pmos_rails $net] >= 0 && [lsearch $rail_taps $name] < 0} continue
        }
        set xr [expr {$xc + $sign * $offset}]
        rect metal1 [expr {min($xc + $sign * $inner, $xr - 0.25)}] [expr {$ym - 0.25}] \
            [expr {max($xc + $sign * $inner, $xr + 0.25)}] [expr {$ym + 0.25}]
        stack $xr $ym
        riser $net $xr $ym metal4
    }

    # bring the gate out below the ring
    set yg [expr {$yc + $ty0 - 0.45}]
    rect metal1 [expr {$xc - 0.16}] [expr {$yg - 0.25}] [expr {$xc + 0.16}] [expr {$yc + $py0 + 0.28}]
    stack $xc $yg
    riser $gate $xc $yg metal4
}

# draw the string and ladder array
puts "Placing the resistors"
set xa [dict get $pmos_places resistors]
set ya [expr {$pmos_base + $pmos_y(resistors)}]
place $cell(resistors) $xa $ya resistors
set g $geometry($cell(resistors))
lassign [dict get $g ends] ex0 ey0 ex1 ey1
lassign [dict get $g tap] tx0 ty0 tx1 ty1

# via levels on an end pad, from its outer end: riser, string link, ladder link
proc pad_y {end level} {
    set offset [dict get {riser 0.35 string 1.05 ladder 1.65} $level]
    if {$end eq "b"} {
        return [expr {$::ya + $::ey0 + 0.03 + $offset}]
    }
    return [expr {$::ya + $::ey1 - 0.03 - $offset}]
}

# tie the dummies' ends to the bars
foreach {chain index x} $columns {
    if {$chain ne "dummy"} continue
    set xd [expr {$xa + $x}]
    rect metal1 [expr {$xd - 0.2}] [expr {$ya + $ty0 + 0.1}] [expr {$xd + 0.2}] [expr {$ya + $ey0 + 0.5}]
    rect metal1 [expr {$xd - 0.2}] [expr {$ya + $ey1 - 0.5}] [expr {$xd + 0.2}] [expr {$ya + $ty1 - 0.1}]
}

# bring the ring out to vss through the left dummy's lower pad
set xd [expr {$xa + [lindex $columns 2]}]
stack $xd [pad_y b riser]
riser vss $xd [pad_y b riser] metal4

# join each chain on metal2, turning at alternate ends
foreach {chain count} [list string $string_count ladder $ladder_count] {
    for {set index 1} {$index < $count} {incr index} {
        set end [link_end $index]
        set y [pad_y $end $chain]
        set x1 [expr {$xa + [column_x $chain $index]}]
        set x2 [expr {$xa + [column_x $chain [expr {$index + 1}]]}]
        via via1 $x1 $y 0.26 0.26
        via via1 $x2 $y 0.26 0.26
        rect metal2 [expr {$x1 - 0.16}] [expr {$y - 0.14}] [expr {$x2 + 0.16}] [expr {$y + 0.14}]
    }
}

# bring the taps out on metal4, from the top ends down across the array
foreach {net x end} $resistor_taps {
    set xr [expr {$xa + $x}]
    set y [pad_y $end riser]
    stack $xr $y
    riser $net $xr $y metal4
}

# draw the compensation capacitor, top plate to the gate, bottom plate to the resistor
puts "Placing the compensation network"
set xcap [dict get $pmos_places xc_comp]
set ycap [expr {$pmos_base + $pmos_y(xc_comp)}]
place $cell(xc_comp) $xcap $ycap xc_comp
set y [expr {$ycap - 12.055 + 0.3}]
riser gate [expr {$xcap - 6.0}] $y metal4

set xres [dict get $pmos_places xr_comp]
set yres [expr {$pmos_base + $pmos_y(xr_comp)}]
place $cell(xr_comp) $xres $yres xr_comp
set g $geometry($cell(xr_comp))
lassign [dict get $g ends] cx0 cy0 cx1 cy1
lassign [dict get $g tap] rx0 ry0 rx1 ry1

# join the resistor's top end to the capacitor's bottom-plate strip on metal4
set y_top [expr {$yres + $cy1 - 0.38}]
stack $xres $y_top
set strip_x [expr {$xcap + 12.92}]
rect metal4 [expr {$strip_x - 0.24}] [expr {$ycap + 12.0}] [expr {$strip_x + 0.24}] [expr {$y_top + 0.25}]
rect metal4 [expr {$strip_x - 0.24}] [expr {$y_top - 0.25}] [expr {$xres + 0.25}] [expr {$y_top + 0.25}]

# bring the lower end out to vrep and the ring to vss
set y_bottom [expr {$yres + $cy0 + 0.38}]
stack $xres $y_bottom
riser vrep $xres $y_bottom metal4
set y_ring [expr {$yres + $ry0 - 0.45}]
rect metal1 [expr {$xres + 0.75}] [expr {$y_ring - 0.25}] [expr {$xres + 1.25}] [expr {$yres + $ry0 + 0.1}]
stack [expr {$xres + 1.0}] $y_ring
riser vss [expr {$xres + 1.0}] $y_ring metal4

# draw the pMOS rails, each at the top of its own group
foreach net $pmos_rails {
    set left 1e9
    set right -1e9
    set top -1e9
    foreach strap $strapped($net) {
        lassign $strap x0 y x1
        set left [expr {min($left, $x0)}]
        set right [expr {max($right, $x1)}]
        set top [expr {max($top, $y)}]
    }
    set y0 [expr {$top + 0.5}]
    rect metal1 $left $y0 $right [expr {$y0 + $rail_width}]
    foreach strap $strapped($net) {
        lassign $strap x0 y x1
        rect metal1 $x0 $y $x1 [expr {$y0 + 0.3}]
    }
    set rail_pin($net) [list [expr {$left + 0.4}] [expr {$y0 + $rail_width / 2.0}]]
}

# join the n-wells of each pMOS group
set previous {}
foreach item $pmos_row {
    if {$item eq "gap"} {set previous {}; continue}
    if {![info exists device($item)]} continue
    set g $geometry($cell($item))
    lassign [dict get $g bbox] bx0 by0 bx1 by1
    set xc [dict get $pmos_places $item]
    set yc [expr {$pmos_base + $pmos_y($item)}]
    if {[llength $previous]} {
        lassign $previous left bottom top
        rect nwell $left [expr {max($bottom, $yc + $by0)}] [expr {$xc + $bx0}] [expr {min($top, $yc + $by1)}]
    }
    set previous [list [expr {$xc + $bx1}] [expr {$yc + $by0}] [expr {$yc + $by1}]]
}

# draw the tracks
foreach net [array names track_taps] {
    set xs $track_taps($net)
    set y [track_y $track_of($net)]
    set low [expr {[tcl::mathfunc::min {*}$xs] - 0.35}]
    set high [expr {[tcl::mathfunc::max {*}$xs] + 0.35}]
    rect metal3 $low [expr {$y - 0.2}] $high [expr {$y + 0.2}]
    set track_box($net) [list $low $y]
}

# label the ports on metal
proc pin {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}
foreach net {vddm ibias en} {
    lassign $track_box($net) x y
    pin $net metal3 [expr {$x + 0.2}] $y
}
foreach net $pmos_rails {
    lassign $rail_pin($net) x y
    pin $net metal1 $x $y
}
pin vss metal1 0.4 $vss_y

# write the GDS
puts "Writing $output"
file mkdir [file dirname $output]
gds write $output
quit -noprompt
