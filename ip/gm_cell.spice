* gm_cell: six-inverter transconductor

.subckt gm_cell inp inn outp outn vdd vddq vss

* V-I pair on vdd
* 6/0.5 and 18/0.5 give gm_d near 1 mS at 1.35 V typical, 3x the nMOS width balances the lvt pMOS
xn1 outn inp vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp1 outn inp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=0.5 ad=5.22 as=5.22 pd=36.58 ps=36.58
xn2 outp inn vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp2 outp inn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=0.5 ad=5.22 as=5.22 pd=36.58 ps=36.58

* cross-coupled pair on vdd
xn3 outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp3 outp outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=0.5 ad=5.22 as=5.22 pd=36.58 ps=36.58
xn6 outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp6 outn outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=0.5 ad=5.22 as=5.22 pd=36.58 ps=36.58

* shunt pair on vddq
* 0.875 of the cross pair keeps the lossless vdd below vddq at ff, 85 C and 1.8 V, where output conductance is highest
xn4 outp outp vss vss sky130_fd_pr__nfet_01v8_lvt w=5.25 l=0.5 ad=1.52 as=1.52 pd=11.08 ps=11.08
xp4 outp outp vddq vddq sky130_fd_pr__pfet_01v8_lvt w=15.75 l=0.5 ad=4.57 as=4.57 pd=32.08 ps=32.08
xn5 outn outn vss vss sky130_fd_pr__nfet_01v8_lvt w=5.25 l=0.5 ad=1.52 as=1.52 pd=11.08 ps=11.08
xp5 outn outn vddq vddq sky130_fd_pr__pfet_01v8_lvt w=15.75 l=0.5 ad=4.57 as=4.57 pd=32.08 ps=32.08

.ends gm_cell
