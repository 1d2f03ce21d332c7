"""Write cells/refladder.sp and cells/refladder_legs.sp from fletsub.sizing.refladder."""
import argparse
import math
from pathlib import Path

from fletsub.sizing.refladder import DRAWN as S

TAP_LOW = -4
TAP_HIGH = 132
SUBRANGES = 16
FINE = 15


def mos(name, d, g, s, b, model, w, l, nf=1, m=1):
    area = 0.29 * w
    perimeter = 2 * w + 0.58 * nf
    text = (f"{name} {d} {g} {s} {b} sky130_fd_pr__{model} w={w:.4g} l={l:.4g}"
            f" nf={nf} ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")
    if m > 1:
        text += f" m={m}"
    return text


def ports():
    names = ["VREFT", "VREFB"]
    names += [f"THC{j}" for j in range(1, FINE + 1)]
    for prefix in ("RCP", "RCN", "RFP", "RFN"):
        names += [f"{prefix}{j}" for j in range(1, FINE + 1)]
    return names + ["IBP", "IBN", "SPEED", "VDDA", "VDDD", "VSS"]


def coarse_taps():
    """Tap of each coarse threshold. The fine path sees the input through the subTHA's
    charge-sharing gain and the coarse path does not, so coarse threshold j sits at
    64 + (8j - 64) / gain, rounded away from mid-scale on a tie to keep the set symmetric;
    the sub-range boundaries then fall on 8j as the fine bank sees them."""
    gain = S["coarse_tap_gain"]
    taps = {}
    for j in range(1, FINE + 1):
        offset = (8 * j - 64) / gain
        taps[j] = 64 + int(math.copysign(math.floor(abs(offset) + 0.5), offset))
    return taps


COARSE = {index: j for j, index in coarse_taps().items()}


def tap(index):
    """Tap node; a coarse tap is the port RCP_j itself."""
    if index in COARSE:
        return f"RCP{COARSE[index]}"
    return f"tap_m{-index}" if index < 0 else f"tap_{index}"


def strip_end(index, strip):
    """A coarse tap feeds two ports (RCP_j and RCN_16-j), so its strips are split in two
    groups, one a port, which sit at the same voltage by symmetry."""
    if index in COARSE and strip >= S["res_parallel"] // 2:
        return f"RCN{16 - COARSE[index]}"
    return tap(index)


def ladder(lines):
    unit = f"sky130_fd_pr__res_high_po_{S['res_width']} l={S['res_length']}"
    lines.append("* ladder")
    for index in range(TAP_LOW, TAP_HIGH):
        name = f"m{-index}" if index < 0 else f"{index}"
        for j in range(S["res_parallel"]):
            lines.append(f"xrl_{name}_{j} {strip_end(index, j)} {strip_end(index + 1, j)} VSS {unit}")
    lines.append("")
    lines.append(f"* end segments: the followers drive {S['end_segments']} segments outside taps -4 and 132,")
    lines.append(f"* which shrink the span by {136 / (136 + 2 * S['end_segments']):.3f}, the drawn subTHA's charge-sharing gain")
    for end, node in (("top", tap(TAP_HIGH)), ("bot", tap(TAP_LOW))):
        for k in range(S["end_segments"]):
            a = f"end_{end}" if k == 0 else f"end_{end}_{k}"
            b = node if k == S["end_segments"] - 1 else f"end_{end}_{k + 1}"
            for j in range(S["res_parallel"]):
                lines.append(f"xre_{end}{k}_{j} {a} {b} VSS {unit}")
    lines.append("")


def follower(lines, name, gate, out, fingers, width):
    """Two equal halves; in low-power mode only the first conducts, so the finger density
    is half that of fast mode, as in the signal followers."""
    fl = S["follower_l"]
    half = fingers // 2
    if half * 2 != fingers:
        raise ValueError(f"{name}: {fingers} fingers do not split in two")
    switch = max(0.42, round(S["speed_switch_w_per_ua"] * half * S["finger_ua"] * width / S["follower_finger_w"], 2))
    lines.append(mos(f"{name}0", "VSS", gate, out, out, "pfet_01v8_lvt", width * half, fl, nf=half))
    lines.append(mos(f"{name}1", f"{name}_d1", gate, out, out, "pfet_01v8_lvt", width * half, fl, nf=half))
    lines.append(mos(f"{name}s1", f"{name}_d1", "SPEED", "VSS", "VSS", "nfet_01v8", switch, 0.15))


