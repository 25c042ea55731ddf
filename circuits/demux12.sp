.subckt demux12 dp dn ckp ckn q0p q0n q1p q1n ibias vcc gnd
* EARLY BIT
* Captured on the falling clock edge and passed on twice, so it leaves
* together with the late bit on the rising edge.
xl_early_a dp dn ckp ckn early_ap early_an ibias vcc gnd cml_latch units=2    $ samples the 8 Gb/s stream
xl_early_b early_ap early_an ckn ckp early_bp early_bn ibias vcc gnd cml_latch units=1    $ 4 Gb/s, one tail unit
xl_early_c early_bp early_bn ckp ckn q0p q0n ibias vcc gnd cml_latch units=1

* LATE BIT
xl_late_a dp dn ckn ckp late_ap late_an ibias vcc gnd cml_latch units=2
xl_late_b late_ap late_an ckp ckn q1p q1n ibias vcc gnd cml_latch units=1
xc_early_ap early_ap gnd cparasitic c=3f
xc_early_an early_an gnd cparasitic c=3f
xc_early_bp early_bp gnd cparasitic c=3f
xc_early_bn early_bn gnd cparasitic c=3f
xc_late_ap late_ap gnd cparasitic c=3f
xc_late_an late_an gnd cparasitic c=3f
.ends demux12
