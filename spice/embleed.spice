* embleed: the receive front end with its trimmed LNA supply

* gate inductor, with the LNA's input divider it sets the match at 2.44 GHz
.param lg=13.3n

.subckt embleed VDD VSS RFIN LOP LON IFP IFN VREF EN IREF CMP_EN CMP CODE0 CODE1 CODE2 CODE3 CODE4

* gate inductor, off the drawn core
xlg RFIN rfin_core inductor l={lg}

xcore rfin_core lna_out LOP LON IFP IFN vlna vlna vlna VSS isense rfcore

* vout and sense join here; the loop bench opens them
xregulator VDD VSS VREF EN CODE0 CODE1 CODE2 CODE3 CODE4 vlna vlna regulator
xcomparator VDD VSS IREF isense CMP_EN CMP comparator
.ends embleed
