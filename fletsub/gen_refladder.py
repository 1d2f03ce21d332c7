"""Write cells/refladder.sp and cells/refladder_legs.sp from fletsub.sizing.refladder."""
import argparse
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


def tap(index):
    """Tap node; a coarse tap is the port RCP_j itself."""
    if index % 8 == 0 and 8 <= index <= 120:
        return f"RCP{index // 8}"
    return f"tap_m{-index}" if index < 0 else f"tap_{index}"


def strip_end(index, strip):
    """A coarse tap feeds two ports (RCP_j and RCN_16-j), so its strips are split in two
    groups, one a port, which sit at the same voltage by symmetry."""
    if index % 8 == 0 and 8 <= index <= 120 and strip >= S["res_parallel"] // 2:
        return f"RCN{16 - index // 8}"
    return tap(index)


def ladder(lines):
    unit = f"sky130_fd_pr__res_high_po_{S['res_width']} l={S['res_length']}"
    lines.append("* ladder")
    for index in range(TAP_LOW, TAP_HIGH):
        name = f"m{-index}" if index < 0 else f"{index}"
        for j in range(S["res_parallel"]):
            lines.append(f"xrl_{name}_{j} {strip_end(index, j)} {strip_end(index + 1, j)} VSS {unit}")
    lines.append("")
    lines.append("* end segments: the followers drive one segment outside taps -4 and 132, which")
    lines.append("* shrinks the span by the subTHA's charge-sharing gain (about 0.985)")
    for end, node in (("top", tap(TAP_HIGH)), ("bot", tap(TAP_LOW))):
        for k in range(S["end_segments"]):
            a = f"end_{end}" if k == 0 else f"end_{end}_{k}"
            b = node if k == S["end_segments"] - 1 else f"end_{end}_{k + 1}"
            for j in range(S["res_parallel"]):
                lines.append(f"xre_{end}{k}_{j} {a} {b} VSS {unit}")
    lines.append("")


def followers(lines):
    fw = S["follower_finger_w"]
    fl = S["follower_l"]
    uw, ul = S["ibp_unit_w"], S["ibp_unit_l"]
    top, bottom = S["top_fingers"], S["bottom_fingers"]
    lines.append("* end followers")
    lines.append(mos("xmft", "VSS", "VREFT", "end_top", "end_top", "pfet_01v8_lvt",
                     fw * top, fl, nf=top))
    lines.append(mos("xmst", "end_top", "IBP", "VDDA", "VDDA", "pfet_01v8", uw, ul,
                     m=5 * top))
    lines.append(mos("xmfb", "VSS", "VREFB", "end_bot", "end_bot", "pfet_01v8_lvt",
                     fw * bottom, fl, nf=bottom))
    lines.append(mos("xmsb", "end_bot", "IBP", "VDDA", "VDDA", "pfet_01v8", uw, ul,
                     m=5 * bottom))
    lines.append("")


def legs(lines):
    fw, fl = S["follower_finger_w"], S["follower_l"]
    uw, ul = S["ibp_unit_w"], S["ibp_unit_l"]
    nw, nl = S["ibn_unit_w"], S["ibn_unit_l"]
    rf = S["replica_fingers"]
    ratio = S["replica_ratio"]
    lines.append("* replica followers, unloaded")
    lines.append(mos("xmrt", "VSS", "VREFT", "rep_t", "rep_t", "pfet_01v8_lvt", fw * rf, fl, nf=rf))
    lines.append(mos("xmrts", "rep_t", "IBP", "VDDA", "VDDA", "pfet_01v8", uw, ul, m=5 * rf))
    lines.append(mos("xmrb", "VSS", "VREFB", "rep_b", "rep_b", "pfet_01v8_lvt", fw * rf, fl, nf=rf))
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


