# vref layout

set output build/layout/vref.gds
set top vref
set ports {vpp vss en vref ready ready_b}

# devices, top row first: row, name, kind, w, l, drain, gate, source, body
# The four mirror copies sit between dummies, the branch pair in the middle. The start-up devices
# and the tail bias share the lower row, because every femtofarad on kick and tail_bias delays the
# release of the kick and lets vref overshoot.
set devices {
    mirror dummy_left   pfet 6    20  vpp        vpp       vpp     vpp
    mirror xp_out1      pfet 6    20  vref       gate      vpp     vpp
    mirror xp_a         pfet 6    20  node_a     gate      vpp     vpp
    mirror xp_b         pfet 6    20  node_b     gate      vpp     vpp
    mirror xp_out2      pfet 6    20  vref       gate      vpp     vpp
    mirror dummy_right  pfet 6    20  vpp        vpp       vpp     vpp
    upper  xld_diode    pfet 3    12  mirror     mirror    vpp     vpp
    upper  xld_out      pfet 3    12  gate       mirror    vpp     vpp
    upper  xoff_gate    pfet 1    0.5 gate       en        vpp     vpp
    upper  xp_ready     pfet 1.2  5   ramp       gate      vpp     vpp
    upper  xsq_p        pfet 1    2   ramp_b     ramp      vpp     vpp
    upper  xready_p     pfet 4    0.5 ready      ramp_b    vpp     vpp
    upper  xready_b_p   pfet 4    0.5 ready_b    ready     vpp     vpp
    upper  xinp         pfet 1    0.5 en_b       en        vpp     vpp
    lower  xsu2         pfet 0.42 20  vpp        en_b      pull_up vpp
    lower  xsu1         pfet 0.42 20  pull_up    en_b      kick    vpp
    lower  xoff_kick    nfet 1    0.5 kick       en_b      vss     vss
    lower  xkick        nfet 1    1   kick_drain kick      vss     vss
    lower  xsense       nfet 2    1   kick       tail_bias vss     vss
    lower  xoff_tail    nfet 1    0.5 tail_bias  en_b      vss     vss
    lower  xtail_diode  nfet 4    4   tail_bias  tail_bias vss     vss
    lower  xp_tail      pfet 1.2  5   tail_bias  gate      vpp     vpp
    lower  xtail        nfet 4    4   tail       tail_bias vss     vss
    lower  xin_b        nvt  26   10  mirror     node_b    tail    vss
    lower  xin_a        nvt  26   10  gate       node_a    tail    vss
    lower  xready_reset nfet 1    0.5 ramp       en_b      vss     vss
    lower  xsq_n        nfet 1    2   ramp_b     ramp      vss     vss
    lower  xready_n     nfet 2    0.5 ready      ramp_b    vss     vss
    lower  xready_b_n   nfet 2    0.5 ready_b    ready     vss     vss
    lower  xinn         nfet 1    0.5 en_b       en        vss     vss
}

# resistors of the branches and the output, drawn as equal series segments of 1.41 um poly
# Their segment lengths are within 2% of each other, so the segments interleave in one row and
# every resistor carries the same contact resistance per um.
set chains {
    xrc_a  20 node_a vss
    xrc_b  19 node_b vss
    xr_ptat 3 node_b emit_b
    xr_out 14 vref   vss
}
array set chain_length {xrc_a 1072 xrc_b 1017 xr_ptat 159 xr_out 757}

set row_order {array resistors mirror upper lower}

