.subckt edge_decimator e0p e0n e1p e1n d0p d0n d1p d1n ckp ckn ck1dp ck1dn elp eln ep en erp ern ibias vcc gnd
* 1 GHZ RETIMING
* The divider chain's delay moves by about 60 ps over the corners, and its
* data-level 1 GHz changes from about 50 ps before to 12 ps after I rises. It is
* taken on the falling edge of I, far from its own edges, and passed on at the
* next rising edge, so every capture edge lands a latch delay after I rises, in
* the middle of the align rank's window at every corner.
xl_ra ck1dp ck1dn ckp ckn rap ran ibias vcc gnd cml_latch units=1
xl_rb rap ran ckn ckp rbp rbn ibias vcc gnd cml_latch units=1

* The first latch opens as the second closes. Where the 1 GHz has already
* changed, at ss_cold and ff_cold, its output moved inside the second latch's
* hold time and left it undecided in 2 of 68 edges at ss_cold. A capacitor
* slows that output by about 15 ps, so the second latch closes first.
xc_rap rap gnd cap_cmim w=2.83u l=2.83u           $ 12 fF
xc_ran ran gnd cap_cmim w=2.83u l=2.83u
xl_rc rbp rbn ckp ckn ck1rp ck1rn ibias vcc gnd cml_latch units=2     $ two units put the capture edge 25 to 45 ps after I rises
xq_fcp vcc ck1rp ck1p gnd npn13G2 Nx=1
xq_fcn vcc ck1rn ck1n gnd npn13G2 Nx=1
xq_pcp ck1p ibias pcp_e gnd npn13G2 Nx=2          $ 0.5 mA, eight latch clocks and their wiring
xr_pcp pcp_e gnd gnd rppd w=2u l=3u
xq_pcn ck1n ibias pcn_e gnd npn13G2 Nx=2
xr_pcn pcn_e gnd gnd rppd w=2u l=3u
xc_ck1p ck1p gnd cparasitic c=10f                 $ 60 um across the capture and output rows
xc_ck1n ck1n gnd cparasitic c=10f

* E1 TRIPLE HALF A PERIOD LATER
* D1 and E1 are moved onto the rising-edge grid, so after the select the
* falling-edge rank puts either triple into the same 125 ps window.
xl_d1 d1p d1n ckp ckn d1hp d1hn ibias vcc gnd cml_latch units=2     $ 8 GHz rank, two tail units
xl_e1 e1p e1n ckp ckn e1hp e1hn ibias vcc gnd cml_latch units=2
xc_d1hp d1hp gnd cparasitic c=4f
xc_d1hn d1hn gnd cparasitic c=4f
xc_e1hp e1hp gnd cparasitic c=4f
xc_e1hn e1hn gnd cparasitic c=4f

* SELECT TOGGLE
* The select changes on the falling edge of ck1, half a period away from capture.
xl_ta tbn tbp ck1p ck1n tap tan ibias vcc gnd cml_latch units=1
xl_tb tap tan ck1n ck1p tbp tbn ibias vcc gnd cml_latch units=1

* Compensated divider to clock level, cheaper than a follower pair. Without the
* MIM capacitors the select took 400 ps to settle at ss_hot.
xr_sup tbp selp gnd rppd w=0.5u l=26u             $ 0.6 of the data level at 70 uA
xr_sdp selp gnd gnd rppd w=0.5u l=39u
xr_sun tbn seln gnd rppd w=0.5u l=26u
xr_sdn seln gnd gnd rppd w=0.5u l=39u
xc_sup tbp selp cap_cmim w=5u l=5u                $ 1.5 times the select node capacitance
xc_sun tbn seln cap_cmim w=5u l=5u
xc_selp selp gnd cparasitic c=6f
xc_seln seln gnd cparasitic c=6f

* D0 FOR THE E1 TRIPLE
* The right-hand bit is aligned ahead of its select, because D1 reaches the
* falling-edge rank too late to pass it.
xl_d0 d0p d0n ckn ckp d0lp d0ln ibias vcc gnd cml_latch units=2
xc_d0lp d0lp gnd cparasitic c=4f
xc_d0ln d0ln gnd cparasitic c=4f

