.subckt rx_bias ibias vtcm vcc vdd gnd
* TAIL REFERENCE
* A unit tail is one npn13G2 (Nx=1) on ibias over an rppd w=1u l=3u emitter
* resistor. ibias is held one Vbe above v0, a fraction of vdd, so every tail
* resistor carries v0 and the tail current goes as vdd / rppd. Each
* I x R_load swing then holds over process and temperature.
xr_feed vcc ibias vcc rppd w=1u l=11u         $ 0.5 mA for the reference diode and the base current of 170 tails
xq_ref ibias ibias v0 gnd npn13G2 Nx=2         $ diode near the tails' current density, so its Vbe cancels theirs
xc_bias ibias gnd cap_cmim w=30u l=30u         $ 1.35 pF against tail kickback

* V0 DIVIDER
* The diode current also flows into v0 and falls with vcc and with HBT beta
* at 105 C, so v0 is kept at about 145 ohm. The lower leg is made of unit-tail
* resistors so that the ratio holds with their contact resistance.
xr_up vdd v0 gnd rppd w=1u l=3.7u              $ v0 near 0.2 V sets 245 uA a unit tail at tt
xr_trim v0 v0_low gnd rsil w=2u l=6u           $ 25 ohm of rsil lifts v0 hot and lowers it cold
xr_down v0_low gnd gnd rppd w=1u l=3u m=7      $ 120 ohm
xc_v0 v0 gnd cap_cmim w=40u l=40u              $ 2.4 pF holds v0 above 300 MHz

* TERMINATION COMMON MODE
xr_top vcc vtcm vcc rppd w=1u l=7.5u           $ divider puts vtcm at 0.84 vcc
xr_bot vtcm gnd gnd rppd w=1u l=40u
xc_tcm vtcm gnd cap_cmim w=30u l=30u           $ 1.35 pF holds the centre tap at AC
.ends rx_bias
