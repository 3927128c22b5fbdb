# osc_buffer layout

# devices: name, kind, w, l (um), drain, gate, source, body
set devices {
    xpd_n      nfet_01v8       0.42 0.15 pd_b    pd      vss     vss
    xpd_p      pfet_01v8       0.84 0.18 pd_b    pd      vccd    vccd
    xcopy      nfet_g5v0d10v5  4    2    pbias   ibias   vss     vss
    xref       pfet_01v8       2    1    pbias   pbias   vccd    vccd
    xnbias_src pfet_01v8       1    1    nbias   pbias   vccd    vccd
    xnbias     nfet_01v8       2    1    nbias   nbias   vss     vss
    xoff_pbias pfet_01v8       0.42 0.15 pbias   pd_b    vccd    vccd
    xoff_nbias nfet_01v8       0.42 0.15 nbias   pd      vss     vss
    xa_rail    pfet_01v8       16   0.25 a_rail  pd      vccd    vccd
    xa_in_p    nfet_03v3_nvt   2    0.5  a_left  osc_p   a_tail  vss
    xa_in_n    nfet_03v3_nvt   2    0.5  a_right osc_n   a_tail  vss
    xa_tail    nfet_01v8       4    1    a_tail  nbias   vss     vss
    xa_load_l  pfet_01v8_lvt   8    0.5  a_left  a_left  a_rail  a_rail
    xa_load_r  pfet_01v8_lvt   8    0.5  a_right a_right a_rail  a_rail
    xa_mir_l   pfet_01v8_lvt   8    0.5  a_mid   a_left  a_rail  a_rail
    xa_mid     nfet_01v8       1    0.5  a_mid   a_mid   vss     vss
    xa_down    nfet_01v8       1    0.5  a_out   a_mid   vss     vss
    xa_up      pfet_01v8_lvt   8    0.5  a_out   a_right a_rail  a_rail
    xa_off     nfet_01v8       0.42 0.15 a_out   pd      vss     vss
    xa_inv_n   nfet_01v8       0.42 0.15 a_inv   a_out   vss     vss
    xa_inv_p   pfet_01v8       0.84 0.15 a_inv   a_out   vccd    vccd
    xa_nand_n1 nfet_01v8       1    0.15 a_nand  a_inv   a_stack vss
    xa_nand_n2 nfet_01v8       1    0.15 a_stack pd_b    vss     vss
    xa_nand_p1 pfet_01v8       1    0.15 a_nand  a_inv   vccd    vccd
    xa_nand_p2 pfet_01v8       1    0.15 a_nand  pd_b    vccd    vccd
    xdrv_n     nfet_01v8       2    0.15 osc_out a_nand  vss     vss
    xdrv_p     pfet_01v8       6    0.18 osc_out a_nand  vccd    vccd
    xb_rail    pfet_01v8       16   0.25 b_rail  pd      vccd    vccd
    xb_in_p    nfet_03v3_nvt   2    0.5  b_left  y_p     b_tail  vss
    xb_in_n    nfet_03v3_nvt   2    0.5  b_right y_n     b_tail  vss
    xb_tail    nfet_01v8       4    1    b_tail  nbias   vss     vss
    xb_load_l  pfet_01v8_lvt   8    0.5  b_left  b_left  b_rail  b_rail
    xb_load_r  pfet_01v8_lvt   8    0.5  b_right b_right b_rail  b_rail
    xb_mir_l   pfet_01v8_lvt   8    0.5  b_mid   b_left  b_rail  b_rail
    xb_mid     nfet_01v8       1    0.5  b_mid   b_mid   vss     vss
    xb_up      pfet_01v8_lvt   8    0.5  b_out   b_right b_rail  b_rail
    xb_down    nfet_01v8       1    0.5  b_out   b_out   vss     vss
    dummy_l    nfet_03v3_nvt   2    0.5  vss     vss     vss     vss
    dummy_r    nfet_03v3_nvt   2    0.5  vss     vss     vss     vss
}