def followers(lines):
    fw = S["follower_finger_w"]
    uw, ul = S["ibp_unit_w"], S["ibp_unit_l"]
    top, bottom = S["top_fingers"], S["bottom_fingers"]
    lines.append("* end followers")
    follower(lines, "xmft", "VREFT", "end_top", top, fw)
    lines.append(mos("xmst", "end_top", "IBP", "VDDA", "VDDA", "pfet_01v8", uw, ul, m=5 * top))
    follower(lines, "xmfb", "VREFB", "end_bot", bottom, fw)
    lines.append(mos("xmsb", "end_bot", "IBP", "VDDA", "VDDA", "pfet_01v8", uw, ul, m=5 * bottom))
    lines.append("")


def legs(lines):
    fw, fl = S["follower_finger_w"], S["follower_l"]
    uw, ul = S["ibp_unit_w"], S["ibp_unit_l"]
    nw, nl = S["ibn_unit_w"], S["ibn_unit_l"]
    rf = S["replica_fingers"]
    ratio = S["replica_ratio"]
    lines.append("* replica followers, unloaded; a finger is drawn as two half fingers so that")
    lines.append("* low-power mode has the density of the other followers")
    follower(lines, "xmrt", "VREFT", "rep_t", 2 * rf, fw / 2)
    lines.append(mos("xmrts", "rep_t", "IBP", "VDDA", "VDDA", "pfet_01v8", uw, ul, m=5 * rf))
    follower(lines, "xmrb", "VREFB", "rep_b", 2 * rf, fw / 2)
    lines.append(mos("xmrbs", "rep_b", "IBP", "VDDA", "VDDA", "pfet_01v8", uw, ul, m=5 * rf))
    lines.append("")

    units = TAP_HIGH - TAP_LOW + 2 * S["end_segments"]
    count = units * ratio // S["res_parallel"]
    unit = f"sky130_fd_pr__res_high_po_{S['res_width']} l={S['res_length']}"
    lines.append(f"* replica resistor, {count} ladder units in series")
    for j in range(count):
        a = "SENSE_T" if j == 0 else f"rr_{j}"
        b = "SENSE_B" if j == count - 1 else f"rr_{j + 1}"
        lines.append(f"xrr_{j} {a} {b} VSS {unit}")
    lines.append("")

    pw, pl = S["leg_p_w"], S["leg_p_l"]
    qw, ql = S["leg_n_w"], S["leg_n_l"]
    lines.append("* sense devices and ladder legs")
    lines.append(mos("xmpr", "SENSE_T", "gate_p", "VDDA", "VDDA", "pfet_01v8", pw, pl))
    lines.append(mos("xmlt", "TOP", "gate_p", "VDDA", "VDDA", "pfet_01v8", pw, pl, m=ratio))
    lines.append(mos("xmnr", "SENSE_B", "gate_n", "VSS", "VSS", "nfet_01v8", qw, ql))
    lines.append(mos("xmlb", "BOT", "gate_n", "VSS", "VSS", "nfet_01v8", qw, ql, m=ratio))
    lines.append("")

    lines.append("* bottom amplifier, sense_b to rep_b")
    lines.append(mos("xmbt", "bot_tail", "IBP", "VDDA", "VDDA", "pfet_01v8", uw, ul, m=S["amp_tail_units"]))
    aw, al = S["amp_pin_w"], S["amp_pin_l"]
    lines.append(mos("xmb1", "bot_mir", "SENSE_BIN", "bot_tail", "VDDA", "pfet_01v8_lvt", aw, al))
    lines.append(mos("xmb2", "gate_n", "rep_b", "bot_tail", "VDDA", "pfet_01v8_lvt", aw, al))
    lw, ll = S["amp_nload_w"], S["amp_nload_l"]
    lines.append(mos("xmb3", "bot_mir", "bot_mir", "VSS", "VSS", "nfet_01v8", lw, ll))
    lines.append(mos("xmb4", "gate_n", "bot_mir", "VSS", "VSS", "nfet_01v8", lw, ll))
    side = S["comp_side"]
    for j in range(S["comp_count_bottom"]):
        lines.append(f"xcb{j} SENSE_B gate_n sky130_fd_pr__cap_mim_m3_1 w={side} l={side}")
    lines.append("")

    lines.append("* top amplifier behind level shifters, sense_t to rep_t")
    sw, sl = S["shift_w"], S["shift_l"]
    lines.append(mos("xmt5", "VDDA", "SENSE_TIN", "sft_s", "VSS", "nfet_01v8_lvt", sw, sl))
    lines.append(mos("xmt6", "VDDA", "rep_t", "sft_r", "VSS", "nfet_01v8_lvt", sw, sl))
    lines.append(mos("xmt7", "sft_s", "IBN", "VSS", "VSS", "nfet_01v8", nw, nl, m=S["shift_units"]))
    lines.append(mos("xmt8", "sft_r", "IBN", "VSS", "VSS", "nfet_01v8", nw, nl, m=S["shift_units"]))
    lines.append(mos("xmtt", "top_tail", "IBN", "VSS", "VSS", "nfet_01v8", nw, nl, m=S["amp_tail_units"]))
    aw, al = S["amp_nin_w"], S["amp_nin_l"]
    lines.append(mos("xmt1", "top_mir", "sft_s", "top_tail", "VSS", "nfet_01v8_lvt", aw, al))
    lines.append(mos("xmt2", "gate_p", "sft_r", "top_tail", "VSS", "nfet_01v8_lvt", aw, al))
    lw, ll = S["amp_pload_w"], S["amp_pload_l"]
    lines.append(mos("xmt3", "top_mir", "top_mir", "VDDA", "VDDA", "pfet_01v8", lw, ll))
    lines.append(mos("xmt4", "gate_p", "top_mir", "VDDA", "VDDA", "pfet_01v8", lw, ll))
    side = S["comp_side"]
    for j in range(S["comp_count_top"]):
        lines.append(f"xct{j} SENSE_T gate_p sky130_fd_pr__cap_mim_m3_1 w={side} l={side}")
    lines.append("")


