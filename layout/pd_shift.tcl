# pd_shift layout

set output build/layout/pd_shift.gds
set top pd_shift
set ports {vccd vpp vss pd en en_b}

# devices, top row first: row, name, kind, w, l, drain, gate, source, body
set devices {
    p xpin  pfet 4    0.5 pd_b   pd     vccd vccd
    p xpset pfet 0.5  1   hold   hold_b vpp  vpp
    p xpclr pfet 0.5  1   hold_b hold   vpp  vpp
    p xpdef pfet 0.42 8   hold_b vccd   vpp  vpp
    p xpen  pfet 10   0.5 en     hold_b vpp  vpp
    p xpenb pfet 10   0.5 en_b   en     vpp  vpp
    n xnin  nfet 2    0.5 pd_b   pd     vss  vss
    n xnset nfet 4    0.5 hold   pd     vss  vss
    n xnclr nfet 4    0.5 hold_b pd_b   vss  vss
    n xnen  nfet 4    0.5 en     hold_b vss  vss
    n xnenb nfet 4    0.5 en_b   en     vss  vss
}
set row_order {p n}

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

foreach {row name kind w l drain gate source body} $devices {
    add_mos $row $name $kind $w $l $drain $gate $source $body
}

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
            set x [expr {$cx + [dict get $item half] + $::gap}]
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
                lassign $terminal net dx dy direction
                lappend ::terminals($row,$direction) [list $net [expr {[dict get $item x] + $dx}] \
                    [expr {[dict get $item lift] + $dy}] metal1 [dict get $item name]]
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
                rect metal2 [expr {$x - 0.16}] [expr {$y0 - $sign * 0.16}] [expr {$x + 0.16}] [expr {$y1 + $sign * 0.2}]
                via via2 $x $y1 0.28 0.28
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
