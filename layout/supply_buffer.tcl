# supply_buffer layout

set output build/layout/supply_buffer.gds

# power stage: finger width, gate length and finger count
set follower {100 1 20}
set switch {100 0.5 8}

# small devices, left to right: name, kind, w, l, diffusion strips, gates, body
# The input pair is one ABBA row in shared diffusion (fingers ref, feedback, feedback, ref) with
# a dummy of its own size at each end, every dummy terminal on vss. The clamp sits at the right end
# next to the links between the channels, because wiring on excess, sensed and refd slows the clamp:
# with the clamp in the middle of the row they carried 30 to 40 fF each, and a rail woken with its
# input at vpp peaked at 2.00 V at ff_hot.
set row {
    pair_dummy_left nvt 20 5 {vss vss} {vss} vss
    pair nvt 20 5 {mirror tail gate tail mirror} {ref feedback feedback ref} vss
    pair_dummy_right nvt 20 5 {vss vss} {vss} vss
    pulldowns nhv 4 0.5 {gate vss out} {hold en_b} vss
    bleed_switch nhv 4 0.5 {out bleed} {en} vss
    amp_switch phv 20 0.5 {vpp_amp vpp} {en_b} vpp
    mirror phv 24 6 {mirror vpp_amp gate} {mirror mirror} vpp_amp
    sinks nhv 4 2 {vss tail vss ctail vss bleed vss bleed vss bleed vss bleed vss bleed vss excess}
        {ibias ibias ibias ibias ibias ibias ibias ibias ibias ibias ibias ibias ibias ibias ibias} vss
    clamp_pair nhv 10 1 {sensed ctail refd} {tap vref} vss
    clamp_pull nhv 4 0.5 {gate pull_source} {excess} vss
    clamp_ready nhv 8 0.5 {pull_source vss} {vref} vss
    clamp_diode nhv 0.5 0.5 {excess vss} {excess} vss
    clamp_loads phv 4 1 {sensed vpp_amp excess} {sensed sensed} vpp_amp
    clamp_ref_load phv 4 1 {refd vpp_amp} {refd} vpp_amp
}

# resistors (w, l, ends) and MIM capacitors (w, l, top plate, bottom plate)
set resistors {
    feedback_resistor 0.35 50 {sense feedback}
    divider_top 0.35 1.0 {out tap}
    divider_bottom 0.35 171 {tap vss}
}
set capacitors {
    lead 14 14 gate feedback
    compensation 30 30 gate vss
}

# routing tracks above the row (drains, sources, bodies) and below it (gates, passives)
# sense takes the lowest gate track, next to the feedback resistor, and carries no other tap.
set top_tracks {vss vpp vpp_amp out gate en_b mirror tail ctail bleed excess sensed refd pull_source}
set gate_tracks {ibias ref feedback tap vref hold en en_b excess mirror sensed refd out vss gate sense}
set track_pitch 0.9

proc um {value} {return "[format %.3f $value]um"}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

proc place {cell x y name {orientation 0}} {
    getcell $cell $orientation child 0 0 parent [um $x] [um $y]
    identify $name
}

proc new_cell {name} {
    cellname create $name
    load $name
    box values 0 0 0 0
}

# device cells from the kit's generators
array set generator {nvt nfet_05v0_nvt nhv nfet_g5v0d10v5 phv pfet_g5v0d10v5}

proc mos_cell {kind w l nf} {
    set name sb_${kind}_[string map {. p} ${w}_${l}_$nf]
    if {[lsearch [cellname list allcells] $name] >= 0} {return $name}
    new_cell $name
    set device sky130_fd_pr__$::generator($kind)
    set parameters [dict merge [sky130::${device}_defaults] [list w $w l $l nf $nf viagt 100]]
    sky130::${device}_draw $parameters
    return $name
}

proc resistor_cell {w l} {
    set name sb_res_[string map {. p} ${w}_$l]
    if {[lsearch [cellname list allcells] $name] >= 0} {return $name}
    new_cell $name
    set parameters [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] [list w $w l $l]]
    sky130::sky130_fd_pr__res_high_po_0p35_draw $parameters
    return $name
}

