.subckt bbpd d0p d0n e0p e0n d1p d1n e1p e1n ipp ipn ibias vcc gnd
* The detector forms (E0 - E1)(D1 - D0) in one stacked cell on the retiming
* slaves' outputs. D0 and D1 steer the lower pair against each other, so
* equal data bits split its current and give no net output.

* LEVEL SHIFT
xq_f1 vcc d1p f1 gnd npn13G2 Nx=1
xq_s1 f1 ibias s_f1 gnd npn13G2 Nx=1         $ one unit pull-down
xr_s1 s_f1 gnd gnd rppd w=1u l=3u
xq_f0 vcc d0p f0 gnd npn13G2 Nx=1
xq_s0 f0 ibias s_f0 gnd npn13G2 Nx=1
xr_s0 s_f0 gnd gnd rppd w=1u l=3u

* DATA PAIR
xq_l1 x f1 t gnd npn13G2 Nx=1                 $ D1 above D0 sends the tail to x
xq_l0 y f0 t gnd npn13G2 Nx=1
xq_t t ibias s_t gnd npn13G2 Nx=2             $ two units, 0.49 mA
xr_t s_t gnd gnd rppd w=2u l=3u

* EDGE QUADS
* x carries D1 = 1, D0 = 0. There a late clock (E0 = 1 or E1 = 0) sinks from ipp.
xq_x1 ipp e0p x gnd npn13G2 Nx=1
xq_x2 ipp e1n x gnd npn13G2 Nx=1
xq_x3 ipn e1p x gnd npn13G2 Nx=1
xq_x4 ipn e0n x gnd npn13G2 Nx=1
xq_y1 ipn e0p y gnd npn13G2 Nx=1
xq_y2 ipn e1n y gnd npn13G2 Nx=1
xq_y3 ipp e1p y gnd npn13G2 Nx=1
xq_y4 ipp e0n y gnd npn13G2 Nx=1

* WIRING
xcw_f1 f1 gnd cparasitic c=3f
xcw_f0 f0 gnd cparasitic c=3f
.ends bbpd
