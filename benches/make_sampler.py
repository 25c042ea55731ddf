import sys


def prbs7(n, seed=0x7F):
    state, bits = seed, []
    for _ in range(n):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits.append((state >> 6) & 1)
        state = ((state << 1) | new) & 0x7F
    return bits


def pwl_text(bits, ui, edge, amp, invert=False, t0=0.0):
    level = lambda b: amp * ((1 - b) if invert else b)
    pts = [(0.0, level(bits[0]))]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            t = t0 + k * ui
            pts.append((t - edge / 2, level(bits[k - 1])))
            pts.append((t + edge / 2, level(bits[k])))
    body = " ".join(f"{t*1e12:.3f}p {v:.3f}" for t, v in pts)
    return body


NBITS = 140
UI = 62.5e-12
bits = prbs7(NBITS)


def deck():
    L = []
    a = L.append
    a("* athwart-lane samplers, retiming slaves, 1:2 demultiplexers and edge decimator")
    a("* Written by benches/make_sampler.py (python3 benches/make_sampler.py > benches/sampler.sp).")
    where = "../circuits"
    for cell in ("rx_bias", "cml_sampler", "cml_latch", "demux12", "edge_decimator"):
        a(f".include {where}/{cell}.sp")
    a("")
    a("* SUPPLIES")
    a("* Each block has its own zero-volt source, so its current can be read.")
    a("vcc vcc 0 {vcc}")
    a("vdd vdd 0 {vdd}")
    for name in ("bias", "samp", "dmx0", "dmx1", "dec", "load"):
        a(f"v_{name} vcc vcc_{name} 0")
    a("xbias ibias vtcm vcc_bias vdd 0 rx_bias")
    a("")
    a("* DATA")
    a(f"* PRBS7 (x^7 + x^6 + 1, seed 1111111), {NBITS} bits at 16 Gb/s, 20 ps edges, 50 ohm a side")
    a("vdp_cm dp_cm 0 {vcc-0.3}")
    a("vdn_cm dn_cm 0 {vcc-0.3}")

    def wrap(name, plus, minus, body):
        words = body.split()
        pairs = [" ".join(words[i:i + 2]) for i in range(0, len(words), 2)]
        a(f"{name} {plus} {minus} PWL(")
        for i in range(0, len(pairs), 8):
            a("+ " + " ".join(pairs[i:i + 8]))
        a("+ )")

    wrap("vdp_sig", "dp_src", "dp_cm", pwl_text(bits, UI, 20e-12, 0.3))
    wrap("vdn_sig", "dn_src", "dn_cm", pwl_text(bits, UI, 20e-12, 0.3, True))
    a("rdp dp_src dp 50")
    a("rdn dn_src dn 50")
    a("xc_dp dp 0 cparasitic c=20f                  $ buffer output wiring to four samplers")
    a("xc_dn dn 0 cparasitic c=20f")
    a("")
    a("* CLOCKS")
    a("* Clock level, 300 mV a side, 20 ps edges through 50 ohm. I rises in the middle")
    a("* of every even bit and Q half a UI later. Each 4 GHz clock sits in the middle of")
    a("* its retimed stream. The 1 GHz tap is at data level and changes 20 ps before I")
    a("* rises, as the divider's tap does in the lane.")

    def clock(name, period, rise, low="1.25", high_level="1.55"):
        start = rise - 10e-12
        high = period / 2 - 20e-12
        a(f"v{name}p {name}p_src 0 PULSE({low} {high_level} {start*1e12:.2f}p 20p 20p {high*1e12:.2f}p {period*1e12:.2f}p)")
        a(f"v{name}n {name}n_src 0 PULSE({high_level} {low} {start*1e12:.2f}p 20p 20p {high*1e12:.2f}p {period*1e12:.2f}p)")
        a(f"r{name}p {name}p_src {name}p 50")
        a(f"r{name}n {name}n_src {name}n 50")

    clock("cki", 125e-12, 31.25e-12)
    clock("ckq", 125e-12, 62.5e-12)
    clock("ck4a", 250e-12, 135.0e-12)
    clock("ck4b", 250e-12, 197.5e-12)
    clock("ck1", 1000e-12, 11.25e-12, "{vcc-0.4}", "{vcc-0.1}")
    a("")
    a("* SAMPLERS AND RETIMING SLAVES")
    a("xs_d0 dp dn ckin ckip m0p m0n ibias vcc_samp 0 cml_sampler")
    a("xr_d0 m0p m0n ckip ckin d0p d0n ibias vcc_samp 0 cml_latch units=2")
    a("xs_d1 dp dn ckip ckin m1p m1n ibias vcc_samp 0 cml_sampler")
    a("xr_d1 m1p m1n ckin ckip d1p d1n ibias vcc_samp 0 cml_latch units=2")
    a("xs_e0 dp dn ckqn ckqp n0p n0n ibias vcc_samp 0 cml_sampler")
    a("xr_e0 n0p n0n ckqp ckqn e0p e0n ibias vcc_samp 0 cml_latch units=2")
    a("xs_e1 dp dn ckqp ckqn n1p n1n ibias vcc_samp 0 cml_sampler")
    a("xr_e1 n1p n1n ckqn ckqp e1p e1n ibias vcc_samp 0 cml_latch units=2")
    for s in ("d0", "d1", "e0", "e1"):
        note = "                $ slave output wiring" if s == "d0" else ""
        a(f"xc_{s}p {s}p 0 cparasitic c=15f{note}")
        a(f"xc_{s}n {s}n 0 cparasitic c=15f")
    a("")
    a("* PHASE DETECTOR LOAD")
    a("* One latch input stands in for each phase detector input.")
    for s in ("d0", "d1", "e0", "e1"):
        a(f"xpd_{s} {s}p {s}n ckip ckin pd_{s}p pd_{s}n ibias vcc_load 0 cml_latch")
    a("")
    a("* DEMULTIPLEXERS")
    a("xdmx0 d0p d0n ck4ap ck4an q00p q00n q01p q01n ibias vcc_dmx0 0 demux12")
    a("xdmx1 d1p d1n ck4bp ck4bn q10p q10n q11p q11n ibias vcc_dmx1 0 demux12")
    a("")
    a("* EDGE DECIMATOR")
    a("xdec e0p e0n e1p e1n ckip ckin ck1p ck1n ep en ibias vcc_dec 0 edge_decimator")
    a("")
    a("* NEXT-STAGE LOADS")
    a("* A 1:4 input latch and 20 fF of wiring on each 4 Gb/s stream, 15 fF of wiring")
    a("* and converter input on the 1 Gb/s edge stream.")
    for s in ("q00", "q01", "q10", "q11"):
        clk = "ck4a" if s.startswith("q0") else "ck4b"
        a(f"xld_{s} {s}p {s}n {clk}p {clk}n ld_{s}p ld_{s}n ibias vcc_load 0 cml_latch units=1")
        a(f"xc_{s}p {s}p 0 cparasitic c=20f")
        a(f"xc_{s}n {s}n 0 cparasitic c=20f")
    a("xc_ep ep 0 cparasitic c=15f")
    a("xc_en en 0 cparasitic c=15f")
    a("")
    stop = NBITS * UI * 1e12
    a("* The default solver, because KLU lost the operating point at tt (true gmin stepping")
    a("* failed) once the latches took single-instance pairs and the decimator was rebuilt.")
    a("* From this guess the operating point at ff_cold took 12 s instead of 66 s of source")
    a("* stepping, and it lands on the same bias at all four corners.")
    a(".nodeset v(ibias)=1.05")
    a(f".tran 2p {stop:.1f}p")
    a("")
    a(".control")
    a("set num_threads=1")
    a("run")
    a("")
    a("* CURRENTS")
    window = f"from=2n to={stop - 10:.0f}p"
    for name, label in (("bias", "i_bias_ma"), ("samp", "i_samplers_ma"), ("dmx0", "i_demux12_d0_ma"),
                        ("dmx1", "i_demux12_d1_ma"), ("dec", "i_edge_decimator_ma")):
        a(f"meas tran i_{name} avg i(v_{name}) {window}")
        a(f"let {label} = 1000 * i_{name}")
        a(f"print {label}")
    a("")
    a("* SLAVE DELAY")
    a("* From the I crossing to the D0 crossing, at D0 transitions after the bias has settled.")
    marks = [m for m in range(17, NBITS // 2) if bits[2 * m] != bits[2 * m - 2] and 31.25 + 125 * m + 60 < stop][:4]
    for j, m in enumerate(marks):
        t_i = 31.25 + 125 * m - 30
        a(f"meas tran clock{j} when v(ckip)=v(ckin) rise=1 from={t_i:.2f}p")
        a(f"meas tran slave{j} when v(d0p)=v(d0n) cross=1 from={t_i:.2f}p")
    a("let latch_delay_ps = 1e12 * (" + " + ".join(f"slave{j} - clock{j}" for j in range(len(marks))) + f") / {len(marks)}")
    a("print latch_delay_ps")
    a("")
    a("* DEVICE LIMITS")
    a("* Input, regeneration, clock and tail devices of a sampler and a slave, a 1:2 latch,")
    a("* the decimator's mux and its output latch.")
    terms = ["v(m0n) - v(xs_d0.track)", "v(m0p) - v(xs_d0.track)", "v(m0n) - v(xs_d0.hold)", "v(xs_d0.track) - v(xs_d0.tail)",
             "v(xs_d0.hold) - v(xs_d0.tail)", "v(xs_d0.tail) - v(xs_d0.te)", "v(d0n) - v(xr_d0.track)", "v(xr_d0.track) - v(xr_d0.tail)",
             "v(xdmx0.late_an) - v(xdmx0.xl_late_a.track)", "v(xdmx0.xl_late_a.track) - v(xdmx0.xl_late_a.tail)",
             "v(xdec.mn) - v(xdec.ma)", "v(xdec.ma) - v(xdec.mt)", "v(ep) - v(xdec.xl_out.hold)"]
    a("let vce_max_v = 0")
    for j, term in enumerate(terms):
        a(f"let vce{j} = vecmax({term})")
        a(f"if vce{j} > vce_max_v")
        a(f"  let vce_max_v = vce{j}")
        a("end")
    a("print vce_max_v")
    a("")
    a("* LEAST OUTPUT SWINGS")
    a("* Read in the middle of each output bit, on the 2 ps grid of the run.")
    a("linearize v(d0p) v(d0n) v(d1p) v(d1n) v(e0p) v(e0n) v(e1p) v(e1n) v(q00p) v(q00n) v(q01p) v(q01n) "
      "v(q10p) v(q10n) v(q11p) v(q11n) v(ep) v(en)")
    groups = (("sampler_swing_mv", [("d0", 31.25, 125), ("d1", 93.75, 125), ("e0", 62.5, 125), ("e1", 125.0, 125)], 80),
              ("demux12_swing_mv", [("q00", 135.0, 250), ("q01", 135.0, 250), ("q10", 197.5, 250), ("q11", 197.5, 250)], 190),
              ("decimator_swing_mv", [("e", 11.25, 1000)], 600))
    for label, outputs, late in groups:
        a("let least = 1")
        for net, first, period in outputs:
            count = int((stop - first - late - 5) // period)
            skip = int((2000 - first) // period) + 1
            a(f"let diff = v({net}p) - v({net}n)")
            a(f"let k = {skip}")
            a(f"while k <= {count}")
            a(f"  let here = abs(diff[floor(({first}e-12 + {period}e-12 * k + {late}e-12) / 2e-12 + 0.5)])")
            a("  if here < least")
            a("    let least = here")
            a("  end")
            a("  let k = k + 1")
            a("end")
        a(f"let {label} = 1000 * least")
        a(f"print {label}")
    a(".endc")
    a(".end")
    return "\n".join(L) + "\n"


if __name__ == "__main__":
    sys.stdout.write(deck())
