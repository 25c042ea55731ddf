.subckt bbpd d0p d0n e0p e0n d1p d1n e1p e1n ipp ipn ibias vcc gnd
* Two cells, E0 (D1 - D0) and E1 (D0 - D1), sink into ipp for a late clock.
* Each slave holds its bit for 2 UI, so E1 meets the next D0 in the UI after
* I rises, and E0 meets its own D0 and D1 in the UI after I falls. For the
* other UI a cell sees one stale neighbour.

* EDGE DELAY
* A cell votes once more on crossings that follow a single bit, in the
* window between its edge input and its later D switching, and on PRBS7
* those crossings come about 0.1 UI late. With no delay the edge inputs
* switched about 0.1 UI early and the zero sat 0.05 to 0.06 UI late on PRBS7
* at every corner. The RC holds each edge input about 0.3 UI late, which
* shortens that window. Runs of 3 to 10 bits then lean about 0.015 UI early,
* and a longer delay would bring E within a few ps of D1 at ss_hot.
xr_de0p e0p g0p gnd rppd w=1u l=3.85u        $ 1 kohm
xr_de0n e0n g0n gnd rppd w=1u l=3.85u
xr_de1p e1p g1p gnd rppd w=1u l=3.85u
xr_de1n e1n g1n gnd rppd w=1u l=3.85u
xc_de0p g0p gnd cap_cmim w=2.58u l=2.58u     $ 10 fF, with the bases about 24 ps at tt
xc_de0n g0n gnd cap_cmim w=2.58u l=2.58u
xc_de1p g1p gnd cap_cmim w=2.58u l=2.58u
xc_de1n g1n gnd cap_cmim w=2.58u l=2.58u

* LEVEL SHIFT
* A slave output at vcc puts its follower one Vbe down, and at 105 C and vcc
* 2.625 V a plain sink saw 1.635 V. The collector resistor takes about 0.3 V of
* that and still leaves the sink 0.75 V at -40 C and vcc 2.375 V.
xq_f1 vcc d1p f1 gnd npn13G2 Nx=1
xr_c1 f1 c_s1 gnd rppd w=1u l=3.85u          $ 1 kohm
xq_s1 c_s1 ibias s_f1 gnd npn13G2 Nx=1       $ one unit, drives two pair bases
xr_s1 s_f1 gnd gnd rppd w=1u l=3u
xq_f0 vcc d0p f0 gnd npn13G2 Nx=1
xr_c0 f0 c_s0 gnd rppd w=1u l=3.85u
xq_s0 c_s0 ibias s_f0 gnd npn13G2 Nx=1
xr_s0 s_f0 gnd gnd rppd w=1u l=3u

* E0 CELL
* The pair compares D1 with D0 on one leg each, so equal bits split its tail.
xq_a1 xa f1 ta gnd npn13G2 Nx=1              $ D1 = 1, D0 = 0
xq_a0 ya f0 ta gnd npn13G2 Nx=1              $ D1 = 0, D0 = 1
xq_ta ta ibias s_ta gnd npn13G2 Nx=1         $ one unit, 0.245 mA
xr_ta s_ta gnd gnd rppd w=1u l=3u
xq_a2 ipp g0p xa gnd npn13G2 Nx=1            $ E0 took D1: late
xq_a3 ipn g0n xa gnd npn13G2 Nx=1
xq_a4 ipn g0p ya gnd npn13G2 Nx=1
xq_a5 ipp g0n ya gnd npn13G2 Nx=1

* E1 CELL
xq_b0 xb f0 tb gnd npn13G2 Nx=1              $ next D0 = 1, D1 = 0
xq_b1 yb f1 tb gnd npn13G2 Nx=1              $ next D0 = 0, D1 = 1
xq_tb tb ibias s_tb gnd npn13G2 Nx=1         $ one unit, 0.245 mA
xr_tb s_tb gnd gnd rppd w=1u l=3u
xq_b2 ipp g1p xb gnd npn13G2 Nx=1            $ E1 took the next D0: late
xq_b3 ipn g1n xb gnd npn13G2 Nx=1
xq_b4 ipn g1p yb gnd npn13G2 Nx=1
xq_b5 ipp g1n yb gnd npn13G2 Nx=1

* WIRING
xcw_f1 f1 gnd cparasitic c=4f
xcw_f0 f0 gnd cparasitic c=4f
.ends bbpd
