.subckt rx_pad padp padn inp inn vtcm vcc gnd
* PAD METAL
xcpp padp gnd cparasitic c=150f               $ bond pad metal, the ESD pair adds about 48 fF
xcpn padn gnd cparasitic c=150f

* ESD
xdvp vcc padp gnd diodevdd_2kv
xdsp vcc padp gnd diodevss_2kv
xdvn vcc padn gnd diodevdd_2kv
xdsn vcc padn gnd diodevss_2kv

* TERMINATION
xrtp padp vtcm gnd rsil w=2u l=12u            $ 46 ohm at tt, centres the return loss between ss_hot and ff_cold
xrtn padn vtcm gnd rsil w=2u l=12u

* ROUTE TO THE CTLE
xrwp padp inp gnd rsil w=10u l=1u             $ 1.6 ohm link, the kit has no metal resistor in this flow
xrwn padn inn gnd rsil w=10u l=1u
xcwp inp gnd cparasitic c=6f                  $ 40 um to the first CTLE
xcwn inn gnd cparasitic c=6f
.ends rx_pad