proc um {value} {return "[format %.3f [expr {round($value * 200.0) / 200.0}]]um"}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# snap the centre first, so that a via keeps its exact size and gets its cut
proc via {layer x y width height} {
    set x [expr {round($x * 200.0) / 200.0}]
    set y [expr {round($y * 200.0) / 200.0}]
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

proc new_cell {name} {
    cellname create $name
    load $name
    box values 0 0 0 0
}

# device cells from the kit's generators, one gate finger each, gate contact on top, guard ring
# strapped on metal1 along its bottom side
proc mos_cell {kind w l} {
    set name ${::top}_${kind}_[string map {. p} $w]_[string map {. p} $l]
    if {[lsearch [cellname list allcells] $name] >= 0} {return $name}
    set generator [dict get {nfet nfet_g5v0d10v5 pfet pfet_g5v0d10v5 nvt nfet_05v0_nvt} $kind]
    new_cell $name
    set parameters [dict merge [sky130::sky130_fd_pr__${generator}_defaults] \
        [list w $w l $l nf 1 topc 1 botc 0 viagb 100]]
    sky130::sky130_fd_pr__${generator}_draw $parameters
    return $name
}

# add a transistor to a row
# The offsets follow the generator's drawing, measured from the cell centre: the diffusion sits
# 0.155 um (n) or 0.18 um (p) low, the guard strap's lower edge lies half the width plus 0.925 or
# 0.95 um below, and the n-well reaches half the width plus 1.31 um and half the length plus 1.29 um.
proc add_mos {row name kind w l drain gate source body} {
    set cell [mos_cell $kind $w $l]
    if {$kind eq "pfet"} {
        lassign {0.18 0.95 0.14 1.29 1.31} shift strap gate_y side end
    } else {
        lassign {0.155 0.925 0.12 0.96 0.955} shift strap gate_y side end
    }
    set half_l [expr {$l / 2.0}]
    set half_w [expr {$w / 2.0}]
    set strip [expr {$half_l + 0.145}]
    lappend ::items($row) [dict create name $name cell $cell body $body \
        half [expr {$half_l + $side}] top [expr {$half_w + $end}] bottom [expr {$half_w + $end}] \
        lift [expr {$half_w + $strap}] ring [expr {$half_l + 0.96}] \
        terminals [list \
            [list $drain [expr {-$strip}] [expr {-$shift}] down] \
            [list $source $strip [expr {-$shift}] down] \
            [list $gate 0 [expr {$half_w + $gate_y}] up]]]
}

# add a poly resistor to a row, its first net on the top contact
# The generator centres the body and puts each contact 1 um beyond its end.
proc add_resistor {row name w l first second {gap ""}} {
    set cell ${::top}_res_[string map {. p} $w]_[string map {. p} $l]
    if {[lsearch [cellname list allcells] $cell] < 0} {
        set generator sky130_fd_pr__res_high_po_[dict get {0.35 0p35 1.41 1p41} $w]
        new_cell $cell
        sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] [list w $w l $l guard 0]]
    }
    set end [expr {$l / 2.0 + 0.9975}]
    set half_height [expr {$l / 2.0 + 2.35}]
    lappend ::items($row) [dict create name $name cell $cell \
        half [expr {$w / 2.0 + 0.6}] top $half_height bottom $half_height lift $half_height \
        terminals [list [list $first 0 $end up] [list $second 0 [expr {-$end}] down]]]
    if {$gap ne ""} {lset ::items($row) end [dict replace [lindex $::items($row) end] gap $gap]}
}

# add a prepared cell to a row, centred on its origin
proc add_cell {row name cell half half_height terminals} {
    lappend ::items($row) [dict create name $name cell $cell half $half top $half_height \
        bottom $half_height lift $half_height terminals $terminals]
}

