* gmc_core: filter and master, the drawn core

.subckt gmc_core inp inn outp outn osc_p osc_n y_p y_n vdd vddq vddm vss

xfilter inp inn outp outn vdd vddq vss filter
xmaster vddm vddq vss osc_p osc_n y_p y_n vco

.ends gmc_core
