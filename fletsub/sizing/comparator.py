"""Sizes of comp_fine and comp_coarse from the device tables and the offset budget."""
import math

import numpy as np

from fletsub.devices import load

UNIT_UA = 5.0

# kit mismatch, sigma of vth0 for one device
AVT_MV_UM = {"nfet_01v8_lvt": 5.456, "nfet_01v8": 3.356, "pfet_01v8": 5.856}

# res_high_po: sheet, head and their mismatch
RES_SHEET_OHM = 325.0
RES_HEAD_OHM_UM = 345.8
RES_BODY_MM_PCT_UM = 2.06
RES_HEAD_MM_PCT_UM = 6.3
RES_CAP_FF_UM2 = 0.106

MIM_FF_UM2 = 2.0

# ladder bottom and the follower shift at tap -4, ff, 85 C, the same in both modes
# because the followers keep their current density
TAP_BOTTOM_V = 0.0344
SHIFT_FF_V = 0.521
TAIL_MARGIN_V = 0.1

# low-power mode divides every bias current by this
LOW_POWER_DIVIDE = 4

# load switch, pfet_01v8 w=8 l=0.15, on in fast mode. The tables hold saturated
# devices only, so its on-resistance is read from the operating point at tt
# (350 ohm at ff, 470 ohm at ss).
SWITCH_OHM = 400.0

# lvt pair vgs at ff, 85 C less the table's value at tt, same current (headroom probe)
VGS_FF_SHIFT_V = -0.055

# the pair keeps half its gm over +-60 mV at ss, -40 C below this tt gm/id
GM_ID_MAX = 22.0

# latch input pair vgs at the decision (preamp output level), and an allowance
# for its cross-coupled pairs, resets and buffers
LATCH_VGS_V = 1.0
LATCH_OTHERS = 1.4

# fixed load on a preamp output: resistor end, cascode drain, wire (fF)
NODE_PARASITIC_FF = 12.0

DESIGN = {
    "comp_fine": {
        "tail_ua": 30.0, "sigma_target_mv": 2.3, "pair_share_mv": 1.85,
        "pair_w": 40.0, "pair_l": 0.9, "drop_v": 0.5, "res_w": 1.41,
        "latch_w": 6.0, "latch_l": 0.5, "mim_side_um": 2.2,
        "cascode_w": 12.0, "cascode_l": 0.5, "segment_w": 0.69,
    },
    "comp_coarse": {
        "tail_ua": 15.0, "sigma_target_mv": 2.7, "pair_share_mv": 1.65,
        "pair_w": 32.0, "pair_l": 1.4, "drop_v": 0.4, "res_w": 0.69,
        "latch_w": 6.0, "latch_l": 0.5, "mim_side_um": 1.6,
        "cascode_w": 6.0, "cascode_l": 1.0, "segment_w": 0.69,
    },
}


def at_density(table, length, density):
    """Columns of one table length at a drain current per um of width."""
    rows = table.at_length(length)
    rows = rows[np.argsort(rows[:, 2])]
    log_density = np.log(rows[:, 2])
    return {name: float(np.interp(math.log(density), log_density, rows[:, col]))
            for col, name in enumerate(("l_um", "vgs", "id_ua_per_um", "gm_id", "gm_gds",
                                        "cgg_ff_per_um", "ft_ghz"))}


def resistor(ohms, width):
    """Body length of a res_high_po of this width, its mismatch and end capacitance."""
    head = RES_HEAD_OHM_UM / (width + 0.156)
    length = (ohms - head) * width / RES_SHEET_OHM - 0.247
    body = RES_BODY_MM_PCT_UM / math.sqrt(width * length)
    head_mm = RES_HEAD_MM_PCT_UM / math.sqrt(width) * head / ohms
    return {
        "length_um": length,
        "sigma_pct": math.hypot(body, head_mm),
        "end_cap_ff": RES_CAP_FF_UM2 * width * (length + 2.08) / 2,
    }


def series_sigma_pct(parts):
    """Mismatch of resistors in series, from (ohms, sigma_pct) of each."""
    total = sum(ohms for ohms, _ in parts)
    return math.sqrt(sum((ohms * pct) ** 2 for ohms, pct in parts)) / total