def window(subrange):
    """Taps of the fine references while a sub-range is selected."""
    low = 8 * subrange - 4 + 1
    return range(low, low + FINE)


def line_of(index):
    """Fine comparator that a tap feeds; any 15 adjacent taps meet each comparator once."""
    return index % FINE + 1


def enable_of(index):
    """Select that switches a tap: a single sub-range, or either of two neighbours."""
    owners = [c for c in range(SUBRANGES) if index in window(c)]
    if len(owners) == 1:
        return f"one{owners[0]}"
    low, high = owners
    if high != low + 1:
        raise ValueError(index)
    return f"two{low}"


def selected_taps():
    return sorted({i for c in range(SUBRANGES) for i in window(c)})


def nor(lines, name, out, inputs, wn, wp):
    stack = ["VDDD"] + [f"{name}_{k}" for k in range(1, len(inputs))] + [out]
    for k, node in enumerate(inputs):
        lines.append(mos(f"xm{name}p{k}", stack[k + 1], node, stack[k], "VDDD", "pfet_01v8", wp, 0.15))
        lines.append(mos(f"xm{name}n{k}", out, node, "VSS", "VSS", "nfet_01v8", wn, 0.15))


def majority(lines, k, a, b, c):
    """Inverting majority of three: two series pairs and a shared branch in each network."""
    n, p = "nfet_01v8", "pfet_01v8"
    wn, wp = S["maj_n_w"], S["maj_p_w"]
    out = f"majb{k}"
    lines.append(mos(f"xmj{k}n1", out, a, f"mjn{k}_1", "VSS", n, wn, 0.15))
    lines.append(mos(f"xmj{k}n2", f"mjn{k}_1", b, "VSS", "VSS", n, wn, 0.15))
    lines.append(mos(f"xmj{k}n3", out, c, f"mjn{k}_2", "VSS", n, wn, 0.15))
    lines.append(mos(f"xmj{k}n4", f"mjn{k}_2", a, "VSS", "VSS", n, wn, 0.15))
    lines.append(mos(f"xmj{k}n5", f"mjn{k}_2", b, "VSS", "VSS", n, wn, 0.15))
    lines.append(mos(f"xmj{k}p1", out, a, f"mjp{k}_1", "VDDD", p, wp, 0.15))
    lines.append(mos(f"xmj{k}p2", f"mjp{k}_1", b, "VDDD", "VDDD", p, wp, 0.15))
    lines.append(mos(f"xmj{k}p3", out, c, f"mjp{k}_2", "VDDD", p, wp, 0.15))
    lines.append(mos(f"xmj{k}p4", f"mjp{k}_2", a, "VDDD", "VDDD", p, wp, 0.15))
    lines.append(mos(f"xmj{k}p5", f"mjp{k}_2", b, "VDDD", "VDDD", p, wp, 0.15))
    lines.append(mos(f"xmjo{k}n", f"maj{k}", out, "VSS", "VSS", n, S["inv_n_w"], 0.15))
    lines.append(mos(f"xmjo{k}p", f"maj{k}", out, "VDDD", "VDDD", p, S["inv_p_w"], 0.15))