# rows left to right, groups split by a gap (um)
# The four input devices sit in the middle of the nMOS row between dummies, their gates facing the
# bottom edge, so that each master node comes in on an equal straight stub.
set nmos_row {
    xcopy gap 1.0
    xpd_n xa_inv_n xa_nand_n1 xa_nand_n2 xdrv_n xa_off xa_down xa_mid xoff_nbias xnbias xa_tail gap 1.0
    dummy_l xa_in_p xa_in_n xb_in_p xb_in_n dummy_r gap 1.0
    xb_tail xb_mid xb_down
}
set pmos_row {
    xpd_p xa_inv_p xa_nand_p1 xa_nand_p2 xdrv_p xoff_pbias xref xnbias_src xa_rail gap 1.6
    xa_up xa_mir_l xa_load_l xa_load_r gap 1.6
    xb_load_l xb_load_r xb_mir_l xb_up gap 1.6
    xb_rail
}
set inputs {xa_in_p xa_in_n xb_in_p xb_in_n dummy_l dummy_r}
set switching {a_out a_inv a_nand a_stack osc_out pd pd_b}
set dummies {dummy_l dummy_r}

# rails that need no channel track
set nmos_rail vss
set pmos_rail vccd
set output build/layout/osc_buffer.gds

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

# stack vias from metal1 to metal4 on 0.5 um pads
proc stack {x y} {
    foreach layer {metal1 via1 metal2 via2 metal3 via3 metal4} {
        if {[string match via* $layer]} {
            via $layer $x $y 0.32 0.32
        } else {
            via $layer $x $y 0.5 0.5
        }
    }
}