# pnp array, 5 by 5 at the kit's 6.44 um pitch, branch a's unit in the middle
# Each column's branch b emitters share a metal2 line, which crosses the middle emitter without a
# via. Bases are tied to the shared collector rings on local interconnect.
proc pnp_array {} {
    set cell ${::top}_pnp
    set pitch 6.44
    set corner [expr {-(4 * $pitch + 6.7) / 2.0}]
    new_cell $cell
    box values [um $corner] [um $corner] [um $corner] [um $corner]
    sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40_draw [dict merge \
        [sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40_defaults] {nx 5 ny 5}]
    set bottom [expr {$corner + 0.4}]
    set terminals {}
    for {set i 0} {$i < 5} {incr i} {
        set x0 [expr {$corner + $i * $pitch}]
        set xe [expr {$x0 + 3.35 - 0.8}]
        set top_y [expr {$corner + 4 * $pitch + 3.35 + 0.2}]
        rect metal2 [expr {$xe - 0.16}] $bottom [expr {$xe + 0.16}] $top_y
        lappend terminals [list emit_b $xe $bottom down metal2]
        for {set j 0} {$j < 5} {incr j} {
            set y0 [expr {$corner + $j * $pitch}]
            rect locali [expr {$x0 + 0.4}] [expr {$y0 + 3.1}] [expr {$x0 + 1.1}] [expr {$y0 + 3.6}]
            if {$i == 2 && $j == 2} {
                set xa [expr {$x0 + 3.35 + 0.8}]
                via via1 $xa [expr {$y0 + 3.35}] 0.26 0.26
                rect metal2 [expr {$xa - 0.16}] $bottom [expr {$xa + 0.16}] [expr {$y0 + 3.55}]
                lappend terminals [list node_a $xa $bottom down metal2]
            } else {
                via via1 $xe [expr {$y0 + 3.35}] 0.26 0.26
            }
        }
    }

    # strap the bottom collector ring to metal1 for vss
    set y_ring [expr {$corner + 0.375}]
    rect viali [expr {$corner + 1.0}] [expr {$y_ring - 0.085}] [expr {-$corner - 1.0}] [expr {$y_ring + 0.085}]
    rect metal1 [expr {$corner + 0.9}] [expr {$y_ring - 0.16}] [expr {-$corner - 0.9}] [expr {$y_ring + 0.16}]
    lappend terminals [list vss [expr {$corner + $pitch + 0.2}] $y_ring down metal1]
    return [list $cell [expr {-$corner}] $terminals]
}

# MIM capacitor with both plates brought out on metal4, top plate first
proc mim {name w l top bottom} {
    set cell ${::top}_mim_[string map {. p} $w]
    new_cell $cell
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [list w $w l $l]]
    set terminals [list [list $top -0.73 0 down metal4] [list $bottom [expr {$w / 2.0 + 0.67}] 0 down metal4]]
    return [list $cell [expr {$w / 2.0 + 1.43}] [expr {$l / 2.0 + 0.7}] $terminals]
}

foreach {row name kind w l drain gate source body} $devices {
    add_mos $row $name $kind $w $l $drain $gate $source $body
}

# place the pnp array and the capacitors
lassign [pnp_array] cell half pins
add_cell array pnp $cell [expr {$half + 0.5}] [expr {$half + 0.5}] $pins
foreach {name w l plate_top plate_bottom} {xc_a 12 12 node_a vss xc_ready 32 32 ramp vss} {
    lassign [mim $name $w $l $plate_top $plate_bottom] cell half half_height pins
    add_cell array $name $cell $half $half_height $pins
}

# interleave the resistor segments by their fractional position in each chain, dummies at both ends
set order {}
foreach {name count first last} $chains {
    for {set k 1} {$k <= $count} {incr k} {
        lappend order [list [expr {($k - 0.5) / $count}] $name $k $count $first $last]
    }
}
set segment_gap 0.6
set dummy_length 53.5
add_resistor resistors xr_kick 0.35 67 gate kick_drain
add_resistor resistors dummy_first 1.41 $dummy_length vss vss $segment_gap
foreach entry [lsort -real -index 0 $order] {
    lassign $entry position name k count first last
    set length [expr {round(200.0 * $chain_length($name) / $count) / 200.0}]
    set before [expr {$k == 1 ? $first : "${name}_[expr {$k - 1}]"}]
    set after [expr {$k == $count ? $last : "${name}_$k"}]
    if {$k % 2} {
        add_resistor resistors ${name}_segment$k 1.41 $length $before $after $segment_gap
    } else {
        add_resistor resistors ${name}_segment$k 1.41 $length $after $before $segment_gap
    }
}
add_resistor resistors dummy_last 1.41 $dummy_length vss vss

# routing pitches (um)
set gap 2.0
set track_pitch 0.8
set channel_margin 1.0
set spine_pitch 1.2
set wire_spacing 0.46

# place each row from x = 0, rows bottom-aligned on their guard straps
proc place_rows {} {
    foreach row $::row_order {
        set x 0
        set low 1e9
        set high -1e9
        foreach item $::items($row) {
            set cx [expr {$x + [dict get $item half]}]
            set gap [expr {[dict exists $item gap] ? [dict get $item gap] : $::gap}]
            set x [expr {$cx + [dict get $item half] + $gap}]
            set lift [dict get $item lift]
            set low [expr {min($low, $lift - [dict get $item bottom])}]
            set high [expr {max($high, $lift + [dict get $item top])}]
            lappend placed($row) [dict set item x $cx]
        }
        set ::items($row) $placed($row)
        set ::row_extent($row) [list $low $high [expr {$x - $::gap}]]
    }
}