proc capacitor_cell {w l} {
    set name sb_mim_[string map {. p} ${w}_$l]
    new_cell $name
    set parameters [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $l]]
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $parameters
    return $name
}

# generator geometry (um, from the device centre)
# Strips sit l + 0.29 apart, gate contacts 0.275 (nMOS) or 0.32 (pMOS) beyond the diffusion, the
# ring's top metal 0.965 or 1.01 beyond it, and the well edge 0.995 or 1.145 beyond the last strip.
proc pitch {l} {return [expr {$l + 0.29}]}
proc strip_x {l nf k} {return [expr {($k - $nf / 2.0) * [pitch $l]}]}
proc finger_x {l nf k} {return [expr {($k + 0.5 - $nf / 2.0) * [pitch $l]}]}
proc is_p {kind} {return [expr {$kind eq "phv"}]}
proc pad_y {kind w} {return [expr {$w / 2.0 + ([is_p $kind] ? 0.32 : 0.275)}]}
proc ring_y {kind w} {return [expr {$w / 2.0 + ([is_p $kind] ? 1.01 : 0.965)}]}
proc half_x {kind l nf} {return [expr {$nf * [pitch $l] / 2.0 + ([is_p $kind] ? 1.145 : 0.995)}]}
proc half_y {kind w} {return [expr {$w / 2.0 + ([is_p $kind] ? 1.485 : 1.29)}]}

