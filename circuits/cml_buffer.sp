.subckt cml_buffer inp inn outp outn os5 os4 os3 os2 os1 os0 ibias vcc vdd gnd
* LIMITING PAIR
xqp1 outn inp e gnd npn13G2 Nx=2              $ four instances a side against area error, Nx=2 for less emitter loss
xqp2 outn inp e gnd npn13G2 Nx=2
xqp3 outn inp e gnd npn13G2 Nx=2
xqp4 outn inp e gnd npn13G2 Nx=2
xqn1 outp inn e gnd npn13G2 Nx=2
xqn2 outp inn e gnd npn13G2 Nx=2
xqn3 outp inn e gnd npn13G2 Nx=2
xqn4 outp inn e gnd npn13G2 Nx=2
xqt e ibias et gnd npn13G2 Nx=9               $ nine bias units, 2.2 mA
xrt et gnd gnd rppd w=9u l=3u
xrlp vcc outp vcc rppd w=3.8u l=2u            $ 0.34 V swing at tt, enough gain for a pad-to-latch gain of 2 at ss_hot
xrln vcc outn vcc rppd w=3.8u l=2u
xcwp outp gnd cparasitic c=20f                $ 130 um to the four samplers
xcwn outn gnd cparasitic c=20f

* OFFSET DAC CASCODES
* The DAC pulls its current from the buffer input through the previous
* stage's loads, so the offset adds ahead of the gain.
xqcp inp vcas sp gnd npn13G2 Nx=1             $ holds the MOS drains near 1.0 V
xqcn inn vcas sn gnd npn13G2 Nx=1
xrc1 vcc vcas vcc rppd w=0.5u l=64u           $ vcas at 0.72 vcc holds the cascodes under 1.6 V at ff_cold
xrc2 vcas gnd gnd rppd w=0.5u l=166u
xcc vcas gnd cap_cmim w=10u l=10u

* DAC REFERENCE
xrr vdd nref gnd rppd w=0.5u l=14.5u         $ 3 uA a unit at tt, about 1.9 mV a code at the pads
xmr nref nref gnd gnd sg13_lv_nmos w=1u l=4u m=32 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ 32 units, so the reference charges the gates in about 10 ns

* DAC CURRENT SOURCES
xmfix sfix nref gnd gnd sg13_lv_nmos w=1u l=4u m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ moves code 0 to a balanced split
xms0 s0 nref gnd gnd sg13_lv_nmos w=1u l=4u m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms1 s1 nref gnd gnd sg13_lv_nmos w=1u l=4u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms2 s2 nref gnd gnd sg13_lv_nmos w=1u l=4u m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms3 s3 nref gnd gnd sg13_lv_nmos w=1u l=4u m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms4 s4 nref gnd gnd sg13_lv_nmos w=1u l=4u m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms5 s5 nref gnd gnd sg13_lv_nmos w=1u l=4u m=32 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* DAC SWITCHES
* Bits 0 to 4 steer to the inn side when set and the sign bit to the inp side.
* Current taken from inn makes outp - outn more positive.
xmwp0 sp os0b s0 gnd sg13_lv_nmos w=1u l=0.13u m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmwn0 sn os0 s0 gnd sg13_lv_nmos w=1u l=0.13u m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmwp1 sp os1b s1 gnd sg13_lv_nmos w=1u l=0.13u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmwn1 sn os1 s1 gnd sg13_lv_nmos w=1u l=0.13u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmwp2 sp os2b s2 gnd sg13_lv_nmos w=1u l=0.13u m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmwn2 sn os2 s2 gnd sg13_lv_nmos w=1u l=0.13u m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmwp3 sp os3b s3 gnd sg13_lv_nmos w=1u l=0.13u m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmwn3 sn os3 s3 gnd sg13_lv_nmos w=1u l=0.13u m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmwp4 sp os4b s4 gnd sg13_lv_nmos w=1u l=0.13u m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmwn4 sn os4 s4 gnd sg13_lv_nmos w=1u l=0.13u m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmwp5 sp os5 s5 gnd sg13_lv_nmos w=1u l=0.13u m=32 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmwn5 sn os5b s5 gnd sg13_lv_nmos w=1u l=0.13u m=32 as=0.34p ad=0.34p ps=2.68u pd=2.68u

xmwfix sp vdd sfix gnd sg13_lv_nmos w=1u l=0.13u m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ always on, matches the drain of the switched units

* CODE INVERTERS
xmip0 os0b os0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmin0 os0b os0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmip1 os1b os1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmin1 os1b os1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmip2 os2b os2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmin2 os2b os2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmip3 os3b os3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmin3 os3b os3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmip4 os4b os4 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmin4 os4b os4 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmip5 os5b os5 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmin5 os5b os5 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends cml_buffer
