# gmc_filter layout

set output build/layout/gmc_filter.gds
set blocks {gmc_core supply_buffer qbias vref bias vtune_limit pd_shift vcm_ref osc_buffer}

# block origins in the macro (um)
# The core sits at the bottom with its inputs and outputs on the west edge, qbias beside its master
# and osc_buffer in the empty corner above the master's channel.
set origin(xcore) {30 90}
set origin(xosc_buffer) {330 91.5}
set origin(xqbias) {476 14}
set origin(xvcm) {14 103}
set origin(xbuffer_d) {240 226}
set origin(xbuffer_q) {466 226}
set origin(xvref) {246 380}
set origin(xbias) {440 380}
set origin(xlimit) {530 415}
set origin(xpd_shift) {625 380}
set cell_of {xcore gmc_core xosc_buffer osc_buffer xqbias qbias xvcm vcm_ref xbuffer_d supply_buffer
    xbuffer_q supply_buffer xvref vref xbias bias xlimit vtune_limit xpd_shift pd_shift}

# rail decouplers, 25 pF each: centres of the vddq column and the vdd column
set decouplers {xcq1 vddq 62 242.03 xcq2 vddq 62 355.03 xcq3 vddq 62 468.03
    xcd1 vdd 178.5 242.03 xcd2 vdd 178.5 355.03 xcd3 vdd 178.5 468.03}
set decoupler_size 111.65

# macro outline
set width 694
set height 590

