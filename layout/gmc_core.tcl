# gmc_core layout

# gm_cell columns, one inverter each: gate, drain, pMOS rail, nMOS and pMOS width (um, L = 1 um)
# The cross pair (outer) and the shunt pair (inner) share one centroid, so their 0.95 ratio holds
# under a gradient.
set columns {
    inp  outn vdd  12    36
    outn outp vdd  12    36
    outp outp vddq 11.4  34.2
    outn outn vddq 11.4  34.2
    outp outn vdd  12    36
    inn  outp vdd  12    36
}

# gm_cell_master, the same cell with its shunt pair at 0.94
set master_cell_columns {
    inp  outn vdd  12    36
    outn outp vdd  12    36
    outp outp vddq 11.28 33.84
    outn outn vddq 11.28 33.84
    outp outn vdd  12    36
    inn  outp vdd  12    36
}
set gate_length 1

# MIM units (w and l in um) and the number of units on each side of a node
# A node unit is 121.1 fF by the model's area and perimeter terms, and the counts keep every node
# within 0.4% of its sized value.
set node_unit {7.62 7.62}
set node_count {c1 19 cl 21 c3 27 osc 26}
set notch_unit {5.2 22.91}
set supply_unit {24.84 24.84}
set supply_count 4

# row, left to right, with each unit's pins on the core's nets
set row {
    dummy {}
    g1a {inp inp inn inn outp n1p outn n1n}
    g1b {inp inp inn inn outp n1p outn n1n}
    g2  {inp n1p inn n1n outp n1n outn n1p}
    g3  {inp n1p inn n1n outp nlp outn nln}
    g4  {inp nlp inn nln outp n1n outn n1p}
    g5  {inp outp inn outn outp nln outn nlp}
    g6  {inp nlp inn nln outp outp outn outn}
    g7  {inp outp inn outn outp outn outn outp}
    dummy {}
    xa  {inp osc_p inn osc_n outp y_p outn y_n}
    xb  {inp y_p inn y_n outp osc_n outn osc_p}
    dummy {}
}

# channel tracks under the row, top first, with vss shields
set filter_tracks {inp inn vss n1p n1n vss nlp nln vss outp outn}
set master_tracks {osc_p osc_n vss y_p y_n vss vddm}

# capacitor columns under the channel
set rows 7
set filter_columns {n1p n1n n1p n1n n1p n1n notch nlp nln nlp nln nlp nln outp outn outp outn outp outn outp outn}
set master_columns {osc_p osc_n y_p y_n osc_p osc_n y_p y_n osc_p osc_n y_p y_n osc_p osc_n y_p y_n supply}
set node_of {n1p c1 n1n c1 nlp cl nln cl outp c3 outn c3 osc_p osc osc_n osc y_p osc y_n osc}

# notch halves, left to right: top plate, bottom plate
set notch_halves {n1p outp n1n outn outn n1n outp n1p}

set output build/layout/gmc_core.gds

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

