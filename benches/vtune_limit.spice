* vtune_limit: limited level with the pin pulled to vpp

.option num_threads=1

* supply
vpp vpp 0 {vdd}

* ready rises once vref is up, vpp level with 1 ns edges
vready ready_source 0 dc 0 pwl(0 0 300n 0 301n {vdd})
rready ready_source ready 100

* bias line: 10 uA into a diode, as the bias block's output
ibias vpp ibias dc 10u
xdiode ibias ibias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_ibias ibias 0 0.3p

* clamp reference
vvref vref_source 0 dc 1.835
rvref vref_source vref 5k
cw_vref vref 0 0.2p

* pin pulled to vpp through 10 kOhm
vpin pin_source 0 dc {vdd}
rpin pin_source vtune 10k

* pull-down and buffer B's input on limited, as in the macro
xpull limited ibias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
cinput limited 0 0.4p

xdut vpp 0 ready ibias vref vtune limited vtune_limit

.control
save v(limited)
tran 1n 3u 0 1n
meas tran limited_v avg v(limited) from=2.5u to=3u
.endc
.end
