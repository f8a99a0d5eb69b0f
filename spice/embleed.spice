* embleed: the receive front end with its trimmed LNA supply
.subckt embleed VDD VSS RFIN LOP LON IFP IFN VREF EN IREF CMP_EN CMP CODE0 CODE1 CODE2 CODE3 CODE4 lg=13.3n

* gate inductor, off the drawn core
xlg RFIN rfin_core inductor l={lg}

xcore rfin_core lna_out LOP LON IFP IFN vlna vlna vlna VSS isense rfcore

* the probe for the loop bench sits between vout and sense
xregulator VDD VSS VREF EN CODE0 CODE1 CODE2 CODE3 CODE4 vlna vlna regulator
xcomparator VDD VSS IREF isense CMP_EN CMP comparator
.ends embleed