# m2 and m4 wires, kept to check that no two nets touch
set wires {}
proc wire {layer net x y1 y2 width} {
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
    lappend ::wires [list $layer $net [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2]
}

proc clashes {layer net x1 y1 x2 y2} {
    set space [expr {$layer eq "metal2" ? 0.14 : 0.3}]
    foreach other $::wires {
        lassign $other other_layer other_net ox1 oy1 ox2 oy2
        if {$other_layer ne $layer || $other_net eq $net} continue
        if {$x1 < $ox2 + $space && $ox1 < $x2 + $space && $y1 < $oy2 + $space && $oy1 < $y2 + $space} {
            return [list $other_net $ox1 $oy1 $ox2 $oy2]
        }
    }
    return {}
}

proc check_wires {} {
    foreach item $::wires {
        set other [clashes {*}$item]
        if {[llength $other]} {error "wire [lrange $item 0 1] at [lrange $item 2 end] touches $other"}
    }
}

# track taps: drop a stub from a terminal to its track and note the tap
proc track_y {side net} {
    set index [lsearch [set ::${side}_tracks] $net]
    if {$index < 0} {error "no $side track for $net"}
    if {$side eq "top"} {return [expr {$::top_base + $::track_pitch * $index}]}
    return [expr {$::gate_base - $::track_pitch * $index}]
}

# A via pad on a 0.23 um strip or gate contact needs metal 1 beyond it on two opposite sides.
proc tap {side net x y {pad vertical}} {
    set yt [track_y $side $net]
    if {$pad eq "vertical"} {
        via metal1 $x $y 0.26 0.4
    } else {
        via metal1 $x $y 0.46 0.26
    }
    via via1 $x $y 0.26 0.26
    set sign [expr {$yt > $y ? 1 : -1}]
    wire metal2 $net $x [expr {$y - 0.17 * $sign}] [expr {$yt + 0.2 * $sign}] 0.28
    via via2 $x $yt 0.28 0.28
    lappend ::taps($side,$net) $x
}

# tap a guard ring from a pad on its top metal, which is narrower than a via pad
proc ring_tap {net x y} {
    via metal1 $x $y 0.5 0.32
    tap top $net $x $y
}

proc riser {net x y width} {
    set yt [track_y gate $net]
    wire metal4 $net $x $y [expr {$yt + 0.2}] $width
    via via3 $x $yt 0.32 0.32
    lappend ::taps(gate,$net) $x
}

# make every device cell first, because a generator draws into the open cell
puts "Drawing the device cells"
lassign $follower follower_w follower_l follower_nf
lassign $switch switch_w switch_l switch_nf
set follower_cell [mos_cell nvt $follower_w $follower_l $follower_nf]
set switch_cell [mos_cell phv $switch_w $switch_l $switch_nf]
foreach {name kind w l strips gates body} $row {
    set cell($name) [mos_cell $kind $w $l [llength $gates]]
}
foreach {name w l ends} $resistors {
    set cell($name) [resistor_cell $w $l]
}
foreach {name w l top bottom} $capacitors {
    set cell($name) [capacitor_cell $w $l]
}

new_cell supply_buffer

# place the power stage, follower left and switch right, with diffusion from y = 0.6
set follower_half [half_x nvt $follower_l $follower_nf]
set switch_half [half_x phv $switch_l $switch_nf]
set x_follower [expr {$follower_half + 0.5}]
set x_switch [expr {$x_follower + $follower_half + 3.0 + $switch_half}]
set y_power [expr {$follower_w / 2.0 + 1.8}]
place $follower_cell $x_follower $y_power follower
place $switch_cell $x_switch $y_power switch
set power_top [expr {$y_power + [half_y phv $switch_w]}]
set power_right [expr {$x_switch + $switch_half}]

# place the row right of the switch, tops level with the power stage
set gap_same 1.5
set gap_well 2.5
set x [expr {$power_right + $gap_well}]
set previous phv
set row_bottom $power_top
foreach {name kind w l strips gates body} $row {
    set nf [llength $gates]
    set half [half_x $kind $l $nf]
    set x [expr {$x + ($kind eq $previous && ![is_p $kind] ? $gap_same : $gap_well) + $half}]
    set y [expr {$power_top - [half_y $kind $w]}]
    place $cell($name) $x $y $name
    set device($name) [list $x $y]
    set row_bottom [expr {min($row_bottom, $y - [half_y $kind $w])}]
    set x [expr {$x + $half}]
    set previous $kind
}
set row_right $x

# set the channels
set top_base [expr {$power_top + 1.2}]
set gate_base [expr {$row_bottom - 1.0}]
set gate_floor [expr {$gate_base - $track_pitch * ([llength $gate_tracks] - 1)}]

# tap every strip up, every gate finger down, every ring up
puts "Tapping the small devices"
foreach {name kind w l strips gates body} $row {
    lassign $device($name) xc yc
    set nf [llength $gates]
    set k 0
    foreach net $strips {
        set y [expr {$yc + max($w / 2.0 - 0.3, 0)}]
        tap top $net [expr {$xc + [strip_x $l $nf $k]}] $y
        incr k
    }
    set k 0
    foreach net $gates {
        tap gate $net [expr {$xc + [finger_x $l $nf $k]}] [expr {$yc - [pad_y $kind $w]}] across
        incr k
    }
    ring_tap $body [expr {$xc + [strip_x $l $nf $nf] + 0.45}] [expr {$yc + [ring_y $kind $w]}]
}

# join the power stage's strips to alternating m3 bands
# Ten bands of 8.4 um, 10 um apart: even bands carry drain from the switch to the follower,
# odd bands out over the follower and vpp over the switch.
puts "Strapping the power stage"
set bands 10
set band_half 4.2
proc band_y {i} {return [expr {$::y_power - 45.0 + 10.0 * $i}]}
set follower_left [expr {$x_follower + [strip_x $follower_l $follower_nf 0] - 0.5}]
set follower_right [expr {$x_follower + [strip_x $follower_l $follower_nf $follower_nf] + 0.5}]
set switch_left [expr {$x_switch + [strip_x $switch_l $switch_nf 0] - 0.5}]
set switch_right [expr {$x_switch + [strip_x $switch_l $switch_nf $switch_nf] + 0.5}]
for {set i 0} {$i < $bands} {incr i} {
    set yb [band_y $i]
    set y1 [expr {$yb - $band_half}]
    set y2 [expr {$yb + $band_half}]
    if {$i % 2 == 0} {
        rect metal3 $follower_left $y1 $switch_right $y2
    } else {
        rect metal3 $follower_left $y1 $follower_right $y2
        rect metal3 $switch_left $y1 $switch_right $y2
    }
}

proc strap {x strip_net i} {
    set band_net [expr {$i % 2 == 0 ? "drain" : "source"}]
    if {$strip_net ne $band_net} return
    set yb [band_y $i]
    via metal1 $x $yb 0.26 8.2
    via via1 $x $yb 0.26 8.0
    via metal2 $x $yb 0.32 8.4
    via via2 $x $yb 0.28 8.0
}
for {set k 0} {$k <= $follower_nf} {incr k} {
    set x [expr {$x_follower + [strip_x $follower_l $follower_nf $k]}]
    for {set i 0} {$i < $bands} {incr i} {
        strap $x [expr {$k % 2 ? "drain" : "source"}] $i
    }
}
for {set k 0} {$k <= $switch_nf} {incr k} {
    set x [expr {$x_switch + [strip_x $switch_l $switch_nf $k]}]
    for {set i 0} {$i < $bands} {incr i} {
        strap $x [expr {$k % 2 ? "source" : "drain"}] $i
    }
}

# raise out and vpp on m4 planes from the odd bands to their tracks
# Drop at 10 mA in the metal, worst path: 0.3 mV along a follower strip and 0.8 mV along a switch
# strip (m1, at most 11 um to a band), 0.3 mV along a drain band (m3, 2 mA a band), under 1 mV on
# the out plane (m4, 26.8 um wide) and 2.9 mV on the vpp plane (m4, 7.3 um wide, 92 um to the
# label). About 5.3 mV in all, under the 10 mV allowed.
foreach {net left right} [list out $follower_left $follower_right vpp $switch_left $switch_right] {
    set yt [track_y top $net]
    rect metal4 $left [expr {[band_y 1] - $band_half}] $right [expr {$yt + 0.2}]
    for {set i 1} {$i < $bands} {incr i 2} {
        set yb [band_y $i]
        rect via3 [expr {$left + 0.3}] [expr {$yb - 4.0}] [expr {$right - 0.3}] [expr {$yb + 4.0}]
    }
    rect via3 [expr {$left + 0.3}] [expr {$yt - 0.16}] [expr {$right - 0.3}] [expr {$yt + 0.16}]
    lappend taps(top,$net) $left $right
    set plane($net) [list [expr {$right - 0.6}] [expr {$yt - 0.6}]]
}

# join the follower gates and the switch gates along their top contacts, then tap them
foreach {xc l nf kind net w} [list $x_follower $follower_l $follower_nf nvt gate $follower_w \
        $x_switch $switch_l $switch_nf phv en_b $switch_w] {
    set yg [expr {$y_power + [pad_y $kind $w]}]
    set x1 [expr {$xc + [finger_x $l $nf 0] - $l / 2.0 + 0.02}]
    set x2 [expr {$xc + [finger_x $l $nf [expr {$nf - 1}]] + $l / 2.0 - 0.02}]
    rect metal1 $x1 [expr {$yg - 0.115}] $x2 [expr {$yg + 0.115}]
    foreach k [list 1 [expr {$nf / 2}] [expr {$nf - 2}]] {
        tap top $net [expr {$xc + [finger_x $l $nf $k]}] $yg across
    }
}
ring_tap vss [expr {$x_follower + [strip_x $follower_l $follower_nf $follower_nf] + 0.45}] \
    [expr {$y_power + [ring_y nvt $follower_w]}]
ring_tap vpp [expr {$x_switch + [strip_x $switch_l $switch_nf $switch_nf] + 0.45}] \
    [expr {$y_power + [ring_y phv $switch_w]}]

# place the resistors on their side below the gate channel, shifted clear of the gate stubs
# The divider's long leg takes a line of its own under the other two.
puts "Placing the passives"
set line_y [expr {$gate_floor - 2.5}]
set x [expr {$power_right + $gap_well}]
foreach {name w l ends} $resistors {
    if {$l > 100} {
        set line_y [expr {$line_y - 3.0}]
        set x [expr {$power_right + $gap_well}]
    }
    set body [expr {$l - 0.16}]
    set head [expr {$body / 2.0 + 1.08}]
    set half [expr {$body / 2.0 + 2.99}]
    set xc [expr {$x + $half}]
    while 1 {
        set clear 1
        foreach net $ends side {-1 1} {
            set xh [expr {$xc + $side * $head}]
            if {[llength [clashes metal2 $net [expr {$xh - 0.14}] $line_y [expr {$xh + 0.14}] [track_y gate $net]]]} {set clear 0}
        }
        if {$clear} break
        set xc [expr {$xc + 0.5}]
    }
    place $cell($name) $xc $line_y $name 90
    foreach net $ends side {-1 1} {
        tap gate $net [expr {$xc + $side * $head}] $line_y across
    }
    set x [expr {$xc + $half + 1.0}]
}
set resistor_floor [expr {$line_y - 1.1}]

# place the capacitors below the resistors, risers to the gate channel on m4
set x [expr {$power_right + $gap_well}]
set y_top_edge [expr {$resistor_floor - 2.0}]
foreach {name w l top bottom} $capacitors {
    set xc [expr {$x + $w / 2.0 + 0.93}]
    set yc [expr {$y_top_edge - $l / 2.0 - 0.2}]
    place $cell($name) $xc $yc $name
    riser $top [expr {$xc - 0.73}] [expr {$yc + $l / 2.0 - 0.5}] 1.0
    riser $bottom [expr {$xc + $w / 2.0 + 0.67}] [expr {$yc + $l / 2.0 - 0.5}] 0.48
    set x [expr {$xc + $w / 2.0 + 3.0}]
}

# link the nets found in both channels on m4, right of the row
# The out link sits beside the power stage instead, so that the clamp divider taps out near the plane.
set x [expr {$row_right + 1.5}]
foreach net $gate_tracks {
    if {[lsearch $top_tracks $net] < 0} continue
    if {$net eq "out"} {
        set x_right $x
        set x [expr {$power_right + 1.0}]
    }
    set y1 [track_y gate $net]
    set y2 [track_y top $net]
    wire metal4 $net $x [expr {$y1 - 0.2}] [expr {$y2 + 0.2}] 0.5
    via via3 $x $y1 0.32 0.32
    via via3 $x $y2 0.32 0.32
    lappend taps(gate,$net) $x
    lappend taps(top,$net) $x
    set x [expr {$net eq "out" ? $x_right : $x + 1.0}]
}

# pad the sense track on m4 left of the resistor's tap
# The macro lands a via from m5 on the pad and runs the sense line to the rail at the load, so keep
# every other m4 shape 1 um clear of the pad.
set pad_x [expr {[lindex $taps(gate,sense) 0] - 1.2}]
set pad_y [track_y gate sense]
wire metal4 sense $pad_x [expr {$pad_y - 0.8}] [expr {$pad_y + 0.8}] 1.6
via via3 $pad_x $pad_y 0.32 0.32
lappend taps(gate,sense) $pad_x

# draw the tracks over their taps
foreach side {top gate} {
    foreach net [set ${side}_tracks] {
        if {![info exists taps($side,$net)]} {error "$net has no tap on the $side channel"}
        set xs $taps($side,$net)
        set y [track_y $side $net]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.4}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.4}]
        rect metal3 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
        set track_end($side,$net) [list $x1 $y]
    }
}
check_wires

# label the ports on metal
proc pin {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}
pin out metal4 {*}$plane(out)
pin vpp metal4 {*}$plane(vpp)
pin sense metal4 $pad_x $pad_y
foreach net {vss ref en en_b hold ibias vref} {
    set side [expr {[info exists track_end(gate,$net)] ? "gate" : "top"}]
    lassign $track_end($side,$net) x y
    pin $net metal3 [expr {$x + 0.1}] $y
}

select top cell
lassign [box values] x1 y1 x2 y2
puts "supply_buffer is [format %.1f [expr {($x2 - $x1) / 200.0}]] by [format %.1f [expr {($y2 - $y1) / 200.0}]] um"

# write the GDS
puts "Writing $output"
file mkdir [file dirname $output]
gds write $output
quit -noprompt
