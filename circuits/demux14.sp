.subckt demux14 dp dn ck2p ck2n ap an bp bn ibias vcc gnd

* 1:2 ON CK2
* The CML half of the 1:4. Even bits are taken when ck2p falls and odd bits
* when it rises. Both paths change on the falling edge, so a and b hold a pair
* of bits for a whole 2 GHz period, an odd bit in b followed by the next even
* bit in a. The odd path needs a third latch for that. The level shifters and
* the CMOS 1:2 behind them finish the 1:4.
xl_e1 dp dn ck2p ck2n e1p e1n ibias vcc gnd cml_latch units=0.5    $ half unit, the same 300 mV swing at 2 GHz
xl_e2 e1p e1n ck2n ck2p ap an ibias vcc gnd cml_latch units=0.5
xl_o1 dp dn ck2n ck2p o1p o1n ibias vcc gnd cml_latch units=0.5
xl_o2 o1p o1n ck2p ck2n o2p o2n ibias vcc gnd cml_latch units=0.5
xl_o3 o2p o2n ck2n ck2p bp bn ibias vcc gnd cml_latch units=0.5
.ends demux14