def decoder(lines):
    """sel_C = T(C-1) and T(C) and not T(C+1), with T(-1) = T(0) = 1, T(16) = T(17) = 0."""
    n, p = "nfet_01v8", "pfet_01v8"
    lines.append("* thermometer inverters")
    for j in range(1, FINE + 1):
        lines.append(mos(f"xmin{j}", f"thb{j}", f"THC{j}", "VSS", "VSS", n, S["inv_n_w"], 0.15))
        lines.append(mos(f"xmip{j}", f"thb{j}", f"THC{j}", "VDDD", "VDDD", p, S["inv_p_w"], 0.15))
    lines.append("")
    lines.append("* one-hot selects")
    for c in range(SUBRANGES):
        inputs = []
        if c == 0:
            inputs.append("thb1")
        if c - 1 >= 1:
            inputs.append(f"THC{c - 1}")
        if c >= 1:
            inputs.append(f"THC{c}")
        if 1 <= c and c + 1 <= FINE:
            inputs.append(f"thb{c + 1}")
        selx, sela, selb, sel = f"selx{c}", f"sela{c}", f"selb{c}", f"sel{c}"
        if len(inputs) == 1:
            # sub-range 0 is selected by THC1 low alone
            lines.append(mos(f"xmgn{c}", selx, inputs[0], "VSS", "VSS", n, S["nand_n_w"][1], 0.15))
            lines.append(mos(f"xmgp{c}", selx, inputs[0], "VDDD", "VDDD", p, S["nand_p_w"], 0.15))
        else:
            k = len(inputs)
            wn = S["nand_n_w"][k]
            stack = [selx] + [f"nd{c}_{i}" for i in range(1, k)] + ["VSS"]
            for i, name in enumerate(inputs):
                lines.append(mos(f"xmgn{c}_{i}", stack[i], name, stack[i + 1], "VSS", n, wn, 0.15))
                lines.append(mos(f"xmgp{c}_{i}", selx, name, "VDDD", "VDDD", p, S["nand_p_w"], 0.15))
        lines.append(mos(f"xmsn{c}", sel, selx, "VSS", "VSS", n, S["drv_n_w"], 0.15))
        lines.append(mos(f"xmsp{c}", sel, selx, "VDDD", "VDDD", p, S["drv_p_w"], 0.15))
        lines.append(mos(f"xman{c}", sela, selx, "VSS", "VSS", n, S["pre_n_w"], 0.15))
        lines.append(mos(f"xmap{c}", sela, selx, "VDDD", "VDDD", p, S["pre_p_w"], 0.15))
        lines.append(mos(f"xmbn{c}", selb, sela, "VSS", "VSS", n, S["drvb_n_w"], 0.15))
        lines.append(mos(f"xmbp{c}", selb, sela, "VDDD", "VDDD", p, S["drvb_p_w"], 0.15))
        lines.append(f"cw_sel{c} {sel} VSS {S['wire_sel_ff']}f")
        lines.append(f"cw_selb{c} {selb} VSS {S['wire_sel_ff']}f")
    lines.append("")


def gate_size(index):
    """Transmission gate widths for a tap: both devices are weak near 0.9 V at ss, -40 C."""
    for below, wn, wp in S["tg_classes"]:
        if index < below:
            return wn, wp
    raise ValueError(index)


def selector(lines):
    ln, lp = S["tg_n_l"], S["tg_p_l"]
    lines.append("* transmission gates, fine reference k of sub-range C at tap 8C+k-4")
    for c in range(SUBRANGES):
        for k in range(1, FINE + 1):
            i = 8 * c + k - 4
            for line, index in ((f"RFP{k}", i), (f"RFN{k}", 128 - i)):
                wn, wp = gate_size(index)
                lines.append(mos(f"xmgn_{line}_{c}", line, f"sel{c}", tap(index), "VSS",
                                 "nfet_01v8_lvt", wn, ln))
                lines.append(mos(f"xmgp_{line}_{c}", line, f"selb{c}", tap(index), "VDDD",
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
                 " IBP IBN VDDA VSS refladder_legs")
    lines.append("")
    decoder(lines)
    selector(lines)
    lines.append(".ends refladder")
    return "\n".join(lines) + "\n"


def legs_netlist():
    lines = ["* generated by fletsub/gen_refladder.py from fletsub/sizing/refladder.py", ""]
    lines.append(".subckt refladder_legs VREFT VREFB TOP BOT SENSE_T SENSE_TIN SENSE_B SENSE_BIN")
    lines.append("+ IBP IBN VDDA VSS")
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
