* gmc_filter: tunable gm-C channel filter

.subckt gmc_filter vpp vccd vss pd vtune inp inn outp outn vcm osc_out

* power-down and bias
xpd_shift vccd vpp vss pd en en_b pd_shift
xbias vpp vss en ibias bias
xvref vpp vss en vref ready ready_b vref

* vtune pull-down
* About 1 uA from the bias line pulls an open pin to vss, where the master stops and the filter
* passes no signal. It is drawn behind the limit's 20 kOhm series resistor, so buffer B sees the pin
* about 20 mV low and vddq stays below 1.8 V with the pin at 1.8 V. The setting search absorbs the
* offset.
xpull vtune_limited ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Vdd' buffer B
* Both follower gates and the input limit's clamp are held off until vref is ready, so neither
* clamp acts on a reference that is still rising.
xlimit vpp vss ready ibias vref vtune vtune_limited vtune_limit
xbuffer_q vpp vss vtune_limited vddq vddq en en_b ready_b ibias vref supply_buffer

* Q tuning and master
xqbias vpp vddq vddm vss ibias en qbias

* master seed
* About 3 uA drawn from y_p is a permanent asymmetry, so the master starts at every wake-up and
* after vtune returns from below its range. The master's loop turns it into a few mV of offset
* between osc_p and osc_n, from which the oscillation grows. An equal device held off on y_n
* balances the drain loading of the pair.
xseed y_p ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=2 ad=0.35 as=0.35 pd=2.98 ps=2.98
xseed_dummy y_n vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=2 ad=0.35 as=0.35 pd=2.98 ps=2.98

* Vdd buffer A
xbuffer_d vpp vss vddm vdd vdd en en_b ready_b ibias vref supply_buffer

* filter and master
xcore inp inn outp outn osc_p osc_n y_p y_n vdd vddq vddm vss gmc_core

* common mode
xvcm vdd vss vcm vcm_ref

* oscillator output
xosc_buffer osc_p osc_n y_p y_n vccd vss ibias pd osc_out osc_buffer

* rail decoupling, 75 pF each
xcd1 vdd vss sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65
xcd2 vdd vss sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65
xcd3 vdd vss sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65
xcq1 vddq vss sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65
xcq2 vddq vss sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65
xcq3 vddq vss sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65

.ends gmc_filter