def driver(lines, name, load_taps):
    """Complement straight from the gate's output for the wide pmos gates, then the enable."""
    n, p = "nfet_01v8", "pfet_01v8"
    scale = load_taps / 7
    sizes = {key: round(max(floor, S[key] * scale), 2)
             for key, floor in (("drv_n_w", 0.42), ("drv_p_w", 0.84),
                                ("drvb_n_w", 0.42), ("drvb_p_w", 0.84))}
    lines.append(mos(f"xmb{name}n", f"enb_{name}", f"enx_{name}", "VSS", "VSS", n, sizes["drvb_n_w"], 0.15))
    lines.append(mos(f"xmb{name}p", f"enb_{name}", f"enx_{name}", "VDDD", "VDDD", p, sizes["drvb_p_w"], 0.15))
    lines.append(mos(f"xmd{name}n", f"en_{name}", f"enb_{name}", "VSS", "VSS", n, sizes["drv_n_w"], 0.15))
    lines.append(mos(f"xmd{name}p", f"en_{name}", f"enb_{name}", "VDDD", "VDDD", p, sizes["drv_p_w"], 0.15))
    wire = S["wire_sel_ff"] * load_taps / 7
    lines.append(f"cw_en_{name} en_{name} VSS {wire:.3g}f ; estimated wire load")
    lines.append(f"cw_enb_{name} enb_{name} VSS {wire:.3g}f")


def decoder(lines):
    """Majority of three neighbours removes a lone bubble, then the thermometer's edge
    picks one sub-range: one_C = T'(C) and not T'(C+1), two_C = T'(C) and not T'(C+2),
    with T'(0) = 1 and T'(16) = 0. The merge forms its coarse code by the same rule."""
    lines.append("* bubble filter")
    therm = {0: "VDDD", SUBRANGES: "VSS"}
    therm.update({j: f"THC{j}" for j in range(1, FINE + 1)})
    for k in range(1, FINE + 1):
        majority(lines, k, therm[k - 1], therm[k], therm[k + 1])
    filtered = {0: "VDDD", SUBRANGES: "VSS", SUBRANGES + 1: "VSS"}
    filtered.update({k: f"maj{k}" for k in range(1, FINE + 1)})
    filtered_b = {0: "VSS", SUBRANGES: "VDDD", SUBRANGES + 1: "VDDD"}
    filtered_b.update({k: f"majb{k}" for k in range(1, FINE + 1)})
    lines.append("")

    taps = selected_taps()
    counts = {}
    for index in taps:
        counts[enable_of(index)] = counts.get(enable_of(index), 0) + 1
    lines.append("* one sub-range: T'(C) and not T'(C+1)")
    for c in range(SUBRANGES):
        name = f"one{c}"
        if name not in counts:
            continue
        inputs = [filtered_b[c], filtered[c + 1]]
        inputs = [node for node in inputs if node not in ("VSS",)]
        if "VDDD" in inputs:
            raise ValueError(name)
        nor(lines, f"g{name}", f"enx_{name}", inputs, S["nor_n_w"], S["nor_p_w"][len(inputs)])
        driver(lines, name, counts[name])
    lines.append("")
    lines.append("* either of two neighbours: T'(C) and not T'(C+2)")
    for c in range(SUBRANGES - 1):
        name = f"two{c}"
        inputs = [filtered_b[c], filtered[c + 2]]
        inputs = [node for node in inputs if node not in ("VSS",)]
        nor(lines, f"g{name}", f"enx_{name}", inputs, S["nor_n_w"], S["nor_p_w"][len(inputs)])
        driver(lines, name, counts[name])
    lines.append("")


