* clamp: rails with vtune above its range

* macro levels
.include ip/gmc_filter.spice

.option num_threads=1

* supplies
vpp vpp 0 {vdd}
vccd vccd 0 {vccd}

* pd driver at vccd level, 1 ns edges
vpd pd_drive 0 dc 0 pwl(0 {vccd} 50n {vccd} 51n 0)
rpd pd_drive pd 50

* vtune at 1.98 V through 10 kOhm, and tied to vpp through 10 kOhm and through 1 GOhm
vtune vtune_source 0 dc 1.98
rtune vtune_source vtune_high 10k
rtied vpp vtune_tied 10k
rpull vpp vtune_pulled 1g

* quiet inputs, 100 Ohm per side, biased from vcm
rin_p1 vcm1 inp1 100
rin_n1 vcm1 inn1 100
rin_p2 vcm2 inp2 100
rin_n2 vcm2 inn2 100
rin_p3 vcm3 inp3 100
rin_n3 vcm3 inn3 100

* output loads
cout_p1 outp1 0 100f
cout_n1 outn1 0 100f
cout_p2 outp2 0 100f
cout_n2 outn2 0 100f
cout_p3 outp3 0 100f
cout_n3 outn3 0 100f
cout_osc1 osc_out1 0 100f
cout_osc2 osc_out2 0 100f
cout_osc3 osc_out3 0 100f

xhigh vpp vccd 0 pd vtune_high inp1 inn1 outp1 outn1 vcm1 osc_out1 gmc_filter
xhigh_wires xhigh.vdd xhigh.vddq xhigh.vddm xhigh.en xhigh.en_b xhigh.ibias xhigh.osc_p xhigh.osc_n xhigh.y_p xhigh.y_n osc_out1 xhigh.vref xhigh.ready xhigh.ready_b 0 gmc_filter_wires
xpulled vpp vccd 0 pd vtune_pulled inp2 inn2 outp2 outn2 vcm2 osc_out2 gmc_filter
xpulled_wires xpulled.vdd xpulled.vddq xpulled.vddm xpulled.en xpulled.en_b xpulled.ibias xpulled.osc_p xpulled.osc_n xpulled.y_p xpulled.y_n osc_out2 xpulled.vref xpulled.ready xpulled.ready_b 0 gmc_filter_wires
xtied vpp vccd 0 pd vtune_tied inp3 inn3 outp3 outn3 vcm3 osc_out3 gmc_filter
xtied_wires xtied.vdd xtied.vddq xtied.vddm xtied.en xtied.en_b xtied.ibias xtied.osc_p xtied.osc_n xtied.y_p xtied.y_n osc_out3 xtied.vref xtied.ready xtied.ready_b 0 gmc_filter_wires

.control
save v(xhigh.vdd) v(xhigh.vddq) v(xhigh.vddm) v(xhigh.vref)
save v(xpulled.vdd) v(xpulled.vddq) v(xpulled.vddm) v(vtune_pulled)
save v(xtied.vdd) v(xtied.vddq) v(xtied.vddm) v(xtied.vtune_limited)
* step at 0.8 ns, as the settles of the command benches do
tran 0.8n 5u 0 0.8n

* highest rail of each macro
let high = max(max(v(xhigh.vdd), v(xhigh.vddq)), v(xhigh.vddm))
let pulled = max(max(v(xpulled.vdd), v(xpulled.vddq)), v(xpulled.vddm))
let tied = max(max(v(xtied.vdd), v(xtied.vddq)), v(xtied.vddm))
meas tran rail_peak_198_v max high
meas tran rail_settled_198_v max high from=4u to=5u
meas tran rail_peak_pulled_v max pulled
meas tran rail_settled_pulled_v max pulled from=4u to=5u
meas tran vtune_pulled_v avg v(vtune_pulled) from=4u to=5u
meas tran rail_peak_pulled_10k_v max tied
meas tran rail_settled_pulled_10k_v max tied from=4u to=5u
meas tran vtune_limited_10k_v avg v(xtied.vtune_limited) from=4u to=5u

* vref start, from pd release until vref stays within 1%
meas tran vref_v avg v(xhigh.vref) from=4u to=5u
let vref_band = abs(v(xhigh.vref) - vref_v) / vref_v
meas tran vref_settled when vref_band=0.01 fall=last
let vref_start_us = (vref_settled - 51n) * 1e6
print vref_start_us
.endc
.end
