.subckt cml_sampler dp dn ckp ckn qp qn ibias vcc gnd units=4
* LOADS
xr_lp vcc qp gnd rppd w={units*1u} l=4.5u       $ 1.2 kohm over the units, 300 mV swing
xr_ln vcc qn gnd rppd w={units*1u} l=4.5u
xc_wp qp gnd cparasitic c=3f                    $ output wiring across the input row
xc_wn qn gnd cparasitic c=3f

* INPUT PAIR
* Four separate instances a side average the per-instance area error.
xq_ip1 qn dp track gnd npn13G2 Nx=1             $ smallest emitter, least input capacitance
xq_ip2 qn dp track gnd npn13G2 Nx=1
xq_ip3 qn dp track gnd npn13G2 Nx=1
xq_ip4 qn dp track gnd npn13G2 Nx=1
xq_in1 qp dn track gnd npn13G2 Nx=1
xq_in2 qp dn track gnd npn13G2 Nx=1
xq_in3 qp dn track gnd npn13G2 Nx=1
xq_in4 qp dn track gnd npn13G2 Nx=1

* REGENERATION PAIR
xq_rp qn qp hold gnd npn13G2 Nx=1               $ loop gain near 6 for any number of units
xq_rn qp qn hold gnd npn13G2 Nx=1

* CLOCK PAIR
xq_ckp track ckp tail gnd npn13G2 Nx=1          $ full tail current, near peak fT at 1 mA
xq_ckn hold ckn tail gnd npn13G2 Nx=1
xc_wt track gnd cparasitic c=1f
xc_wh hold gnd cparasitic c=1f

* TAIL
xq_tail tail ibias te gnd npn13G2 Nx={max(1,units)} $ unit tail cells in one device, one cell below a unit
xr_te te gnd gnd rppd w={units*1u} l=3u         $ unit emitter resistor, widened with the units and narrowed below one
.ends cml_sampler
