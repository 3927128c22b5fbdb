Macro layout
============

``layout/gmc_filter.tcl`` assembles the hard macro from the drawn blocks. It reads each block's GDS
from ``build/layout/``, places the blocks, draws the rail decouplers, the master's seed devices and the
``vtune`` pull-down from the kit's generators, draws the straps, the Kelvin lines and the signal
wiring, labels the pins on the outline and writes ``build/layout/gmc_filter.gds`` and the abstract
``build/layout/gmc_filter.lef``. ``make layout`` runs it after the blocks' own scripts. Neither file is
committed.

.. image:: gmc_filter.png

Floorplan
---------

The macro is 694 by 590 um. The core lies along the south edge with the filter's inputs and outputs
on the west edge, and ``pd``, ``vtune``, ``osc_out`` and ``vccd`` leave on the east edge. The supply
buffers sit side by side above the core, the decouplers in two columns west of them, and the bias
blocks in a row above the buffers. qbias stands beside the master's end of the core, and osc_buffer in
the empty corner of the core above the master's track channel, so that the master's nets never leave
the core's corner.

.. list-table::
   :header-rows: 1

   * - Block
     - Origin (um)
     - Size (um)
     - Placed for
   * - ``gmc_core``
     - 30, 90
     - 442.3 by 141.8
     - inputs and outputs out on its own metal3 tracks to the west edge
   * - ``osc_buffer``
     - 330, 91.5
     - 62.6 by 39.8
     - its four inputs drop 3 to 8 um on metal2 onto the master's tracks
   * - ``qbias``
     - 476, 14
     - 122.2 by 203.4
     - short vddm into the master's strap, and room for the replica's own vddq line
   * - ``supply_buffer`` (A, vdd)
     - 240, 226
     - 219.2 by 116.1
     - output strip beside the vdd decouplers
   * - ``supply_buffer`` (B, vddq)
     - 466, 226
     - 219.2 by 116.1
     - output strip above qbias, next to the vddq landing band
   * - ``vref``, ``bias``, ``vtune_limit``, ``pd_shift``
     - 246, 440, 530, 625 along y 380 to 415
     - 190, 84, 86, 38 um wide
     - every output drops straight onto the signal rows over the buffers
   * - ``vcm_ref``
     - 14, 103
     - 10.6 by 55.4
     - west of the core, fed from the west end of the vdd strap
   * - decouplers, 3 on vdd and 3 on vddq
     - columns at x 5 and 122, y 186 to 524
     - 111.65 by 111.65 each (25 pF)
     - top plates strapped on metal5 to their buffer's output, bottom plates on one metal3 plane at vss

Signals between the blocks run on ten metal3 rows over the buffers, one net a row, and every pin is
reached by a metal5 drop from its row through a metal3 to metal5 stack. Metal5 is free over every leaf
block, and the core's metal5 holds only its straps, so no route crosses another on the same metal. No
master or osc_buffer net runs outside the core's corner, and none crosses a filter net, so the macro
needs no shield beyond the core's own.

Pins
----

The pins are taken from ``build/layout/gmc_filter.lef``. Every other shape is an obstruction over the
macro's area (``lef write -hide``).

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Edge
     - Shape on the edge (um)
   * - vpp
     - met5
     - north
     - x 268 to 694, y 586 to 590
   * - vss
     - met5
     - south
     - x 0 to 485, y 0 to 2
   * - inp, inn
     - met3
     - west
     - y 88.6 to 89.0 and 87.4 to 87.8
   * - outp, outn
     - met3
     - west
     - y 77.8 to 78.2 and 76.6 to 77.0
   * - vcm
     - met3
     - west
     - y 118.39 to 118.99
   * - osc_out
     - met5
     - east
     - y 167.2 to 168.8
   * - pd
     - met5
     - east
     - y 249.2 to 250.8
   * - vccd
     - met4
     - east
     - y 254.6 to 255.4
   * - vtune
     - met3
     - east
     - y 370.7 to 371.3

Straps and their drops
----------------------

The figures come from the drawn geometry with the kit's sheet resistances (metal3 and metal4 47,
metal5 29 mOhm per square, 0.38 Ohm a via4 cut), at the currents of ff, 85 C and ``vtune`` at 1.8 V.
They are written beside the wires in the script too.

