.subckt demux14 dp dn ck2p ck2n ck1p ck1n q0p q0n q1p q1n q2p q2n q3p q3n ibias vcc gnd

* 1:2 ON CK2
* Even bits are taken when ck2p falls and odd bits when it rises. Both paths
* change on the falling edge, so a and b hold a pair of bits for a whole
* 2 GHz period around each edge of ck1. The odd path needs a third latch for
* that, and the pair then holds an odd bit followed by the next even bit.
xl_e1 dp dn ck2p ck2n e1p e1n ibias vcc gnd cml_latch units=0.5    $ half unit, the same 300 mV swing at 2 GHz
xl_e2 e1p e1n ck2n ck2p ap an ibias vcc gnd cml_latch units=0.5
xl_o1 dp dn ck2n ck2p o1p o1n ibias vcc gnd cml_latch units=0.5
xl_o2 o1p o1n ck2p ck2n o2p o2n ibias vcc gnd cml_latch units=0.5
xl_o3 o2p o2n ck2n ck2p bp bn ibias vcc gnd cml_latch units=0.5

* 1:2 ON CK1
* ck1 must change shortly after ck2p rises (the cml_div2 I output does).
* Bits 0 and 1 are taken when ck1p rises and passed on while ck1p is high,
* bits 2 and 3 are taken when ck1p falls. The four outputs then hold one
* group together from ck1p falling less three quarters of a bit until ck1p
* rises, so the CMOS 1:8 samples them when ck1p falls.
xl_q0a bp bn ck1n ck1p x0p x0n ibias vcc gnd cml_latch units=0.5   $ half unit, 1 GHz
xl_q0 x0p x0n ck1p ck1n q0p q0n ibias vcc gnd cml_latch units=0.5
xl_q1a ap an ck1n ck1p x1p x1n ibias vcc gnd cml_latch units=0.5
xl_q1 x1p x1n ck1p ck1n q1p q1n ibias vcc gnd cml_latch units=0.5
xl_q2 bp bn ck1p ck1n q2p q2n ibias vcc gnd cml_latch units=0.5
xl_q3 ap an ck1p ck1n q3p q3n ibias vcc gnd cml_latch units=0.5

* WIRE LOADS
xc_ap ap gnd cparasitic c=6f                 $ 40 um to two latches
xc_an an gnd cparasitic c=6f
xc_bp bp gnd cparasitic c=6f
xc_bn bn gnd cparasitic c=6f
.ends demux14
