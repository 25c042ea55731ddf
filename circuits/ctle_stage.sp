.subckt ctle_stage inp inn outp outn ibias vcc gnd lsil=1u lppd=8u wce=9u lload=2.75u
* INPUT PAIR
* Four separate instances a side, so the area errors average.
xqp1 outn inp ep gnd npn13G2 Nx=1             $ 0.31 mA each
xqp2 outn inp ep gnd npn13G2 Nx=1
xqp3 outn inp ep gnd npn13G2 Nx=1
xqp4 outn inp ep gnd npn13G2 Nx=1
xqn1 outp inn en gnd npn13G2 Nx=1
xqn2 outp inn en gnd npn13G2 Nx=1
xqn3 outp inn en gnd npn13G2 Nx=1
xqn4 outp inn en gnd npn13G2 Nx=1

* DEGENERATION
* The defaults size the first stage. The second stage is placed with
* lsil=13u lppd=3.2u wce=16u lload=3.6u. Both degenerate mostly in rppd,
* because rsil's temperature slope lowered the first stage's zero and raised
* its boost to 20 dB at ss_hot, which shifted the crossings after long runs.
xres ep em gnd rsil w=1u l={lsil}             $ link only by default
xrep em en gnd rppd w=4u l={lppd}             $ 550 ohm by default, linear to 0.7 V at the pads
xce ep en cap_cmim w={wce} l={wce}            $ 120 fF by default, zero near 2.4 GHz

* TAILS
xqtp ep ibias etp gnd npn13G2 Nx=5            $ five bias units a side, 1.23 mA
xrtp etp gnd gnd rppd w=5u l=3u
xqtn en ibias etn gnd npn13G2 Nx=5
xrtn etn gnd gnd rppd w=5u l=3u

* LOADS
xrlp vcc outp vcc rppd w=4u l={lload}          $ 200 ohm by default, gain 0.6 at tt
xrln vcc outn vcc rppd w=4u l={lload}
xcwp outp gnd cparasitic c=15f                $ 100 um to the next stage
xcwn outn gnd cparasitic c=15f
.ends ctle_stage