# collect the terminals of a row into its two channels
proc collect_terminals {} {
    foreach row $::row_order {
        set ::terminals($row,up) {}
        set ::terminals($row,down) {}
        foreach item $::items($row) {
            foreach terminal [dict get $item terminals] {
                lassign $terminal net dx dy direction start
                if {$start eq ""} {set start metal1}
                lappend ::terminals($row,$direction) [list $net [expr {[dict get $item x] + $dx}] \
                    [expr {[dict get $item lift] + $dy}] $start [dict get $item name]]
            }
        }
        # one body drop at the left end of each run of guard rings on one net
        set run_net ""
        foreach item $::items($row) {
            if {![dict exists $item body]} {
                set run_net ""
                continue
            }
            set net [dict get $item body]
            set left [expr {[dict get $item x] - [dict get $item ring]}]
            set right [expr {[dict get $item x] + [dict get $item ring]}]
            if {$net ne $run_net} {
                lappend ::rails($row) [list $net [expr {$left - 1.2}] $right]
                lappend ::terminals($row,down) [list $net [expr {$left - 0.8}] 0.115 metal1 rail]
                set run_net $net
            } else {
                lset ::rails($row) end 2 $right
            }
        }
    }
}

# check the spacing of the vertical wires in each channel
proc check_wires {} {
    foreach key [array names ::terminals] {
        set xs [lsort -real [lmap terminal $::terminals($key) {lindex $terminal 1}]]
        foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
            if {$b - $a < $::wire_spacing} {error "wires at $a and $b in $key are too close"}
        }
    }
}

# give every net that reaches more than one channel a spine on metal4, over the rows near the
# middle of its terminals; metal4 risers of capacitors keep their columns
proc plan_spines {} {
    set blocked {}
    foreach key [array names ::terminals] {
        foreach terminal $::terminals($key) {
            lassign $terminal net x y start
            dict lappend channels_of $net $key
            dict lappend xs_of $net $x
            if {$start eq "metal4"} {lappend blocked $x}
        }
    }
    set nets {}
    foreach net [dict keys $channels_of] {
        if {[llength [lsort -unique [dict get $channels_of $net]]] > 1} {
            lappend nets [list [llength [dict get $xs_of $net]] $net]
        }
    }
    set taken {}
    foreach entry [lsort -integer -decreasing -index 0 $nets] {
        set net [lindex $entry 1]
        set xs [lsort -real [dict get $xs_of $net]]
        set wanted [lindex $xs [expr {[llength $xs] / 2}]]
        for {set step 0} {1} {incr step} {
            set x [expr {$wanted + ($step % 2 ? 1 : -1) * ($step + 1) / 2 * 0.2}]
            set free 1
            foreach other $taken {
                if {abs($x - $other) < $::spine_pitch} {set free 0; break}
            }
            foreach other $blocked {
                if {abs($x - $other) < 1.0} {set free 0; break}
            }
            if {$free} break
        }
        set ::spine($net) $x
        lappend taken $x
    }
}

# assign the tracks of one channel, left edge first
proc plan_tracks {key} {
    set spans {}
    foreach terminal $::terminals($key) {
        lassign $terminal net x
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] low high
            dict set spans $net [list [expr {min($low, $x - 0.4)}] [expr {max($high, $x + 0.4)}]]
        } else {
            dict set spans $net [list [expr {$x - 0.4}] [expr {$x + 0.4}]]
        }
    }
    foreach net [dict keys $spans] {
        if {[info exists ::spine($net)]} {
            lassign [dict get $spans $net] low high
            dict set spans $net [list [expr {min($low, $::spine($net) - 0.4)}] [expr {max($high, $::spine($net) + 0.4)}]]
        }
    }
    set ends {}
    set ::tracks($key) {}
    set order [lsort -real -index 0 [lmap net [dict keys $spans] {list [lindex [dict get $spans $net] 0] $net}]]
    foreach entry $order {
        set net [lindex $entry 1]
        lassign [dict get $spans $net] low high
        set index 0
        while {$index < [llength $ends] && [lindex $ends $index] + 0.5 > $low} {incr index}
        if {$index == [llength $ends]} {lappend ends $high} else {lset ends $index $high}
        lappend ::tracks($key) [list $net $index $low $high]
    }
    return [llength $ends]
}

