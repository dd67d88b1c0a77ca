"""Bias cells of the LNA."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from sheet import build  # noqa: E402

P = dict  # params


def mos(kind, name, d, g, s, b, W, L, nf, note):
    return (kind, name, {"D": d, "G": g, "S": s, "B": b}, P(W=W, L=L, nf=nf), note)


def res(name, p, m, W, L, note):
    return ("res", name, {"P": p, "M": m, "B": "vss"}, P(W=W, L=L), note)


def reference(v):
    lvt = "pfet_01v8_lvt"
    devices = [
        mos("nfet_01v8", "M1", "ngate", "ngate", "vss", "vss", 10, 1, 2,
            "Beta multiplier unit side, 2 fingers of 5/1 at low density so the branch fits in 1.62 V"),
        mos("nfet_01v8", "M2", "pgate", "ngate", "degen", "vss", 40, 1, 8,
            "Degenerated side, 4x M1 (K = 4), common-centroid with M1"),
        res("R1", "degen", "vss", 1.41, v["R1"],
            f"Sets the loop current, about 5 uA a branch at tt, tracking 1/R (10 kohm)"),
        mos(lvt, "M3", "ngate", "pgate", "vdd", "vdd", 10, 0.5, 1,
            "Mirror into M1. LVT, since pfet_01v8 needs Vsg near 1.2 V and leaves no headroom at ss_cold"),
        mos(lvt, "M4", "pgate", "pgate", "vdd", "vdd", 10, 0.5, 1,
            "Mirror diode, one 10/0.5 finger at about 5 uA, the unit of M5 and M6"),
        mos(lvt, "M5", "iref1", "pgate", "vdd", "vdd", v["n1"] * 10, 0.5, v["n1"],
            f"Stage 1 output, {v['n1']} fingers for the 109 uA replica and its follower"),
        mos(lvt, "M6", "iref2", "pgate", "vdd", "vdd", v["n2"] * 10, 0.5, v["n2"],
            f"Stage 2 output, {v['n2']} fingers for the 281 uA replica and its follower"),
        mos("pfet_01v8", "M7", "kick", "en_b", "vdd", "vdd", 0.42, 8, 1,
            "Weak start-up pull-up, well under 1 uA. Standard Vt and long, so M8 still wins at ff_cold"),
        mos("nfet_01v8", "M8", "kick", "ngate", "vss", "vss", 8, 0.5, 2,
            "Start-up sense, holds kick low and M9 off once ngate is up"),
        mos("nfet_01v8", "M9", "pgate", "kick", "vss", "vss", 1, 0.15, 1,
            "Start-up injector, pulls pgate down while the loop is off, at DC too"),
        mos("pfet_01v8", "M10", "pgate", "en", "vdd", "vdd", 1, 0.15, 1,
            "Disable, pulls pgate to vdd and turns every output off"),
        mos("nfet_01v8", "M11", "ngate", "en_b", "vss", "vss", 1, 0.15, 1,
            "Disable, pulls ngate to vss"),
        mos("nfet_01v8", "M12", "kick", "en_b", "vss", "vss", 1, 0.15, 1,
            "Disable, holds the start-up off"),
        mos("pfet_01v8", "M13", "en_b", "en", "vdd", "vdd", 1, 0.15, 1,
            "Enable inverter, minimum size, drives three gates"),
        mos("nfet_01v8", "M14", "en_b", "en", "vss", "vss", 0.5, 0.15, 1,
            "Enable inverter"),
    ]
    loads = [(net, "5f", f"Wire load estimate, {net}") for net in ("ngate", "pgate", "degen", "kick")]
    loads.append(("en_b", "3f", "Wire load estimate, en_b"))
    build("Constant-gm reference", ["en", "iref1", "iref2", "vdd", "vss"], devices, loads,
          sys.argv[1] + "/lna_reference.sch")


def bias(v):
    lvt = "pfet_01v8_lvt"
    devices = []
    loads = []
    for k, fingers, width, current, coil, shift in ((1, 16, 4, "1.75 mA", 0.35, 0.6), (2, 8, 2, "2.25 mA", 1.54, 2.8)):
        b, f, t, tail = f"bias{k}", f"follow{k}", f"top{k}", f"tail{k}"
        devices += [
            mos("nfet_01v8", f"M{k}1", f"iref{k}", b, "vss", "vss", width, 0.15, 1,
                f"Replica: one {width}/0.15 finger of the {fingers}-finger RF device ({current}). "
                f"No source resistor: {coil} ohm of coil x {fingers} = {coil * fingers:.1f} ohm is far below a res_high_po head (59 ohm at W = 5.73), "
                f"and the coil drop it would match lowers the RF current by about {shift}%"),
            mos(lvt, f"M{k}2", f"iref{k}", f, b, "vdd", v[f"wf{k}"], 0.5, 1,
                "Follower: holds the replica drain one Vsg above follow, so near top. "
                "Width scaled to its current against M3 so the two Vsg cancel"),
            mos(lvt, f"M{k}3", f, f, t, "vdd", 4, 0.5, 1,
                "Matches M2, so the replica drain sits at top"),
            res(f"R{k}1", "vdd", t, 0.35, v[f"R0{k}"],
                "Sets the replica drain about 0.1 V below vdd at tt. The iref source runs in triode there, "
                "so this drop sets the replica current, and stage 2 takes a longer resistor for its larger current"),
            res(f"R{k}2", f, tail, 0.35, v["Rc"],
                f"{v['Rc'] / v[f'R0{k}']:.1f}x R{k}1 (126 kohm), sets about 8 uA through M{k}3"),
            mos("nfet_01v8", f"M{k}4", tail, "en", "vss", "vss", 2, 0.15, 1,
                "Opens the divider when disabled"),
            mos("nfet_01v8", f"M{k}5", b, b, "vss", "vss", v["wb"], v["lb"], 1,
                "Follower load, about 7% of the replica current"),
            mos("nfet_01v8", f"M{k}6", b, "en_b", "vss", "vss", 1, 0.15, 1,
                "Disable, pulls the bias node and through R3, R4 both RF gates to vss"),
            ("mim", f"C{k}1", {"c0": "vss", "c1": b}, P(W=30, L=30),
             "Bias decoupling, 1.8 pF, the dominant pole of the follower loop. Bottom plate on the bias node"),
            res(f"R{k}3", b, f"g{k}p", 0.69, v["Rg"], "RF gate feed, 20 kohm, quiet next to the 50 ohm source"),
            res(f"R{k}4", b, f"g{k}n", 0.69, v["Rg"], "RF gate feed, 20 kohm"),
        ]
        loads += [(b, "30f", f"Bottom plate of C{k}1 and wire, estimate"),
                  (f, "3f", f"Wire load estimate, {f}"), (t, "3f", f"Wire load estimate, {t}"),
                  (tail, "2f", f"Wire load estimate, {tail}")]
    devices += [
        mos("pfet_01v8", "M1", "en_b", "en", "vdd", "vdd", 1, 0.15, 1, "Enable inverter, minimum size"),
        mos("nfet_01v8", "M2", "en_b", "en", "vss", "vss", 0.5, 0.15, 1, "Enable inverter"),
    ]
    loads.append(("en_b", "3f", "Wire load estimate, en_b"))
    build("Replica bias", ["iref1", "iref2", "g1p", "g1n", "g2p", "g2n", "en", "vdd", "vss"], devices, loads,
          sys.argv[1] + "/lna_bias.sch", columns=5)


values = dict(wf1=4, wf2=9, R1=42.5, n1=24, n2=71, R01=11.0, R02=30.0, Rc=134.6, wb=1, lb=0.5, Rg=41.3)
for item in sys.argv[2:]:
    key, value = item.split("=")
    values[key] = float(value) if "." in value else int(value)
reference(values)
bias(values)
