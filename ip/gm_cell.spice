* gm_cell: six-inverter transconductor

.subckt gm_cell inp inn outp outn vdd vddq vss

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
* 0.95 of the cross pair puts the lossless vdd below vddq at every corner, so vdd stays under 1.8 V.
* A ratio closer to 1 lowers the master's amplitude (see gm_cell_master).
xn4 outp outp vss vss sky130_fd_pr__nfet_01v8_lvt w=11.4 l=1 ad=3.31 as=3.31 pd=23.38 ps=23.38
xp4 outp outp vddq vddq sky130_fd_pr__pfet_01v8_lvt w=34.2 l=1 ad=9.92 as=9.92 pd=68.98 ps=68.98
xn5 outn outn vss vss sky130_fd_pr__nfet_01v8_lvt w=11.4 l=1 ad=3.31 as=3.31 pd=23.38 ps=23.38
xp5 outn outn vddq vddq sky130_fd_pr__pfet_01v8_lvt w=34.2 l=1 ad=9.92 as=9.92 pd=68.98 ps=68.98

.ends gm_cell