proc um {value} {return "[format %.3f $value]um"}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# a wire through the points given, each segment widened by half the width beyond its ends
proc path {layer width points} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} break
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# stack vias from one metal up to another at one point: 0.32 um cuts on 0.6 um pads, 1.6 um via4
set metals {metal1 metal2 metal3 metal4 metal5}
set cuts {via1 via2 via3 via4}
proc stack {x y from to} {
    set first [lsearch $::metals $from]
    set last [lsearch $::metals $to]
    for {set level $first} {$level < $last} {incr level} {
        set cut [lindex $::cuts $level]
        set size [expr {$cut eq "via4" ? 1.6 : 0.32}]
        rect $cut [expr {$x - $size / 2}] [expr {$y - $size / 2}] [expr {$x + $size / 2}] [expr {$y + $size / 2}]
        if {$cut ne "via4"} {
            rect [lindex $::metals $level] [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
            rect [lindex $::metals [expr {$level + 1}]] [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        }
    }
}

# a point given in a block's own coordinates
proc at {instance x y} {
    lassign $::origin($instance) ox oy
    return [list [expr {$ox + $x}] [expr {$oy + $y}]]
}

proc new_cell {name} {
    cellname create $name
    load $name
    box values 0 0 0 0
}

# read the drawn blocks
foreach block $blocks {
    gds read build/layout/$block.gds
}

# draw the top-level devices
new_cell gmc_filter_decoupler
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
    [list w $decoupler_size l $decoupler_size]]
new_cell gmc_filter_nhv_seed
sky130::sky130_fd_pr__nfet_g5v0d10v5_draw [dict merge [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults] \
    {w 1.2 l 2 nf 1 topc 0 botc 1 viagb 0 viagt 100}]
new_cell gmc_filter_nhv_pull
sky130::sky130_fd_pr__nfet_g5v0d10v5_draw [dict merge [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults] \
    {w 0.42 l 2 nf 1 topc 1 botc 0 viagb 100}]

new_cell gmc_filter

# place the blocks
foreach {instance cell} $cell_of {
    lassign $origin($instance) x y
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $instance
}
foreach {instance rail x y} $decouplers {
    getcell gmc_filter_decoupler child 0 0 parent [um $x] [um $y]
    identify $instance
}

# small devices: seed on y_p, its dummy on y_n, vtune pull-down
set seeds {xseed 398 94 y_p xseed_dummy 406 94 y_n}
foreach {name x y net} $seeds {
    getcell gmc_filter_nhv_seed child 0 0 parent [um $x] [um $y]
    identify $name
}
set pull {548 354}
getcell gmc_filter_nhv_pull child 0 0 parent [um [lindex $pull 0]] [um [lindex $pull 1]]
identify xpull

# vss: pin along the south edge, up both ends of the core's strap, out to osc_buffer, seeds and qbias
# The strap can be fed only from its ends, so a plate over the row quadruples its width, which keeps
# the core's whole current within 0.5 mV along the row. The east riser runs beside the core, because
# one over the master's capacitors put 28 fF more on y_p than on osc_p.
rect metal5 0 0 494 13
rect metal5 0 0 14 104.2
rect metal5 0 92 340 101
rect metal5 30 101 342 129.4
rect metal5 340 92 362.4 105.4
rect metal5 362.4 92 494 129.4
rect metal5 473 0 494 129.4
rect metal5 0 104 3.5 524
rect metal5 18.4 100 20 104.1
stack 19.2 103.3 metal1 metal5
stack 333 93.25 metal1 metal5
rect via1 480.5 15.3 484.5 16.3
rect via2 480.5 15.3 484.5 16.3
rect via3 480.5 15.3 484.5 16.3
rect via4 480.5 15.3 484.5 17.0
rect metal1 480 15.2 485 16.4

# decoupler bottom plates joined on metal3, tied to the west column
rect metal3 5.245 186 235.255 524
foreach y {200 300 400 500} {
    rect metal3 0.3 [expr {$y - 1}] 5.5 [expr {$y + 1}]
    stack 1.75 $y metal3 metal5
}

# vss bus in the channel over the buffers, fed from the decoupler plates
rect metal4 236 344 684 350
rect metal3 235 345 238 349
stack 236.8 347 metal3 metal4

# vdd: buffer A's output strip, the vdd decouplers' plate, the feed column into the core's strap
# The column runs on metal4 between two units' via stacks and under the vddq strap. Its 0.19 Ohm and
# the via arrays drop about 2.5 mV at 10 mA, which buffer A's Kelvin line takes out.
rect via4 242 240 267 332
rect metal5 121.7 175 267.8 333.4
rect metal5 121.7 175 235.3 524
rect metal4 131.6 131 142 184
rect via4 132.2 132 141.4 141
rect via4 132.2 176 141.4 183.4

# vdd for the common-mode reference, from the west end of the strap
rect metal5 17 133 53 140
rect metal5 17 133 21 158.8
stack 19.3 157.9 metal2 metal5

# vddq: buffer B's output down to a band, one landing on the core's strap, the vddq decouplers
# The 10 um band is 0.77 Ohm, so the path drops about 3.9 mV at 4 mA, which buffer B's Kelvin line
# takes out. The master is fed 60 um east of the landing, 0.17 mV below it at its 0.8 mA.
rect via4 468 240 493 332
rect metal5 467 163 494 333.4
rect metal5 100 163 494 173
rect metal5 185 157 215 173
rect metal5 100 163 118.8 175
rect metal5 5.2 175 118.8 524

# decouplers' top plates up to their rail's plate
foreach {name rail x y} $decouplers {
    rect via4 [expr {$x - 54}] [expr {$y - 53}] [expr {$x + 52.5}] [expr {$y + 53}]
}

# vddq for the qbias replica, its own line from the filter's vddq rail beside the last filter unit
# The line starts below the strap's via stacks, where the filter's shunt inverters see vddq. With the
# metal2 rail from the last unit's stack it has about 1.7 Ohm, which the reference inverter's 0.3 mA
# (ff, 85 C) turns into 0.5 mV.
rect via2 221 146.23 229 146.55
rect metal3 221 145.9 229 178
rect metal3 221 158 494 178
rect metal3 478 145 494 178
rect via1 484.8 145 486.4 155
rect via2 484.8 145 486.4 155
rect metal1 484.6 144.8 486.6 155.2

# vddm: qbias's copies into the east end of the master's strap
rect metal5 296.82 131 526 142
rect metal5 520 59 526 142
stack 523 59.63 metal3 metal4
rect via4 522.2 58.8 523.8 60.4

# Kelvin lines: buffer A's sense from the filter's vdd rail beside the feed column, its reference from
# the master's vdd rail, buffer B's sense from the filter's vddq rail; none carries current
# Each lands on a unit's rail below the via stacks that carry the units' current up to the straps.
stack 148.5 144.93 metal2 metal4
path metal4 1 {148.5 144.93 148.5 180 260 180}
rect via4 259.2 179.2 260.8 180.8
path metal5 1.6 {260 180 260 200 283.1 200 283.1 287.8}
rect via4 282.3 287 283.9 288.6

stack 275 144.93 metal2 metal4
path metal4 1 {275 144.93 275 190}
rect via4 274.2 189.2 275.8 190.8
path metal5 1.6 {275 190 306 190 306 300.4}
stack 306 300.4 metal3 metal5

rect via2 207.84 146.23 208.16 146.55
path metal3 1 {208 146.39 208 181 509.1 181}
stack 509.1 181 metal3 metal5
path metal5 1.6 {509.1 181 509.1 287.8}
rect via4 508.3 287 509.9 288.6

# vpp: bus along the north edge, down to both buffers' switch strips, qbias and the small blocks
# From the edge above it, buffer A's switch sees 0.52 Ohm (5.2 mV at 10 mA), buffer B's 0.65 Ohm
# (2.6 mV at 4 mA) and qbias's copies 1.8 Ohm (4.5 mV at 2.5 mA), within the 20 mV allowed.
rect metal5 268 579 694 590
rect metal5 274 238 280.5 303
rect metal5 274 303 309.5 590
rect via4 275.5 240 278.8 330
rect metal5 498 238 505 345
rect metal5 486 345 520 590
rect via4 498.5 240 504.5 330
rect metal5 587 216.3 593 590
rect via1 586 217.1 594 218.3
rect via2 586 217.1 594 218.3
rect via3 586 217.1 594 218.3
rect via4 587.4 217.1 592.6 218.3
path metal5 1.6 {297.1 452.5 297.1 589.2}
rect via4 296.3 451.7 297.9 453.3
stack 504 426.93 metal3 metal5
stack 578 440.6 metal3 metal5
path metal5 1.6 {578 440.6 590 440.6}
stack 645 394.1 metal3 metal5
path metal5 1.6 {645 394.1 645 589.2}

# vss of the buffers and the small blocks, up from the bus
foreach {x y from} {350 289.6 metal3 670 289.6 metal3 445 384.2 metal3 570 405.5 metal3 641 382.6 metal3} {
    stack $x $y $from metal5
    path metal5 1.6 [list $x $y $x 347]
    stack $x 347 metal4 metal5
}
path metal4 0.6 {331.4 384 331.4 347}

# signals between the blocks: metal3 rows over the buffers, metal5 drops to each pin
# Each row is one net; a drop lands on its row through a metal3 to metal5 stack.
set rows {en 357 en_b 359 ibias 361 vref 363 ready_b 365 ready 367 limited 369 vtune 371 pd 373 vccd 375}
set drops {
    en {311.9 419.5 metal4 472.2 422.8 metal4 654.8 381.3 metal4 334.6 295.9 metal3 560.6 295.9 metal3 548 58.03 metal3}
    en_b {659.8 382.1 metal4 345 295.0 metal3 600 295.0 metal3}
    ibias {476 383 metal4 380 301.3 metal3 610 301.3 metal3 538.5 414.5 metal3 538.5 62.03 metal3}
    vref {271.5 441.8 metal4 406.6 297.7 metal3 632.6 297.7 metal3 550.8 412.7 metal3}
    ready_b {382.5 386 metal4 329.5 296.8 metal3 555.5 296.8 metal3}
    ready {378.1 386 metal4 575 409.1 metal3}
    limited {565 413.6 metal3 528 300.4 metal3}
    vtune {532.4 408.2 metal3}
    pd {624.7 395 metal4}
    vccd {631 406 metal5}
}
foreach {net y} $rows {
    set xs {}
    foreach {x yp layer} [dict get $drops $net] {
        lappend xs $x
        if {$layer ne "metal5"} {stack $x $yp $layer metal5}
        path metal5 1.6 [list $x $yp $x $y]
        stack $x $y metal3 metal5
    }
    set row_ends($net) [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}
foreach net {en en_b ibias vref ready_b ready limited} {
    lassign $row_ends($net) low high
    set y [dict get $rows $net]
    path metal3 0.6 [list [expr {$low - 0.3}] $y [expr {$high + 0.3}] $y]
}

# pd_shift's vccd pad is reached from above, clear of the pd drop
rect via4 626.5 405.2 628.1 406.8
path metal5 1.6 {627.3 406 631 406}

# ibias on to osc_buffer and the seed, down over buffer A and under the vddq band on metal4
path metal3 0.6 {322 361 380 361}
path metal5 1.6 {322 361 322 178}
stack 322 361 metal3 metal5
rect via4 321.2 177.2 322.8 178.8
path metal4 0.6 {322 178 322 91}
path metal4 0.6 {322 102.35 332.14 102.35}
rect metal3 331.79 102.01 332.49 102.7
stack 332.14 102.35 metal3 metal4
stack 322 91 metal1 metal4
path metal1 0.5 {322 91 398 91 398 93.3}

# vtune, pd and vccd to the east edge; pd and vccd on down to osc_buffer
path metal3 0.6 {532.1 371 693.7 371}
path metal3 0.6 {624.4 373 687 373}
stack 687 373 metal3 metal4
path metal4 0.8 {687 373 687 164 360 164 360 127.6}
rect via4 359.2 126.8 360.8 128.4
path metal5 1.6 {360 127.6 360 107.8}
stack 360 107.8 metal3 metal5
path metal3 0.6 {630.7 375 690 375}
stack 690 375 metal3 metal4
path metal4 0.8 {690 375 690 160 388 160 388 130.85}
stack 388 130.85 metal1 metal4
rect metal5 686.2 249.2 694 250.8
rect via4 686.2 249.2 687.8 250.8
rect metal4 689.6 254.6 694 255.4

# osc_out to the east edge, up from osc_buffer on metal5 and under the rails on metal4
rect via4 344.5 115.6 346.1 117.2
path metal5 1.6 {345.3 116.4 345.3 127.5}
rect via4 344.5 126.7 346.1 128.3
path metal4 0.8 {345.3 127.5 345.3 168 684 168}
rect via4 683.2 167.2 684.8 168.8
rect metal5 683.2 167.2 694 168.8

# master nodes from their tracks to osc_buffer's inputs
foreach {net x_pin y_track} {osc_p 39.36 -1.2 osc_n 42.44 -2.4 y_p 45.52 -4.8 y_n 48.6 -6.0} {
    lassign [at xosc_buffer $x_pin 0.3] x y
    set yt [expr {[lindex $origin(xcore) 1] + $y_track}]
    path metal2 0.3 [list $x $y $x $yt]
    stack $x $yt metal2 metal3
}

# seeds: drains down to their tracks, sources and the dummy's gate to vss
foreach {name x y net} $seeds {
    set xd [expr {$x + 1.145}]
    set yt [expr {[lindex $origin(xcore) 1] + ($net eq "y_p" ? -4.8 : -6.0)}]
    rect via1 [expr {$xd - 0.16}] [expr {$y + 0.14}] [expr {$xd + 0.16}] [expr {$y + 0.46}]
    rect metal1 [expr {$xd - 0.3}] [expr {$y}] [expr {$xd + 0.3}] [expr {$y + 0.6}]
    path metal2 0.3 [list $xd [expr {$y + 0.3}] $xd $yt]
    stack $xd $yt metal2 metal3
    rect metal1 [expr {$x - 1.26}] [expr {$y + 0.755}] [expr {$x - 1.03}] [expr {$y + 1.295}]
    stack [expr {$x - 0.9}] [expr {$y + 1.41}] metal1 metal5
    if {$net eq "y_n"} {
        rect metal1 [expr {$x - 1.26}] [expr {$y - 0.835}] [expr {$x - 0.98}] [expr {$y - 0.445}]
    }
}

# vtune pull-down: drain to vtune_limited, gate to ibias, source and ring to the vss bus
lassign $pull x y
rect metal1 [expr {$x - 1.26}] [expr {$y - 1.135}] [expr {$x - 1.03}] [expr {$y - 0.365}]
rect metal1 [expr {$x - 0.3}] [expr {$y - 4.6}] [expr {$x + 0.3}] [expr {$y - 0.905}]
stack $x [expr {$y - 4.3}] metal1 metal4
rect via1 [expr {$x + 0.985}] [expr {$y - 0.41}] [expr {$x + 1.305}] [expr {$y - 0.09}]
rect metal1 [expr {$x + 0.845}] [expr {$y - 0.55}] [expr {$x + 1.445}] [expr {$y + 0.05}]
path metal2 0.3 [list [expr {$x + 1.145}] [expr {$y - 0.25}] [expr {$x + 1.145}] 369]
stack [expr {$x + 1.145}] 369 metal2 metal3
rect via1 [expr {$x - 0.66}] [expr {$y + 0.44}] [expr {$x - 0.34}] [expr {$y + 0.76}]
rect metal1 [expr {$x - 0.8}] [expr {$y + 0.215}] [expr {$x - 0.2}] [expr {$y + 0.9}]
path metal2 0.3 [list [expr {$x - 0.5}] [expr {$y + 0.6}] [expr {$x - 0.5}] 361]
stack [expr {$x - 0.5}] 361 metal2 metal3

# the filter's inputs and outputs and vcm out to the west edge
foreach {net y x_end} {inp -1.2 53.5 inn -2.4 53.5 outp -12.0 96.2 outn -13.2 96.2} {
    set y [expr {[lindex $origin(xcore) 1] + $y}]
    rect metal3 0 [expr {$y - 0.2}] $x_end [expr {$y + 0.2}]
}
rect metal3 0 118.39 14.6 118.99

# pins on the outline
proc pin {name layer x1 y1 x2 y2 index class use} {
    rect $layer $x1 $y1 $x2 $y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
    port class $class
    port use $use
}
set index 0
foreach {name layer x1 y1 x2 y2 class use} {
    vpp metal5 268 586 694 590 inout power
    vccd metal4 692 254.6 694 255.4 inout power
    vss metal5 0 0 485 2 inout ground
    pd metal5 692 249.2 694 250.8 input signal
    vtune metal3 692 370.7 694 371.3 input analog
    inp metal3 0 88.6 2 89.0 input analog
    inn metal3 0 87.4 2 87.8 input analog
    outp metal3 0 77.8 2 78.2 output analog
    outn metal3 0 76.6 2 77.0 output analog
    vcm metal3 0 118.39 2 118.99 output analog
    osc_out metal5 692 167.2 694 168.8 output signal
} {
    pin $name $layer $x1 $y1 $x2 $y2 [incr index] $class $use
}
property FIXED_BBOX "0 0 [expr {round($width * 200)}] [expr {round($height * 200)}]"

# write the GDS and the abstract, pins on their metal and every other shape an obstruction
puts "Writing $output"
file mkdir [file dirname $output]
gds write $output
lef write [file rootname $output].lef -hide
quit -noprompt