def size(name, tables="build/tables"):
    design = DESIGN[name]
    lvt = load("nfet_01v8_lvt", tables)
    standard = load("nfet_01v8", tables)
    avt = AVT_MV_UM["nfet_01v8_lvt"]

    # pair area from its share of the offset: four devices, two pairs
    area_min = (2 * avt / design["pair_share_mv"]) ** 2
    area = design["pair_w"] * design["pair_l"]
    sigma_pair = 2 * avt / math.sqrt(area)

    # pair bias, read at 1 um for the same current per square
    device_ua = design["tail_ua"] / 2
    per_square = device_ua / (design["pair_w"] / design["pair_l"])
    point = at_density(lvt, 1.0, per_square)
    gm_us = point["gm_id"] * device_ua
    tail_ff = TAP_BOTTOM_V + SHIFT_FF_V - (point["vgs"] + VGS_FF_SHIFT_V)
    quarter = at_density(lvt, 1.0, per_square / LOW_POWER_DIVIDE)
    gm_low_power_us = quarter["gm_id"] * device_ua / LOW_POWER_DIVIDE
    tail_ff_low_power = TAP_BOTTOM_V + SHIFT_FF_V - (quarter["vgs"] + VGS_FF_SHIFT_V)

    # loads: each carries one device of each pair, so the whole tail current.
    # The lower segment and the switch make the fast-mode load. The upper segment is
    # added in low-power mode and sized for the same gain, not the same drop: the pair
    # has a higher gm/ID at a quarter of the current, and a load four times larger
    # left the coarse output too slow to recover from a full-scale sample at ss.
    ohms = design["drop_v"] / (design["tail_ua"] * 1e-6)
    load_res = resistor(ohms - SWITCH_OHM, design["res_w"])
    ohms_low_power = ohms * LOW_POWER_DIVIDE * point["gm_id"] / quarter["gm_id"]
    segment_ohms = ohms_low_power - ohms + SWITCH_OHM
    segment = resistor(segment_ohms, design["segment_w"])
    gain = gm_us * 1e-6 * ohms
    gain_low_power = gm_low_power_us * 1e-6 * ohms_low_power
    drop_low_power = design["tail_ua"] / LOW_POWER_DIVIDE * 1e-6 * ohms_low_power
    sigma_load = math.sqrt(2) * load_res["sigma_pct"] / 100 * design["drop_v"] / gain * 1e3
    sigma_low_power_pct = series_sigma_pct([(ohms - SWITCH_OHM, load_res["sigma_pct"]),
                                            (segment_ohms, segment["sigma_pct"])])
    sigma_load_low_power = (math.sqrt(2) * sigma_low_power_pct / 100 * design["drop_v"]
                            / gain_low_power * 1e3)

    # latch: its input capacitance shares the preamp output charge at the strobe
    latch = standard.by_vgs(design["latch_l"], LATCH_VGS_V)
    latch_cap = latch["cgg_ff_per_um"] * design["latch_w"]
    node_cap = (NODE_PARASITIC_FF + load_res["end_cap_ff"]
                + MIM_FF_UM2 * design["mim_side_um"] ** 2)
    gain_strobe = gain * node_cap / (node_cap + latch_cap)
    gain_strobe_low_power = gain_low_power * node_cap / (node_cap + latch_cap)
    sigma_latch_own = (math.sqrt(2) * AVT_MV_UM["nfet_01v8"]
                       / math.sqrt(design["latch_w"] * design["latch_l"]) * LATCH_OTHERS)
    sigma_latch = sigma_latch_own / gain_strobe
    sigma_latch_low_power = sigma_latch_own / gain_strobe_low_power

    sigma = math.sqrt(sigma_pair ** 2 + sigma_load ** 2 + sigma_latch ** 2)
    sigma_low_power = math.sqrt(sigma_pair ** 2 + sigma_load_low_power ** 2
                                + sigma_latch_low_power ** 2)
    tau_ns = ohms * (node_cap + 0.3 * latch_cap) * 1e-15 * 1e9

    # gate of one input device, the table's cgg scaled from 1 um
    gate_ff = at_density(lvt, 1.0, per_square)["cgg_ff_per_um"] * design["pair_w"] * design["pair_l"]

    return {
        "tail_units": round(design["tail_ua"] / UNIT_UA),
        "pair_w_um": design["pair_w"],
        "pair_l_um": design["pair_l"],
        "pair_area_min_um2": area_min,
        "pair_gm_id": point["gm_id"],
        "pair_gm_us": gm_us,
        "pair_gm_id_ok": point["gm_id"] <= GM_ID_MAX,
        "tail_margin_ff_v": tail_ff,
        "tail_margin_ff_low_power_v": tail_ff_low_power,
        "load_ohm": ohms,
        "load_w_um": design["res_w"],
        "load_l_um": load_res["length_um"],
        "segment_w_um": design["segment_w"],
        "segment_l_um": segment["length_um"],
        "drop_v": design["drop_v"],
        "drop_low_power_v": drop_low_power,
        "preamp_gain": gain,
        "preamp_gain_low_power": gain_low_power,
        "preamp_tau_ns": tau_ns,
        "cascode_w_um": design["cascode_w"],
        "cascode_l_um": design["cascode_l"],
        "latch_w_um": design["latch_w"],
        "latch_l_um": design["latch_l"],
        "latch_cap_ff": latch_cap,
        "node_cap_ff": node_cap,
        "gain_at_strobe": gain_strobe,
        "gain_at_strobe_low_power": gain_strobe_low_power,
        "sigma_pair_mv": sigma_pair,
        "sigma_load_mv": sigma_load,
        "sigma_load_low_power_mv": sigma_load_low_power,
        "sigma_latch_mv": sigma_latch,
        "sigma_latch_low_power_mv": sigma_latch_low_power,
        "sigma_mv": sigma,
        "sigma_low_power_mv": sigma_low_power,
        "sigma_target_mv": design["sigma_target_mv"],
        "pair_gate_ff": gate_ff,
    }


def sizes(tables="build/tables"):
    return {name: size(name, tables) for name in DESIGN}


def report(tables):
    for name, result in sizes(tables).items():
        print(f"{name}")
        for key, value in result.items():
            shown = f"{value:.4g}" if isinstance(value, float) else str(value)
            print(f"  {key:28s} {shown}")
