* vref: level, start, ready and leakage of the clamp reference

.option num_threads=1

* supply and enable at vpp level, 1 ns edge
vpp vpp 0 {vdd}
ven en 0 dc {vdd} pwl(0 0 50n 0 51n {vdd})

* comparator gates and wiring
cload vref 0 0.3p

* limit switch and follower gate holds, with wiring
cready ready 0 0.3p
cready_b ready_b 0 0.3p

xdut vpp 0 en vref ready ready_b vref

* a second copy held in power-down, on its own supply
vpp_off vpp_off 0 {vdd}
xoff vpp_off 0 0 vref_off ready_off ready_b_off vref

.control
save v(vref) v(ready) i(vpp) i(vpp_off)

* start from power-down, and leakage of the copy
tran 0.2n 2u 0 0.5n
meas tran vref_v avg v(vref) from=1.5u to=2u
meas tran supply avg i(vpp) from=1.5u to=2u
meas tran leak avg i(vpp_off) from=1u to=2u
meas tran vref_peak_v max v(vref)
let band = abs(v(vref) - vref_v) / vref_v
meas tran settled when band=0.01 fall=last
let vref_start_us = (settled - 51n) * 1e6
let vref_supply_ua = -1e6 * supply
let vref_leak_na = -1e9 * leak
print vref_start_us vref_supply_ua vref_leak_na

* ready rises after vref has settled
meas tran ready_at when v(ready)=1.5 rise=1
let ready_us = (ready_at - 51n) * 1e6
let ready_margin_us = (ready_at - settled) * 1e6
print ready_us ready_margin_us
.endc
.end
