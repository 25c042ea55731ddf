.subckt edge_decimator e0p e0n e1p e1n ckp ckn ck1dp ck1dn ep en ibias vcc gnd
* 1 GHZ RETIMING
* The divider chain's delay moves by about 60 ps over the corners, and its
* data-level 1 GHz changes from about 50 ps before to 12 ps after I rises. It is
* taken on the falling edge of I, far from its own edges, and passed on at the
* next rising edge, so every capture edge lands a latch delay after an edge of
* I, in the middle of its edge sample's window at every corner.
xl_ra ck1dp ck1dn ckp ckn rap ran ibias vcc gnd cml_latch units=1     $ one unit, its input holds for 500 ps
xl_rb rap ran ckn ckp rbp rbn ibias vcc gnd cml_latch units=1     $ one unit, its own delay places E0's capture

* The first latch opens as the second closes. Where the 1 GHz has already
* changed, at ss_cold and ff_cold, its output moved inside the second latch's
* hold time and left it undecided in 2 of 68 edges at ss_cold. A capacitor
* slows that output by about 15 ps, so the second latch closes first.
xc_rap rap gnd cap_cmim w=2.83u l=2.83u           $ 12 fF
xc_ran ran gnd cap_cmim w=2.83u l=2.83u
xl_rc rbp rbn ckp ckn ck1rp ck1rn ibias vcc gnd cml_latch units=1     $ one unit, as xl_rb, puts E1's capture as far after I rises as E0's after I falls

* CAPTURE CLOCKS
* rb changes just after I falls, well inside E0's 2 UI, and rc just after I
* rises, well inside E1's. Each is brought to clock level by a
* compensated divider, which costs far less than a follower pair.
xr_k0up rbp ck0p gnd rppd w=0.5u l=40u            $ 0.7 of the data level at 33 uA keeps the tails above 0.3 V at ss_cold
xr_k0dp ck0p gnd gnd rppd w=0.5u l=92u
xr_k0un rbn ck0n gnd rppd w=0.5u l=40u
xr_k0dn ck0n gnd gnd rppd w=0.5u l=92u
xc_k0up rbp ck0p cap_cmim w=5u l=5u               $ 2.3 times the two clock pairs and wire below
xc_k0un rbn ck0n cap_cmim w=5u l=5u
xc_ck0p ck0p gnd cparasitic c=6f
xc_ck0n ck0n gnd cparasitic c=6f

xr_k1up ck1rp ck1p gnd rppd w=0.5u l=40u
xr_k1dp ck1p gnd gnd rppd w=0.5u l=92u
xr_k1un ck1rn ck1n gnd rppd w=0.5u l=40u
xr_k1dn ck1n gnd gnd rppd w=0.5u l=92u
xc_k1up ck1rp ck1p cap_cmim w=5.5u l=5.5u         $ three clock pairs, the toggle's included
xc_k1un ck1rn ck1n cap_cmim w=5.5u l=5.5u
xc_ck1p ck1p gnd cparasitic c=6f
xc_ck1n ck1n gnd cparasitic c=6f

* EDGE CAPTURE
* E0 is held from ck0 rising and E1 from ck1 rising, 62.5 ps later, both for
* half a nanosecond. One unit each, because the input pair sees one mux base.
xl_c0 e0p e0n ck0n ck0p h0p h0n ibias vcc gnd cml_latch units=1
xl_c1 e1p e1n ck1n ck1p h1p h1n ibias vcc gnd cml_latch units=1

* SELECT TOGGLE
* The select changes just after ck1 falls, after the output latch has closed and
* about 400 ps before it opens again.
xl_ta tbn tbp ck1p ck1n tap tan ibias vcc gnd cml_latch units=1      $ 500 MHz, one unit
xl_tb tap tan ck1n ck1p tbp tbn ibias vcc gnd cml_latch units=1      $ one unit, it also feeds the select divider

xr_sup tbp selp gnd rppd w=0.5u l=40u
xr_sdp selp gnd gnd rppd w=0.5u l=92u
xr_sun tbn seln gnd rppd w=0.5u l=40u
xr_sdn seln gnd gnd rppd w=0.5u l=92u
xc_sup tbp selp cap_cmim w=4.5u l=4.5u            $ 2.3 times the select node capacitance
xc_sun tbn seln cap_cmim w=4.5u l=4.5u
xc_selp selp gnd cparasitic c=6f
xc_seln seln gnd cparasitic c=6f

* SELECT MUX
* selp high takes E0, low takes E1.
xr_mp vcc mp gnd rppd w=1u l=4.5u                 $ one tail unit, 300 mV swing
xr_mn vcc mn gnd rppd w=1u l=4.5u
xq_ma1 mn h0p ma gnd npn13G2 Nx=1
xq_ma2 mp h0n ma gnd npn13G2 Nx=1
xq_mb1 mn h1p mb gnd npn13G2 Nx=1
xq_mb2 mp h1n mb gnd npn13G2 Nx=1
xq_ms1 ma selp mt gnd npn13G2 Nx=1
xq_ms2 mb seln mt gnd npn13G2 Nx=1
xq_mt mt ibias me gnd npn13G2 Nx=1
xr_me me gnd gnd rppd w=1u l=3u
xc_mp mp gnd cparasitic c=4f
xc_mn mn gnd cparasitic c=4f

* OUTPUT
* Transparent while ck0 is high and closed as E0's capture latch opens, so
* the chosen sample is held for the whole nanosecond.
xl_out mp mn ck0p ck0n ep en ibias vcc gnd cml_latch units=1        $ 1 Gb/s into one shifter and 15 fF, one unit
.ends edge_decimator