def gate_size(index):
    """Transmission gate widths for a tap: both devices are weak near 0.9 V at ss, -40 C."""
    for below, wn, wp in S["tg_classes"]:
        if index < below:
            return wn, wp
    raise ValueError(index)


def selector(lines):
    ln, lp = S["tg_n_l"], S["tg_p_l"]
    lines.append("* transmission gates: tap i feeds fine line i mod 15 + 1, its mirror 128 - i")
    lines.append("* the same line of the other side")
    for index in selected_taps():
        k = line_of(index)
        enable = enable_of(index)
        for line, tap_index in ((f"RFP{k}", index), (f"RFN{k}", 128 - index)):
            wn, wp = gate_size(tap_index)
            name = f"{line}_{'m' if index < 0 else ''}{abs(index)}"
            lines.append(mos(f"xmgn_{name}", line, f"en_{enable}", tap(tap_index), "VSS",
                             "nfet_01v8_lvt", wn, ln))
            lines.append(mos(f"xmgp_{name}", line, f"enb_{enable}", tap(tap_index), "VDDD",
                             "pfet_01v8_lvt", wp, lp))
    lines.append("")
    lines.append("* estimated wire load")
    for k in range(1, FINE + 1):
        lines.append(f"cw_rfp{k} RFP{k} VSS {S['wire_line_ff']}f")
        lines.append(f"cw_rfn{k} RFN{k} VSS {S['wire_line_ff']}f")
    for index in range(TAP_LOW, TAP_HIGH + 1):
        lines.append(f"cw_{tap(index)} {tap(index)} VSS {S['wire_tap_ff']}f")
    lines.append("")


def netlist():
    lines = ["* generated by fletsub/gen_refladder.py from fletsub/sizing/refladder.py", ""]
    names = ports()
    lines.append(".subckt refladder")
    for start in range(0, len(names), 12):
        lines.append("+ " + " ".join(names[start:start + 12]))
    lines.append("")
    ladder(lines)
    followers(lines)
    lines.append("* legs from the replica; the amplifier inputs are ports so that a bench can open the loops")
    lines.append("xlegs VREFT VREFB end_top end_bot sense_t sense_t sense_b sense_b"
                 " IBP IBN SPEED VDDA VSS refladder_legs")
    lines.append("")
    decoder(lines)
    selector(lines)
    lines.append(".ends refladder")
    return "\n".join(lines) + "\n"


def legs_netlist():
    lines = ["* generated by fletsub/gen_refladder.py from fletsub/sizing/refladder.py", ""]
    lines.append(".subckt refladder_legs VREFT VREFB TOP BOT SENSE_T SENSE_TIN SENSE_B SENSE_BIN")
    lines.append("+ IBP IBN SPEED VDDA VSS")
    lines.append("")
    legs(lines)
    lines.append(".ends refladder_legs")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="cells")
    args = parser.parse_args(argv)
    Path(args.out, "refladder.sp").write_text(netlist())
    Path(args.out, "refladder_legs.sp").write_text(legs_netlist())


if __name__ == "__main__":
    main()