# device cells from the kit's generators
proc device {kind width} {
    set name gmc_${kind}_[string map {. p} $width]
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

proc capacitor {name size} {
    new_cell $name
    lassign $size width length
    set parameters [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [list w $width l $length]]
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $parameters
    return $name
}

# gm_cell geometry (um)
# The offsets follow the kit generators' drawing of a 1 um gate with its guard ring: ring half width
# 1.48, source and drain strips 0.53 to 0.76 from the gate centre, gate contact 0.66 to 0.89 inside
# the ring.
set pitch_in_well 3.1
set pitch_across_wells 4.3
set margin 0.7
set n_top 14.19
set p_bottom [expr {$n_top + 2.8}]
array set track [list outp [expr {$n_top + 0.4}] outn [expr {$n_top + 1.5}] \
    inp [expr {$n_top + 2.6}] inn [expr {$n_top + 2.6}]]
set vdd_rail [list [expr {$p_bottom + 37.44}] [expr {$p_bottom + 38.44}]]
set vddq_rail [list [expr {$p_bottom + 38.9}] [expr {$p_bottom + 39.9}]]
set cell_height [expr {$p_bottom + 40.2}]

set x [expr {$margin + 1.48}]
set column_x {}
set previous_rail vdd
foreach {gate drain rail n_width p_width} $columns {
    if {[llength $column_x]} {
        set x [expr {$x + ($rail eq $previous_rail ? $pitch_in_well : $pitch_across_wells)}]
    }
    lappend column_x $x
    set previous_rail $rail
}
set cell_width [expr {$x + 1.48 + $margin}]
set half_width [expr {$cell_width / 2.0}]

# pin drops of a unit: pin, in-cell track, x
set drops [list \
    inp inp [expr {[lindex $column_x 0] - 0.7}] \
    inn inn [expr {[lindex $column_x 5] + 0.7}] \
    outp outp 7.0 \
    outn outn [expr {$cell_width - 7.0}]]

# make every device cell before the first gm cell, because the generator draws into the open cell
foreach {gate drain rail n_width p_width} [concat $columns $master_cell_columns] {
    set nfet($n_width) [device nfet $n_width]
    set pfet($p_width) [device pfet $p_width]
}

foreach {cell_name cell_columns} [list gm_cell $columns gm_cell_master $master_cell_columns] {
    puts "Drawing $cell_name, [format %.2f $cell_width] by [format %.2f $cell_height] um"
    new_cell $cell_name

    # draw the vss rail
    rect metal1 0 0.1 $cell_width 0.7

    foreach {gate drain rail n_width p_width} $cell_columns xc $column_x {
        # place the nMOS, tie its source to the ring and rail
        set yn [expr {$n_top - $n_width / 2.0 - 0.895}]
        place $nfet($n_width) $xc $yn n_$gate$drain
        rect metal1 [expr {$xc + 0.53}] [expr {$n_top - $n_width - 1.45}] [expr {$xc + 0.76}] [expr {$n_top - $n_width - 1.0}]
        rect metal1 [expr {$xc - 1.19}] 0.1 [expr {$xc + 1.19}] [expr {$n_top - $n_width - 1.41}]

        # place the pMOS, tie its source to the ring
        set yp [expr {$p_bottom + $p_width / 2.0 + 0.92}]
        place $pfet($p_width) $xc $yp p_$gate$drain
        rect metal1 [expr {$xc + 0.53}] [expr {$p_bottom + $p_width + 1.0}] [expr {$xc + 0.76}] [expr {$p_bottom + $p_width + 1.5}]

        # tie the ring to its own rail
        lassign [set ${rail}_rail] low high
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

        # connect gate and drain to their tracks
        set yg $track($gate)
        via via1 $xc $yg 0.26 0.26
        via metal2 $xc $yg 0.28 0.37
        via via2 $xc $yg 0.28 0.28
        via metal2 $xd $track($drain) 0.28 0.37
        via via2 $xd $track($drain) 0.28 0.28
    }

    # run the outputs across the cell, the inputs as short stubs
    foreach net {outp outn} {
        rect metal3 0.3 [expr {$track($net) - 0.2}] [expr {$cell_width - 0.3}] [expr {$track($net) + 0.2}]
    }
    set x0 [lindex $column_x 0]
    set x5 [lindex $column_x 5]
    rect metal3 [expr {$x0 - 0.9}] [expr {$track(inp) - 0.2}] [expr {$x0 + 0.35}] [expr {$track(inp) + 0.2}]
    rect metal3 [expr {$x5 - 0.35}] [expr {$track(inn) - 0.2}] [expr {$x5 + 0.9}] [expr {$track(inn) + 0.2}]

    # stop the supply rails short of the cell edge, so that each unit's rails stay apart
    foreach name {vdd vddq} {
        lassign [set ${name}_rail] low high
        rect metal2 0.3 $low [expr {$cell_width - 0.3}] $high
    }

    # draw one n-well for each rail group
    foreach {first last} {0 1 2 3 4 5} {
        set p_width [lindex $cell_columns [expr {$first * 5 + 4}]]
        rect nwell [expr {[lindex $column_x $first] - 1.48}] $p_bottom \
            [expr {[lindex $column_x $last] + 1.48}] [expr {$p_bottom + $p_width + 1.84}]
    }
}

# draw the capacitor units
puts "Drawing capacitor units"
set unit_cell [capacitor gmc_mim_node $node_unit]
set notch_cell [capacitor gmc_mim_notch $notch_unit]
set supply_cell [capacitor gmc_mim_supply $supply_unit]

# unit geometry as the generator draws it: metal3 plate centred, capacitor 0.73 um left of centre
proc plate {size} {
    lassign $size width length
    return [list [expr {$width / 2.0 + 0.93}] [expr {$length / 2.0 + 0.2}]]
}
proc top_metal {size} {
    lassign $size width length
    return [list [expr {-$width / 2.0 - 0.535}] [expr {$width / 2.0 - 0.925}]]
}

# place the row
puts "Placing the row"
new_cell gmc_core
set units [expr {[llength $row] / 2}]
set row_end [expr {$units * $cell_width}]
set index 0
set dummies {}
foreach {name pins} $row {
    set x0 [expr {$index * $cell_width}]
    if {$name eq "dummy"} {
        place gm_cell $x0 0 dummy$index
        lappend dummies $x0
    } else {
        place [expr {[string match x* $name] ? "gm_cell_master" : "gm_cell"}] $x0 0 $name
        set origin($name) $x0
    }
    incr index
}

# stack vias from one metal to another, on 0.5 um pads
set via_of {metal1 via1 metal2 via2 metal3 via3 metal4}
proc stack {x y from to} {
    set first [lsearch $::via_of $from]
    set last [lsearch $::via_of $to]
    for {set level $first} {$level <= $last} {incr level} {
        set layer [lindex $::via_of $level]
        if {[string match via* $layer]} {
            via $layer $x $y 0.32 0.32
        } else {
            via $layer $x $y 0.5 0.5
        }
    }
}

# draw the vss rail along the row
rect metal1 0 0.1 $row_end 0.7

# join the supply rails of the filter units and of the master units
set filter_left [expr {$origin(g1a) + 0.3}]
set filter_right [expr {$origin(g7) + $cell_width - 0.3}]
set master_left [expr {$origin(xa) + 0.3}]
set master_right [expr {$origin(xb) + $cell_width - 0.3}]
foreach {name rail left right} [list vdd vdd $filter_left $filter_right vddq vddq $filter_left $filter_right \
        vddm vdd $master_left $master_right vddq_master vddq $master_left $master_right] {
    lassign [set ${rail}_rail] low high
    rect metal2 $left $low $right $high
    set rail_box($name) [list $left $low $right $high]
}

# strap the rails on metal5 over the row, each fed at one label near its middle
# Every unit reaches its strap through a via stack at its centre, so the units see equal drops. At
# 0.029 Ohm/sq a 10 um strap over the 178 um filter half carries 3 mA with 0.2 mV from the middle
# to the end units.
set strap(vss) [list 0 2.0 $row_end 11.0]
set strap(vdd) [list $filter_left 41.0 $filter_right 52.0]
set strap(vddm) [list $master_left 41.0 $master_right 52.0]
set strap(vddq) [list $filter_left 59.0 $master_right 67.0]
foreach name {vss vdd vddm vddq} {
    rect metal5 {*}$strap($name)
}

# drop a stack from a metal2 rail to a strap: contact arrays 1.6 um wide, metal4 riser between
proc rail_stack {x y_rail y_low y_high} {
    rect via2 [expr {$x - 0.8}] [expr {$y_rail - 0.3}] [expr {$x + 0.8}] [expr {$y_rail + 0.3}]
    rect via3 [expr {$x - 0.8}] [expr {$y_rail - 0.3}] [expr {$x + 0.8}] [expr {$y_rail + 0.3}]
    rect metal4 [expr {$x - 0.8}] [expr {min($y_low, $y_rail - 0.3)}] [expr {$x + 0.8}] [expr {max($y_high, $y_rail + 0.3)}]
    rect via4 [expr {$x - 0.8}] [expr {$y_low + 0.5}] [expr {$x + 0.8}] [expr {$y_high - 0.5}]
}

foreach {name pins} $row {
    if {$name eq "dummy"} continue
    set xc [expr {$origin($name) + $half_width}]
    set supply [expr {[string match x* $name] ? "vddm" : "vdd"}]
    rail_stack $xc [expr {[lindex $vdd_rail 0] + 0.5}] [lindex $strap($supply) 1] [lindex $strap($supply) 3]
    rail_stack $xc [expr {[lindex $vddq_rail 0] + 0.5}] [lindex $strap(vddq) 1] [lindex $strap(vddq) 3]
}

# stack the vss rail up to its strap at four places in every unit, clear of the pin drops
set vss_offsets {3.9 9.5 12.76 18.36}
for {set n 0} {$n < $units} {incr n} {
    foreach offset $vss_offsets {
        set x [expr {$n * $cell_width + $offset}]
        rect via1 [expr {$x - 0.5}] 0.15 [expr {$x + 0.5}] 0.65
        rect via2 [expr {$x - 0.5}] 0.15 [expr {$x + 0.5}] 0.65
        rect via3 [expr {$x - 0.5}] 0.15 [expr {$x + 0.5}] 0.65
        rect metal4 [expr {$x - 0.6}] 0.15 [expr {$x + 0.6}] [lindex $strap(vss) 3]
        rect via4 [expr {$x - 0.6}] [expr {[lindex $strap(vss) 1] + 0.5}] [expr {$x + 0.6}] [expr {[lindex $strap(vss) 3] - 0.5}]
    }
}

# tie every pin and rail of the dummy units to vss
foreach x0 $dummies {
    set xt [expr {$x0 + $half_width}]
    rect metal3 [expr {$x0 + [lindex $column_x 0] - 0.9}] [expr {$track(inp) - 0.2}] \
        [expr {$x0 + [lindex $column_x 5] + 0.9}] [expr {$track(inp) + 0.2}]
    rect metal4 [expr {$xt - 0.25}] 0.15 [expr {$xt + 0.25}] [expr {[lindex $vddq_rail 1] - 0.2}]
    stack $xt 0.4 metal1 metal4
    foreach net {outp outn inp} {
        via via3 $xt $track($net) 0.32 0.32
    }
    foreach rail {vdd vddq} {
        stack $xt [expr {[lindex [set ${rail}_rail] 0] + 0.5}] metal2 metal4
    }
}

# lay the channel tracks out
set track_pitch 1.2
proc track_y {index} {return [expr {-1.2 - $::track_pitch * $index}]}
set plane_top [expr {[track_y [llength $filter_tracks]] - 0.6}]

# drop the units' pins to their tracks
set risers {}
foreach {name pins} $row {
    if {$name eq "dummy"} continue
    set tracks [expr {[string match x* $name] ? $master_tracks : $filter_tracks}]
    foreach {pin in_cell x} $drops {
        set net [dict get $pins $pin]
        set xd [expr {$origin($name) + $x}]
        set yb [track_y [lsearch $tracks $net]]
        via via3 $xd $track($in_cell) 0.32 0.32
        via via3 $xd $yb 0.32 0.32
        rect metal4 [expr {$xd - 0.2}] [expr {$yb - 0.2}] [expr {$xd + 0.2}] [expr {$track($in_cell) + 0.2}]
        lappend taps($net) $xd
        lappend risers $xd
    }
}

# drop vddm from its rail to its track
set xv [expr {$origin(xb) + $half_width}]
set yv [track_y [lsearch $master_tracks vddm]]
stack $xv [expr {[lindex $vdd_rail 0] + 0.5}] metal2 metal4
via via3 $xv $yv 0.32 0.32
rect metal4 [expr {$xv - 0.25}] [expr {$yv - 0.2}] [expr {$xv + 0.25}] [expr {[lindex $vdd_rail 0] + 0.75}]
lappend taps(vddm) $xv
lappend risers $xv

# find a riser place clear of the drops and other risers
proc clear_x {wanted low high} {
    foreach offset {0 -1.2 1.2 -2.4 2.4 -3.6 3.6} {
        set x [expr {$wanted + $offset}]
        if {$x < $low || $x > $high} continue
        if {[is_clear $x]} {return $x}
    }
    error "no room for a riser near $wanted"
}

proc is_clear {x} {
    foreach other $::risers {
        if {abs($x - $other) < 1.1} {return 0}
    }
    return 1
}

# run a riser from a capacitor terminal up to its track
proc riser {net x y_bottom width tracks} {
    set yb [track_y [lsearch $tracks $net]]
    via via3 $x $yb 0.32 0.32
    rect metal4 [expr {$x - $width / 2.0}] $y_bottom [expr {$x + $width / 2.0}] [expr {$yb + 0.2}]
    lappend ::taps($net) $x
    lappend ::risers $x
}

# fill a column of equal units from the top, strapped to its node's track
proc unit_column {cell size x count tracks net} {
    lassign [plate $size] half_x half_y
    lassign [top_metal $size] left right
    set pitch_y [expr {2 * $half_y - 0.4 + 0.84}]
    set y [expr {$::plane_top - 0.8 - $half_y}]
    for {set n 0} {$n < $count} {incr n} {
        place $cell $x $y ${net}_[incr ::unit_number]
        set lowest $y
        set y [expr {$y - $pitch_y}]
    }
    set xr [clear_x [expr {$x - 0.73}] [expr {$x + $left + 0.4}] [expr {$x + $right - 0.4}]]
    riser $net $xr [expr {$lowest - $half_y + 0.6}] 0.8 $tracks
}

# place the capacitors
puts "Placing the capacitors"
set unit_number 0
lassign [plate $node_unit] unit_half_x unit_half_y
lassign [plate $notch_unit] notch_half_x notch_half_y
lassign [plate $supply_unit] supply_half_x supply_half_y
set left_count [dict create]
foreach {net node} $node_of {
    dict set left_count $net [dict get $node_count $node]
}

# place the columns left to right, edge being the right edge of the last plate
set edge 0
foreach {part columns_of tracks} [list filter $filter_columns $filter_tracks master $master_columns $master_tracks] {
    if {$part eq "master"} {
        set shield_x [expr {$edge + $unit_half_x}]
        set edge [expr {$edge + 2 * $unit_half_x}]
    }
    foreach net $columns_of {
        if {$net eq "notch"} {
            # place the notch halves on plates of their own, in an opening of the vss plane
            set hole_left $edge
            foreach shift {0 0.6 1.2 1.8 2.4 3.0 3.6} {
                set xn [expr {$edge + 1.6 + $shift + $notch_half_x}]
                set clear 1
                for {set n 0} {$n < 4} {incr n} {
                    set clear [expr {$clear && [is_clear [expr {$xn + $n * (2 * $notch_half_x + 1.5) + $notch_half_x - 0.26}]]}]
                }
                if {$clear} break
            }
            set yn [expr {$plane_top - 0.8 - $notch_half_y}]
            lassign [top_metal $notch_unit] left right
            foreach {top bottom} $notch_halves {
                place $notch_cell $xn $yn c2_${top}_$bottom
                set xr [clear_x [expr {$xn - 0.73}] [expr {$xn + $left + 0.4}] [expr {$xn + $right - 0.4}]]
                riser $top $xr [expr {$yn + $notch_half_y - 1.0}] 0.8 $tracks
                set xb [expr {$xn + $notch_half_x - 0.26}]
                if {![is_clear $xb]} {error "bottom plate riser at $xb is too close to another"}
                riser $bottom $xb [expr {$yn + $notch_half_y - 0.3}] 0.48 $tracks
                set xn [expr {$xn + 2 * $notch_half_x + 1.5}]
            }
            set edge [expr {$xn - 1.5 - $notch_half_x + 1.6}]
            set hole [list $hole_left [expr {$yn - $notch_half_y - 1.6}] $edge $plane_top]
        } elseif {$net eq "supply"} {
            for {set n 0} {$n < $supply_count} {incr n 2} {
                unit_column $supply_cell $supply_unit [expr {$edge + $supply_half_x}] 2 $tracks vddm
                set edge [expr {$edge + 2 * $supply_half_x}]
            }
        } else {
            set count [expr {min($rows, [dict get $left_count $net])}]
            dict incr left_count $net [expr {-$count}]
            unit_column $unit_cell $node_unit [expr {$edge + $unit_half_x}] $count $tracks $net
            set edge [expr {$edge + 2 * $unit_half_x}]
        }
    }
}
dict for {net count} $left_count {
    if {$count} {error "$count units of $net are not placed"}
}
set plane_right $edge
set plane_bottom [expr {$plane_top - 1.0 - 2 * $unit_half_y - ($rows - 1) * (2 * $unit_half_y + 0.44)}]

# lay the vss plane under the capacitors, open around the notch capacitor
rect metal3 -1.0 $plane_bottom $plane_right $plane_top
box values [um [lindex $hole 0]] [um [lindex $hole 1]] [um [lindex $hole 2]] [um [lindex $hole 3]]
erase metal3

# ground a strap between the filter and master capacitors
rect metal4 [expr {$shield_x - 0.4}] $plane_bottom [expr {$shield_x + 0.4}] $plane_top
for {set y [expr {$plane_top - 1.0}]} {$y > $plane_bottom + 1.0} {set y [expr {$y - 4.0}]} {
    via via3 $shield_x $y 0.32 0.32
}

# draw the tracks as pairs of equal length, the shields over the whole part
set pairs {inp inn n1p n1n nlp nln outp outn osc_p osc_n y_p y_n vddm vddm}
foreach {part tracks} [list filter $filter_tracks master $master_tracks] {
    set part_low 1e9
    set part_high -1e9
    foreach {p n} $pairs {
        if {[lsearch $tracks $p] < 0} continue
        set xs [concat $taps($p) $taps($n)]
        set low [expr {[tcl::mathfunc::min {*}$xs] - 0.6}]
        set high [expr {[tcl::mathfunc::max {*}$xs] + 0.6}]
        foreach net [lsort -unique [list $p $n]] {
            set y [track_y [lsearch $tracks $net]]
            rect metal3 $low [expr {$y - 0.2}] $high [expr {$y + 0.2}]
            set bus($net) [list $low $y]
        }
        set part_low [expr {min($part_low, $low)}]
        set part_high [expr {max($part_high, $high)}]
    }
    foreach index [lsearch -all $tracks vss] {
        set y [track_y $index]
        rect metal3 $part_low [expr {$y - 0.2}] $part_high [expr {$y + 0.2}]
        lappend shields [list $y $part_low $part_high]
    }
}

# strap vss from the row's rail through the shields to the plane
for {set n 0} {$n <= $units} {incr n} {
    set x [expr {$n * $cell_width}]
    set y_end $plane_top
    foreach shield $shields {
        lassign $shield y low high
        if {$x > $low + 0.3 && $x < $high - 0.3} {
            via via2 $x $y 0.5 0.28
            set y_end [expr {min($y_end, $y - 0.3)}]
        }
    }
    if {$x < [lindex $hole 0] - 0.5 || $x > [lindex $hole 2] + 0.5} {
        via via2 $x [expr {$plane_top - 0.35}] 0.5 0.28
        set y_end [expr {$plane_top - 0.6}]
    }
    rect metal2 [expr {$x - 0.3}] $y_end [expr {$x + 0.3}] 0.7
    via via1 $x 0.4 0.5 0.3
}

# label the ports on metal
proc pin {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}
foreach net {inp inn outp outn osc_p osc_n y_p y_n} {
    lassign $bus($net) x y
    pin $net metal3 [expr {$x + 0.3}] $y
}
set filter_middle [expr {($filter_left + $filter_right) / 2.0}]
foreach {net x} [list vdd $filter_middle vddq $filter_middle vss $filter_middle \
        vddm [expr {($master_left + $master_right) / 2.0}]] {
    pin $net metal5 $x [expr {([lindex $strap($net) 1] + [lindex $strap($net) 3]) / 2.0}]
}

# write the GDS
puts "Writing $output"
file mkdir [file dirname $output]
gds write $output
quit -noprompt
