* gm_cell_master: transconductor of the master oscillator

.subckt gm_cell_master inp inn outp outn vdd vddq vss

* V-I pair on vdd
* 12/1 and 36/1 give gm_d near 1 mS at 1.35 V typical, 3x the nMOS width balances the lvt pMOS.
* L = 1 um keeps the pairs close to square law, which holds HD3 down and keeps the master's
* lossless point at its amplitude close to the small-signal one.
xn1 outn inp vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp1 outn inp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
xn2 outp inn vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp2 outp inn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=1 ad=10.44 as=10.44 pd=72.58 ps=72.58

* cross-coupled pair on vdd
xn3 outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp3 outp outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
xn6 outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp6 outn outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=1 ad=10.44 as=10.44 pd=72.58 ps=72.58

* shunt pair on vddq
* 0.94 of the cross pair, one percent weaker than the filter's, so the master settles about 5 mV lower.
* At its amplitude the master is lossless several mV above its small-signal point (2 to 12 mV at
* the 40 MHz setting, most at ff, 85 C), and this offset takes back the middle of that spread.
xn4 outp outp vss vss sky130_fd_pr__nfet_01v8_lvt w=11.28 l=1 ad=3.27 as=3.27 pd=23.14 ps=23.14
xp4 outp outp vddq vddq sky130_fd_pr__pfet_01v8_lvt w=33.84 l=1 ad=9.81 as=9.81 pd=68.26 ps=68.26
xn5 outn outn vss vss sky130_fd_pr__nfet_01v8_lvt w=11.28 l=1 ad=3.27 as=3.27 pd=23.14 ps=23.14
xp5 outn outn vddq vddq sky130_fd_pr__pfet_01v8_lvt w=33.84 l=1 ad=9.81 as=9.81 pd=68.26 ps=68.26

.ends gm_cell_master