.. list-table::
   :header-rows: 1

   * - Path
     - Current
     - Drawn
     - Computed drop
     - Budget
   * - buffer A output to the core's vdd strap
     - 10 mA
     - output strip, metal5 plate over the vdd decouplers, 10.4 um metal4 column between two units'
       via stacks, via4 arrays at both ends
     - 2.5 mV, taken out by buffer A's Kelvin line
     - vdd at the far filter unit within 1 mV of the sense point
   * - vdd along the row
     - 10 mA
     - the core's 11 um metal5 strap fed beside the middle
     - spread over the units' taps 0.18 to 0.82 mV for the worst rail (``rail_spread``, core alone with
       wire resistance)
     - 1 mV
   * - buffer B output to the core's vddq strap
     - 4 mA
     - 27 um metal5 down the output strip, 10 um band along the top of the core, one 30 um landing
     - 3.9 mV, taken out by buffer B's Kelvin line
     - none
   * - vddq from the landing to the master
     - 0.8 mA
     - 60 um of the 8 um strap
     - 0.17 mV
     - master's vddq within 1 mV of the filter's
   * - vddq to the qbias replica
     - 0.3 mA
     - its own line from the filter's vddq rail below the via stacks: 8 um of via2, 8 to 20 um of
       metal3
     - 0.5 mV, 1.7 Ohm with the metal2 rail from the last unit's stack
     - replica's vddq within 1 mV of the filter's
   * - vss under the core
     - 16 mA
     - the core's strap widened by a metal5 plate to 37.4 um over the row, fed at both ends from the
       south pin (14 um riser west of the core, 21 um riser beside qbias)
     - 0.5 mV along the row, tilted by up to 0.8 mV by the unequal risers
     - one return for filter, master and replica
   * - vpp to buffer A's switch
     - 10 mA
     - 35.5 um of metal5 from the north pin over vref, 6.5 um over the buffer's vpp strip
     - 5.2 mV
     - 20 mV
   * - vpp to buffer B's switch
     - 4 mA
     - 34 um of metal5 over bias, 7 um over the buffer's vpp strip
     - 2.6 mV
     - 20 mV
   * - vpp to qbias's copies
     - 2.5 mA
     - 6 um of metal5 from the north pin
     - 4.5 mV
     - none (a current source)

The Kelvin lines carry no current. Buffer A senses the filter's vdd rail and takes its reference from
the master's vdd rail, and buffer B senses the filter's vddq rail, each through a via stack onto the
unit rail on metal2 between two units. They land below the via stacks that carry each unit's current
up to its strap, so the stacks' drop is inside each loop. A line tied at the strap instead would leave
the units a few mV below their buffer's input.

The extracted drops are not read. Magic's resistance extraction of the whole macro leaves the
collectors of three units of vref's pnp array on a piece of substrate with no resistor to the rest of
vss, and the sign-off command refuses the netlist, so ``signoff/gmc_macro.toml`` extracts the macro
with capacitance only. Its three drop rows are run, fail with "extracted without wire resistance", and
stand in ``signoff/pending`` with a reason that starts with "tool:". The computed drops above stand in
for them. The same extraction gives about 400,000 resistors before signoff's reduction.

Matching
--------

Each leaf block holds the matching that its own configuration checks (``doc/datasheet.md``, Layout).
The assembly keeps it by placing each block whole, in its drawn orientation, with nothing drawn over
it but metal5. The master's four nodes load the core alike: osc_buffer's inputs drop straight down onto
their tracks, the seed and its dummy sit side by side on y_p and y_n, no macro metal passes over the master's
capacitors, and only those short drops cross its tracks. An earlier vss riser over the master's capacitor field had put
28 fF more on y_p than on osc_p (``doc/failures.rst``). The plate over the row covers every unit
alike. In the extraction of the clean-clone run of commit 4b683e1 the master's nodes carry 216
(osc_p), 219 (osc_n), 220 (y_p) and 223 fF (y_n) of wiring to vss, and each filter pair differs by
at most 5 fF (outp 257, outn 252 fF).