* SELECT MUXES
* selp high takes the E0 triple (D0, E0, D1), low the E1 triple (D1, E1, next D0).
xr_mlp vcc mlp gnd rppd w=1u l=4.5u               $ one tail unit, 300 mV swing
xr_mln vcc mln gnd rppd w=1u l=4.5u
xq_mla1 mln d0p mla gnd npn13G2 Nx=1
xq_mla2 mlp d0n mla gnd npn13G2 Nx=1
xq_mlb1 mln d1hp mlb gnd npn13G2 Nx=1
xq_mlb2 mlp d1hn mlb gnd npn13G2 Nx=1
xq_mls1 mla selp mlt gnd npn13G2 Nx=1             $ select at clock level
xq_mls2 mlb seln mlt gnd npn13G2 Nx=1
xq_mlt mlt ibias mle gnd npn13G2 Nx=1             $ unit tail
xr_mle mle gnd gnd rppd w=1u l=3u

xr_mep vcc mep gnd rppd w=1u l=4.5u
xr_men vcc men gnd rppd w=1u l=4.5u
xq_mea1 men e0p mea gnd npn13G2 Nx=1
xq_mea2 mep e0n mea gnd npn13G2 Nx=1
xq_meb1 men e1hp meb gnd npn13G2 Nx=1
xq_meb2 mep e1hn meb gnd npn13G2 Nx=1
xq_mes1 mea selp met gnd npn13G2 Nx=1
xq_mes2 meb seln met gnd npn13G2 Nx=1
xq_met met ibias mee gnd npn13G2 Nx=1
xr_mee mee gnd gnd rppd w=1u l=3u

xr_mrp vcc mrp gnd rppd w=1u l=4.5u
xr_mrn vcc mrn gnd rppd w=1u l=4.5u
xq_mra1 mrn d1p mra gnd npn13G2 Nx=1
xq_mra2 mrp d1n mra gnd npn13G2 Nx=1
xq_mrb1 mrn d0lp mrb gnd npn13G2 Nx=1
xq_mrb2 mrp d0ln mrb gnd npn13G2 Nx=1
xq_mrs1 mra selp mrt gnd npn13G2 Nx=1
xq_mrs2 mrb seln mrt gnd npn13G2 Nx=1
xq_mrt mrt ibias mre gnd npn13G2 Nx=1
xr_mre mre gnd gnd rppd w=1u l=3u

xc_mlp mlp gnd cparasitic c=4f
xc_mln mln gnd cparasitic c=4f
xc_mep mep gnd cparasitic c=4f
xc_men men gnd cparasitic c=4f
xc_mrp mrp gnd cparasitic c=4f
xc_mrn mrn gnd cparasitic c=4f

* ALIGN RANK
* Transparent while ckp is low, so every output changes on the falling edge.
* D0 and D1h change just after I rises, when this rank closes. With xl_al and
* xl_d1 on one unit, 4 of 33 triples at ss_cold carried a wrong left bit.
xl_al mlp mln ckn ckp alp aln ibias vcc gnd cml_latch units=2
xl_ae mep men ckn ckp aep aen ibias vcc gnd cml_latch units=2
xc_alp alp gnd cparasitic c=4f
xc_aln aln gnd cparasitic c=4f
xc_aep aep gnd cparasitic c=4f
xc_aen aen gnd cparasitic c=4f

* DECIMATION
* Captured on the rising edge of ck1 and held for the whole 1 ns. The capture
* latches track 8 Gb/s data until they close, so they take two tail units. On
* one unit they missed inputs that changed 30 ps before ck1 rose (5 of 33
* triples wrong at tt).
xl_cl alp aln ck1n ck1p clp cln ibias vcc gnd cml_latch units=2
xl_ce aep aen ck1n ck1p cep cen ibias vcc gnd cml_latch units=2
xl_cr mrp mrn ck1n ck1p crp crn ibias vcc gnd cml_latch units=2
xc_clp clp gnd cparasitic c=3f
xc_cln cln gnd cparasitic c=3f
xc_cep cep gnd cparasitic c=3f
xc_cen cen gnd cparasitic c=3f
xc_crp crp gnd cparasitic c=3f
xc_crn crn gnd cparasitic c=3f
xl_ol clp cln ck1p ck1n elp eln ibias vcc gnd cml_latch units=1    $ 1 Gb/s output
xl_oe cep cen ck1p ck1n ep en ibias vcc gnd cml_latch units=1
xl_or crp crn ck1p ck1n erp ern ibias vcc gnd cml_latch units=1
.ends edge_decimator
