# vtune_limit layout

set output build/layout/vtune_limit.gds

# devices, left to right: name, kind, w, l, diffusion strips, gates, body
# The input pair sits in the middle, each half mirrored about the pair's centre.
set row {
    tails nhv 4 2 {tail_lim vss tail_ref} {ibias ibias} vss
    shift_sink nhv 4 2 {gate vss} {ibias} vss
    input_lim nhv 10 1 {out tail_lim} {limited} vss
    input_ref nhv 10 1 {tail_ref mirror} {vref} vss
    shift nhv 4 1 {vpp gate} {out} vss
    switch nhv 10 0.5 {drain vss} {ready} vss
    mirror phv 8 4 {mirror vpp out} {mirror mirror} vpp
    off_out phv 1 0.5 {out vpp} {ready} vpp
    clamp phv 20 0.5 {drain limited} {gate} limited
}

# resistors (w, l, ends) and MIM capacitors (w, l, top plate, bottom plate)
set resistors {
    series 0.5 29.6 {vtune limited}
    degeneration 0.5 80 {tail_lim tail_ref}
}
set capacitors {
    output 15.8 15.8 out vss
}

# routing tracks above the row (drains, sources, bodies) and below it (gates, passives)
set top_tracks {vss vpp limited drain gate out mirror tail_lim tail_ref}
set gate_tracks {ibias limited vref mirror out gate ready vtune tail_lim tail_ref vss}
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
    set name vl_${kind}_[string map {. p} ${w}_${l}_$nf]
    if {[lsearch [cellname list allcells] $name] >= 0} {return $name}
    new_cell $name
    set device sky130_fd_pr__$::generator($kind)
    set parameters [dict merge [sky130::${device}_defaults] [list w $w l $l nf $nf viagt 100]]
    sky130::${device}_draw $parameters
    return $name
}

# The 0.35 um generator draws other widths too, and a 0.5 um body extracts as the generic res_high_po.
proc resistor_cell {w l} {
    set name vl_res_[string map {. p} ${w}_$l]
    if {[lsearch [cellname list allcells] $name] >= 0} {return $name}
    new_cell $name
    set parameters [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] [list w $w l $l]]
    sky130::sky130_fd_pr__res_high_po_0p35_draw $parameters
    return $name
}

proc capacitor_cell {w l} {
    set name vl_mim_[string map {. p} ${w}_$l]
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
foreach {name kind w l strips gates body} $row {
    set cell($name) [mos_cell $kind $w $l [llength $gates]]
}
foreach {name w l ends} $resistors {
    set cell($name) [resistor_cell $w $l]
}
foreach {name w l top bottom} $capacitors {
    set cell($name) [capacitor_cell $w $l]
}

new_cell vtune_limit

# place the row, tops level
set row_top [expr {[tcl::mathfunc::max {*}[lmap {name kind w l strips gates body} $row {half_y $kind $w}]] * 2.0 + 0.5}]
set gap_same 1.5
set gap_well 2.5
set x 0.5
set previous ""
set row_bottom $row_top
foreach {name kind w l strips gates body} $row {
    set nf [llength $gates]
    set half [half_x $kind $l $nf]
    if {$previous ne ""} {
        set x [expr {$x + ($kind eq $previous && ![is_p $kind] ? $gap_same : $gap_well)}]
    }
    set x [expr {$x + $half}]
    set y [expr {$row_top - [half_y $kind $w]}]
    place $cell($name) $x $y $name
    set device($name) [list $x $y]
    set row_bottom [expr {min($row_bottom, $y - [half_y $kind $w])}]
    set x [expr {$x + $half}]
    set previous $kind
}
set row_right $x

# set the channels
set top_base [expr {$row_top + 1.2}]
set gate_base [expr {$row_bottom - 1.0}]
set gate_floor [expr {$gate_base - $track_pitch * ([llength $gate_tracks] - 1)}]

# tap every strip up, every gate finger down, every ring up
puts "Tapping the devices"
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

# place the resistors on their side below the gate channel, one a line, shifted clear of the gate stubs
puts "Placing the passives"
set line_y [expr {$gate_floor - 2.5}]
foreach {name w l ends} $resistors {
    set body [expr {$l - 0.16}]
    set head [expr {$body / 2.0 + 1.08}]
    set half [expr {$body / 2.0 + 2.99}]
    set xc [expr {0.5 + $half}]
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
    set line_y [expr {$line_y - 3.0}]
}
set resistor_floor [expr {$line_y + 1.9}]

# place the capacitors below the resistors, risers to the gate channel on m4
set x 0.5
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
set x [expr {$row_right + 1.5}]
foreach net $gate_tracks {
    if {[lsearch $top_tracks $net] < 0} continue
    set y1 [track_y gate $net]
    set y2 [track_y top $net]
    wire metal4 $net $x [expr {$y1 - 0.2}] [expr {$y2 + 0.2}] 0.5
    via via3 $x $y1 0.32 0.32
    via via3 $x $y2 0.32 0.32
    lappend taps(gate,$net) $x
    lappend taps(top,$net) $x
    set x [expr {$x + 1.0}]
}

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
foreach net {vpp vss ready ibias vref vtune limited} {
    set side [expr {[info exists track_end(gate,$net)] ? "gate" : "top"}]
    lassign $track_end($side,$net) x y
    pin $net metal3 [expr {$x + 0.1}] $y
}

select top cell
lassign [box values] x1 y1 x2 y2
puts "vtune_limit is [format %.1f [expr {($x2 - $x1) / 200.0}]] by [format %.1f [expr {($y2 - $y1) / 200.0}]] um"

# write the GDS
puts "Writing $output"
file mkdir [file dirname $output]
gds write $output
quit -noprompt
