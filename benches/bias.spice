* bias: start of the copied current from enable

.option num_threads=1

* supply and its wiring
vpp vpp_source 0 {vdd}
rpp vpp_source vpp 1

* enable from the level shifter's driver, released at 50 ns with a 1 ns edge
ven en_source 0 pwl(0 0 50n 0 51n {vdd})
ren en_source en 1k
cen en 0 0.3p

* four of the roughly 30 mirror devices on ibias, the rest and the wiring as 0.3 pF
vcopy copy 0 1.5
xcopy1 copy ibias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcopy2 copy ibias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcopy3 copy ibias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcopy4 copy ibias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cibias ibias 0 0.3p

xdut vpp 0 en ibias bias

.control
save i(vcopy)
tran 0.5n 2u 0 2n

* copied current per device, settled
meas tran copy avg i(vcopy) from=1.5u to=2u
let bias_copy_ua = -0.25e6 * copy
print bias_copy_ua

* start from the middle of the enable edge until the copy stays within 1%
let band = abs(i(vcopy) - copy) / abs(copy)
meas tran settled when band=0.01 fall=last
let bias_start_us = (settled - 50.5n) * 1e6
print bias_start_us
.endc
.end