# stack channels and rows from the bottom
proc stack_rows {} {
    set y 0
    foreach row [lreverse $::row_order] {
        lassign $::row_extent($row) low high
        set count [plan_tracks $row,down]
        set first [expr {$y + $::channel_margin + ($count - 1) * $::track_pitch}]
        set ::track_top($row,down) $first
        set ::track_step($row,down) [expr {-$::track_pitch}]
        set y [expr {$first + $::channel_margin - $low}]
        set ::baseline($row) $y
        set y [expr {$y + $high}]
        set count [plan_tracks $row,up]
        set ::track_top($row,up) [expr {$y + $::channel_margin}]
        set ::track_step($row,up) $::track_pitch
        set y [expr {$y + 2 * $::channel_margin + max(0, $count - 1) * $::track_pitch}]
    }
    return $y
}

proc track_y {key index} {
    return [expr {$::track_top($key) + $index * $::track_step($key)}]
}

# draw the devices, rails, wires, tracks and spines
proc draw_all {} {
    foreach row $::row_order {
        set base $::baseline($row)
        foreach item $::items($row) {
            getcell [dict get $item cell] child 0 0 parent [um [dict get $item x]] \
                [um [expr {$base + [dict get $item lift]}]]
            identify [dict get $item name]
        }
        if {[info exists ::rails($row)]} {
            foreach rail $::rails($row) {
                lassign $rail net left right
                rect metal1 $left $base $right [expr {$base + 0.23}]
            }
        }
        foreach direction {up down} {
            set key $row,$direction
            foreach track $::tracks($key) {
                lassign $track net index low high
                set y_track [track_y $key $index]
                set track_of($net) $y_track
                rect metal3 $low [expr {$y_track - 0.2}] $high [expr {$y_track + 0.2}]
                if {[info exists ::spine($net)]} {
                    via via3 $::spine($net) $y_track 0.32 0.32
                    lappend ::spine_ys($net) $y_track
                }
                if {![info exists ::label_at($net)]} {
                    set ::label_at($net) [list metal3 [expr {$low + 0.1}] $y_track]
                }
            }
            foreach terminal $::terminals($key) {
                lassign $terminal net x dy start
                set y0 [expr {$base + $dy}]
                set y1 $track_of($net)
                if {$start eq "metal1"} {
                    via metal1 $x $y0 0.32 0.32
                    via via1 $x $y0 0.26 0.26
                }
                set sign [expr {$y1 > $y0 ? 1 : -1}]
                if {$start eq "metal4"} {
                    rect metal4 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] [expr {$y1 + $sign * 0.2}]
                    via via3 $x $y1 0.32 0.32
                } else {
                    rect metal2 [expr {$x - 0.16}] [expr {$y0 - $sign * 0.16}] [expr {$x + 0.16}] [expr {$y1 + $sign * 0.2}]
                    via via2 $x $y1 0.28 0.28
                }
            }
            unset -nocomplain track_of
        }
    }
    foreach net [array names ::spine] {
        set ys $::spine_ys($net)
        set x $::spine($net)
        rect metal4 [expr {$x - 0.3}] [expr {[tcl::mathfunc::min {*}$ys] - 0.4}] \
            [expr {$x + 0.3}] [expr {[tcl::mathfunc::max {*}$ys] + 0.4}]
        set ::label_at($net) [list metal4 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]]
    }
}

# build the block
puts "Drawing $top"
place_rows
collect_terminals
check_wires
set width 0
foreach row $row_order {set width [expr {max($width, [lindex $row_extent($row) 2])}]}
plan_spines
new_cell $top
set height [stack_rows]
draw_all
puts "$top is [format %.2f $width] by [format %.2f $height] um"

# label the ports on metal
foreach net $ports {
    lassign $label_at($net) layer x y
    box values [um $x] [um $y] [um $x] [um $y]
    label $net c $layer
}

# write the GDS
puts "Writing $output"
file mkdir [file dirname $output]
gds write $output
quit -noprompt