# layers of each device kind: gate, ring tap
array set layers {
    nfet_01v8      {nfet psd}
    pfet_01v8      {pfet nsd}
    nfet_01v8_lvt  {nfetlvt psd}
    pfet_01v8_lvt  {pfetlvt nsd}
    nfet_g5v0d10v5 {mvnfet mvpsd}
    pfet_g5v0d10v5 {mvpfet mvnsd}
    nfet_03v3_nvt  {nnfet mvpsd}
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

# draw a device cell and measure its gate, poly and ring
# Gate contacts face the channel; the ring carries a metal1 bar on the rail side.
proc device {kind width length gate_side {bars b}} {
    set name osc_buffer_${kind}_[string map {. p} ${width}_$length]_$gate_side$bars
    if {[info exists ::geometry($name)]} {return $name}
    new_cell $name
    set extra [list w $width l $length nf 1 topc [expr {$gate_side eq "t"}] botc [expr {$gate_side eq "b"}]]
    foreach side {b t} {
        lappend extra viag$side [expr {[string first $side $bars] >= 0 ? 100 : 0}]
    }
    set parameters [dict merge [sky130::sky130_fd_pr__${kind}_defaults] $extra]
    sky130::sky130_fd_pr__${kind}_draw $parameters
    lassign $::layers($kind) gate_type tap_type
    select top cell
    set bbox [to_um [box values]]
    set ::geometry($name) [dict create gate [extent $gate_type] poly [extent poly] \
        tap [extent $tap_type] bbox $bbox]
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

# make the device cells
foreach name [concat $nmos_row $pmos_row] {
    if {![info exists device($name)]} continue
    lassign $device($name) kind width length
    if {[string match p* $kind]} {
        set cell($name) [device $kind $width $length b t]
    } elseif {[lsearch $dummies $name] >= 0} {
        set cell($name) [device $kind $width $length b bt]
    } elseif {[lsearch $inputs $name] >= 0} {
        set cell($name) [device $kind $width $length b b]
    } else {
        set cell($name) [device $kind $width $length t b]
    }
}

# place a row along x
proc row_x {row} {
    set x 0
    set gap 0.3
    set places {}
    foreach item $row {
        if {[string is double $item]} {set gap $item; continue}
        if {$item eq "gap"} continue
        set bbox [dict get $::geometry($::cell($item)) bbox]
        if {[llength $places]} {set x [expr {$x + $gap}]}
        set xc [expr {$x - [lindex $bbox 0]}]
        lappend places $item $xc
        set x [expr {$xc + [lindex $bbox 2]}]
        set gap 0.3
    }
    return [list $places $x]
}

lassign [row_x $nmos_row] nmos_places nmos_width
lassign [row_x $pmos_row] pmos_places pmos_width
set block_width [expr {max($nmos_width, $pmos_width)}]
set nmos_shift [expr {($block_width - $nmos_width) / 2.0}]
set pmos_shift [expr {($block_width - $pmos_width) / 2.0}]

# collect every riser: net, x, layer
set taps {}
set nmos_top 0
set nmos_bottom 0
set pmos_bottom 0
set pmos_top 0
# ring tops of the nMOS row on the channel, the input group on the lowest ring bottom
foreach {name xc} $nmos_places {
    if {[lsearch $inputs $name] >= 0} continue
    lassign [dict get $::geometry($cell($name)) tap] tx0 ty0 tx1 ty1
    set nmos_bottom [expr {min($nmos_bottom, -$ty1 + $ty0)}]
}
foreach {name xc} $nmos_places {
    set xc [expr {$xc + $nmos_shift}]
    lassign $device($name) kind width length drain gate source body
    set g $::geometry($cell($name))
    lassign [dict get $g tap] tx0 ty0 tx1 ty1
    if {[lsearch $inputs $name] < 0} {
        set yc [expr {-$ty1}]
        lappend taps $gate $xc metal2
        set nmos_top [expr {max($nmos_top, $yc + $ty1 + 0.6)}]
    } else {
        set yc [expr {$nmos_bottom - $ty0}]
        set nmos_top [expr {max($nmos_top, $yc + $ty1 + 0.2)}]
    }
    set nmos_x($name) $xc
    set nmos_y($name) $yc
    set offset [side_offset $length 0.6]
    foreach {net sign} [list $drain -1 $source 1] {
        if {$net ne $nmos_rail} {lappend taps $net [expr {$xc + $sign * $offset}] metal2}
    }
}
foreach {name xc} $pmos_places {
    set xc [expr {$xc + $pmos_shift}]
    lassign $device($name) kind width length drain gate source body
    set g $::geometry($cell($name))
    lassign [dict get $g tap] tx0 ty0 tx1 ty1
    set yc [expr {-$ty0}]
    set pmos_x($name) $xc
    set pmos_y($name) $yc
    set offset [side_offset $length 0.8]
    foreach {net sign} [list $drain -1 $source 1] {
        if {$net ne $pmos_rail} {lappend taps $net [expr {$xc + $sign * $offset}] metal4}
    }
    lappend taps $gate $xc metal4
    set pmos_bottom [expr {min($pmos_bottom, $yc + $ty0 - 0.8)}]
    set pmos_top [expr {max($pmos_top, $yc + $ty1)}]
}

# assign tracks by left edge, nets sharing a track where their spans are apart
# The switching nets take the upper tracks, one empty track above the bias and comparator nets,
# because their coupling into nbias and the comparator's own nodes shows up as input load.
foreach {net x layer} $taps {
    if {![info exists span($net)]} {set span($net) [list $x $x]}
    lassign $span($net) low high
    set span($net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
}
set order [lsort -real -index 1 [lmap net [array names span] {list $net [lindex $span($net) 0]}]]
set track_ends {}
foreach class {quiet switching} {
    set first [llength $track_ends]
    if {$class eq "switching"} {
        lappend track_ends 1e9
        incr first
    }
    foreach item $order {
        set net [lindex $item 0]
        if {([lsearch $switching $net] >= 0) != ($class eq "switching")} continue
        lassign $span($net) low high
        set chosen -1
        for {set index $first} {$index < [llength $track_ends]} {incr index} {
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
}
set track_count [llength $track_ends]
set track_pitch 0.8
set channel_height [expr {($track_count + 1) * $track_pitch}]

# vertical plan: vss rail, nMOS row, channel, pMOS row, vccd rail
# Both rows face the channel, so the risers are short and the rail straps take up the height.
set rail_width 0.8
set nmos_base [expr {1.2 + $rail_width + 0.6 - $nmos_bottom}]
set channel_bottom [expr {$nmos_base + $nmos_top}]
set pmos_base [expr {$channel_bottom + $channel_height - $pmos_bottom}]
set top_rail [expr {$pmos_base + $pmos_top + 0.4}]
set block_height [expr {$top_rail + $rail_width + 0.2}]
proc track_y {index} {
    return [expr {$::channel_bottom + ($index + 1) * $::track_pitch}]
}

puts "Drawing osc_buffer, [format %.2f $block_width] by [format %.2f $block_height] um, $track_count tracks"
new_cell osc_buffer

# draw the rails
set vss_y [expr {1.2 + $rail_width / 2.0}]
rect metal1 0 1.2 $block_width [expr {1.2 + $rail_width}]
set vccd_y [expr {$top_rail + $rail_width / 2.0}]
rect metal1 0 $top_rail $block_width [expr {$top_rail + $rail_width}]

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
foreach {name xc} $nmos_places {
    set xc [expr {$xc + $nmos_shift}]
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

    if {[lsearch $dummies $name] >= 0} {
        # tie drain and source to the top bar, the gate to the rail
        foreach sign {-1 1} {
            rect metal1 [expr {$xc + $sign * $inner}] [expr {$yc + $gy1 - 0.1}] [expr {$xc + $sign * $outer}] [expr {$yc + $ty1 - 0.1}]
        }
        set yg [expr {$yc + $py0 + 0.165}]
        rect metal1 [expr {$xc - 0.16}] [expr {$yg - 0.13}] [expr {$xc + 0.16}] [expr {$yg + 0.13}]
        via via1 $xc $yg 0.26 0.26
        via via1 $xc $vss_y 0.26 0.32
        rect metal2 [expr {$xc - 0.14}] [expr {$vss_y - 0.2}] [expr {$xc + 0.14}] [expr {$yg + 0.2}]
        continue
    }

    # bring drain and source out to the channel, or tie the source to the ring
    foreach {net sign} [list $drain -1 $source 1] {
        if {$net eq $nmos_rail} {
            rect metal1 [expr {$xc + $sign * $inner}] [expr {$yc + $ty0 + 0.1}] [expr {$xc + $sign * $outer}] [expr {$yc + $gy0 + 0.1}]
            continue
        }
        set xr [expr {$xc + $sign * $offset}]
        rect metal1 [expr {min($xc + $sign * $inner, $xr - 0.16)}] [expr {$ym - 0.16}] \
            [expr {max($xc + $sign * $inner, $xr + 0.16)}] [expr {$ym + 0.16}]
        via via1 $xr $ym 0.26 0.26
        riser $net $xr $ym metal2
    }

    if {[lsearch $inputs $name] >= 0} {
        # drop the gate straight to the bottom edge as the port stub
        set yg [expr {$yc + $py0 + 0.165}]
        rect metal1 [expr {$xc - 0.16}] [expr {$yg - 0.13}] [expr {$xc + 0.16}] [expr {$yg + 0.13}]
        via via1 $xc $yg 0.26 0.26
        rect metal2 [expr {$xc - 0.14}] 0 [expr {$xc + 0.14}] [expr {$yg + 0.2}]
        set stub($gate) $xc
    } else {
        # lift the gate out of the ring
        set yg [expr {$yc + $ty1 + 0.35}]
        rect metal1 [expr {$xc - 0.16}] [expr {$yc + $py1 - 0.28}] [expr {$xc + 0.16}] [expr {$yg + 0.16}]
        via via1 $xc $yg 0.26 0.26
        riser $gate $xc $yg metal2
    }
}

# draw the pMOS row
foreach {name xc} $pmos_places {
    set xc [expr {$xc + $pmos_shift}]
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

    # strap the ring bar to the vccd rail where the body is vccd
    if {$body eq $pmos_rail} {
        rect metal1 [expr {$xc + $tx0 + 0.11}] [expr {$yc + $ty1 - 0.1}] [expr {$xc + $tx1 - 0.11}] [expr {$top_rail + 0.3}]
    }

    # tie the source to the ring, bring the rest out to the channel
    foreach {net sign} [list $drain -1 $source 1] {
        if {$net eq $source && $source eq $body} {
            rect metal1 [expr {$xc + $sign * $inner}] [expr {$yc + $gy1 - 0.1}] [expr {$xc + $sign * $outer}] [expr {$yc + $ty1 - 0.1}]
            if {$net eq $pmos_rail} continue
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

# join the n-wells of each pMOS group
set previous {}
foreach item $pmos_row {
    if {$item eq "gap"} {set previous {}; continue}
    if {[string is double $item]} continue
    set g $geometry($cell($item))
    lassign [dict get $g bbox] bx0 by0 bx1 by1
    set xc [expr {$pmos_x($item)}]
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
foreach net {osc_p osc_n y_p y_n} {
    pin $net metal2 $stub($net) 0.3
}
foreach net {ibias pd osc_out} {
    lassign $track_box($net) x y
    pin $net metal3 [expr {$x + 0.2}] $y
}
pin vss metal1 0.4 $vss_y
pin vccd metal1 0.4 $vccd_y

# write the GDS
puts "Writing $output"
file mkdir [file dirname $output]
gds write $output
quit -noprompt
