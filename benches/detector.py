import os
import re
import sys
from pathlib import Path

from athwart import detector, limits, ngspice

ROOT = Path(__file__).resolve().parent.parent
PATTERNS = ("prbs", "sparse")


class Corner:
    """The run's conditions, as signoff sets them."""

    def __init__(self):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VCC")
                   if not os.environ.get(name)]
        if missing:
            raise SystemExit(f"detector: {', '.join(missing)} not set; run it through signoff sim")
        self.name = os.environ["SIGNOFF_CORNER"]
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.vcc = float(os.environ["SIGNOFF_VCC"])
        if not Path(self.netlist).is_file():
            raise SystemExit(f"detector: no netlist {self.netlist}")


# DEVICE LIMITS

def limit_deck(corner):
    """Bias, samplers, slaves and detector with the data and clocks held, for the vcc ramp.

    The data input and the late detector state hang from vcc, so they follow
    it up the ramp, and the clock levels ramp with it as sources of their own.
    """
    return "\n".join([
        f'.include "{corner.header}"', f'.include "{corner.netlist}"', f'.include "{ROOT / "circuits" / "lane_top.sp"}"',
        "vvcc vcc 0 {vcc}", "vvdd vdd 0 {vdd}",
        "xbias ibias vtcm vcc vdd 0 rx_bias",
        "vlip vcc lip 0.15", "vlin vcc lin 0.3",
        "vckhigh ckhigh 0 1.55", "vcklow cklow 0 1.25",
        "xsampler lip lin ckhigh cklow cklow ckhigh d0p d0n d1p d1n e0p e0n e1p e1n ipp ipn ibias vcc 0 lane_sampler",
        "xrl_p vcc ipp 0 rppd w=1u l=2.3u", "xrl_n vcc ipn 0 rppd w=1u l=2.3u",
        "xpd held_d0p held_d0n held_e0p held_e0n held_d1p held_d1n held_e1p held_e1n pdp pdn ibias vcc_pd 0 bbpd",
        "vd0p vcc held_d0p 0.3", "vd0n vcc held_d0n 0", "vd1p vcc held_d1p 0", "vd1n vcc held_d1n 0.3",
        "ve0p vcc held_e0p 0", "ve0n vcc held_e0n 0.3", "ve1p vcc held_e1p 0.3", "ve1n vcc held_e1n 0",
        "vmeter_pd vcc vcc_pd 0",
        "xrl_pdp vcc_pd pdp 0 rppd w=1u l=2.3u", "xrl_pdn vcc_pd pdn 0 rppd w=1u l=2.3u",
        ""])


def device_limits(corner):
    """Least margins of the sampler slice and of the detector through the vcc ramp."""
    found = limits.stresses(limit_deck(corner), corner.folder / "limits", "vvcc", "vvdd", also=["vckhigh", "vcklow"])
    hbts = [stress for stress in found if stress.model == "npn13G2"]
    mos = [stress for stress in found if stress.model.startswith("sg13_lv")]
    if not hbts:
        raise RuntimeError("the limit check found no npn13G2")
    detector_hbts = [stress for stress in hbts if stress.device.startswith(("xpd.", "xsampler.xpd."))]
    return hbts[0], (mos[0] if mos else None), detector_hbts[0], [stress for stress in found if stress.violated]


def detector_current(corner):
    """Supply current of the detector in mA, held in the late state, from an operating point."""
    deck = corner.folder / "detector_supply.sp"
    deck.write_text("* detector supply current\n" + limit_deck(corner)
                    + ".control\nop\nprint i(vmeter_pd)\nprint v(pdn)-v(pdp)\n.endc\n.end\n")
    log = ngspice.run(deck, corner.folder / "detector_supply.log", minutes=5)
    current = re.search(rf"(?m)^i\(vmeter_pd\)\s*=\s*({ngspice.NUMBER})", log)
    step = re.search(rf"(?m)^v\(pdn\)-v\(pdp\)\s*=\s*({ngspice.NUMBER})", log)
    if not current or not step:
        raise RuntimeError("the supply run printed no detector current")
    return float(current[1]) * 1e3, float(step[1])


def main():
    corner = Corner()
    corner.folder.mkdir(parents=True, exist_ok=True)
    results = detector.characteristic(corner.folder, corner.header, corner.netlist, corner.vcc, patterns=PATTERNS)
    total_ma, held_v = detector_current(corner)
    worst_hbt, worst_mos, detector_hbt, violations = device_limits(corner)

    # REPORT
    print(f"detector characteristic at {corner.name}, schematic")
    for name, hz, positive, negative in results["loads"]:
        print(f"load {name} at {hz / 1e9:g} GHz: {positive * 1e15:.2f} fF, {negative * 1e15:.2f} fF")
    for name in PATTERNS:
        result = results[name]
        delays = ", ".join(f"{slave} {value * 1e12:.1f}" for slave, value in result["delays"].items())
        inputs = ", ".join(f"{slave} {value * 1e12:.1f}" for slave, value in result["inputs"].items())
        gaps = ", ".join(f"{pair} {value / detector.UI:.3f}" for pair, value in result["gaps"].items())
        print(f"{name}: {result['transitions']} edge samples at transitions; slave delays after their clocks, ps: {delays}; "
              f"Q lags I by {result['quadrature']:.3f} UI")
        print(f"  detector inputs switch after I rises, ps: {inputs}; gaps, UI: {gaps}")
        print("  phase UI  late current uA")
        for phase, mean in zip(result["phases"][::2], result["means"][::2]):
            print(f"  {phase:+.4f}  {mean * 1e6:+9.2f}")
    print(f"highest collector to emitter: {worst_hbt}")
    print(f"highest in the detector: {detector_hbt}")
    if worst_mos:
        print(f"highest MOS terminal pair: {worst_mos}")
    figures = {}
    for name in PATTERNS:
        result = results[name]
        figures[f"{name}_gain_ua_per_ui"] = result["gain"] * 1e6
        figures[f"{name}_offset_ui"] = result["offset"]
        figures[f"{name}_aperture_ui"] = result["aperture"]
        figures[f"{name}_latency_ui"] = result["latency"]
    figures["zero_error_ui"] = abs(detector.worst([results[name]["offset"] for name in PATTERNS]))
    figures["supply_ma"] = total_ma
    figures["held_late_v"] = held_v
    figures["hbt_vce_max_v"] = worst_hbt.volts
    figures["detector_vce_max_v"] = detector_hbt.volts
    figures["device_violations"] = len(violations)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {detector._cpu():.1f}")
    for stress in violations:
        print(f"device limit violated: {stress}", file=sys.stderr)
    return 1 if violations else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError) as problem:
        print(f"detector: {problem}", file=sys.stderr)
        sys.exit(1)
