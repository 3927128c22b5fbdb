* filter_model: the ladder of ip/filter.spice on the Verilog-A unit

* Load build/model/gm_unit.osdi with pre_osdi before this subcircuit. The model bench sets every
* parameter at each corner. The defaults are its fit at tt, at the held rails of the 40 MHz setting
* (vdd 1.3731 V, vddq 1.3890 V).

.subckt filter_model inp inn outp outn vdd vddq vss
+ k=2.589m vt=0.9609 cubic=0.0596 kshunt=2.306m kcross=2.300m gout=-16.33u cubic_out=44.55u kcommon=5.422m
+ middle=0.487
+ cin=241.5f cout=546.1f tau=72.8p c1=2.702p cl=2.832p c3=3.618p c2=0.5179p

.model unit gm_unit k={k} vt={vt} cubic={cubic} kshunt={kshunt} kcross={kcross} gout={gout}
+ cubic_out={cubic_out} kcommon={kcommon} middle={middle} cin={cin} cout={cout} tau={tau}

* input, two units for 0 dB passband gain
ng1a inp inn n1p n1n vdd vddq vss unit
ng1b inp inn n1p n1n vdd vddq vss unit

* source termination
ng2 n1p n1n n1n n1p vdd vddq vss unit

* gyrator for the floating inductor
ng3 n1p n1n nlp nln vdd vddq vss unit
ng4 nlp nln n1n n1p vdd vddq vss unit
ng5 outp outn nln nlp vdd vddq vss unit
ng6 nlp nln outp outn vdd vddq vss unit

* load termination
ng7 outp outn outn outp vdd vddq vss unit

* node capacitors and wiring, without the cells' own
c1p n1p vss {c1}
c1n n1n vss {c1}
clp nlp vss {cl}
cln nln vss {cl}
c3p outp vss {c3}
c3n outn vss {c3}

* notch
c2p n1p outp {c2}
c2n n1n outn {c2}

.ends filter_model
