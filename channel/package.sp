.subckt package vcc_die gnd_die supply={vcc} ripple=40m fripple=200meg

* BOARD SUPPLY WITH RIPPLE
vboard board 0 dc {supply} sin({supply} {ripple/2} {fripple})

* SUPPLY AND GROUND LEADS
lsupply board supply_mid 0.5n
rsupply supply_mid vcc_die 0.2
lground gnd_die ground_mid 0.5n
rground ground_mid 0 0.2

.ends package
