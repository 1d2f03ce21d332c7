"""Reference ladder, end followers, leg generator, decoder and selector."""
import math

DRAWN = {
    "res_width": "5p73",
    "res_length": 0.65,
    "res_parallel": 6,
    "end_segments": 2,
    "follower_finger_w": 11.2,
    "follower_l": 0.7,
    "top_fingers": 20,
    "bottom_fingers": 12,
    "ibp_unit_w": 5.0,
    "ibp_unit_l": 1.0,
    "ibn_unit_w": 2.0,
    "ibn_unit_l": 1.0,
    "replica_fingers": 1,
    "replica_ratio": 12,
    "leg_p_w": 24.0,
    "leg_p_l": 1.0,
    "leg_n_w": 5.4,
    "leg_n_l": 1.0,
    "amp_tail_units": 1,
    "amp_pin_w": 2.0,
    "amp_pin_l": 4.0,
    "amp_nload_w": 0.8,
    "amp_nload_l": 1.0,
    "shift_w": 4.0,
    "shift_l": 1.0,
    "shift_units": 1,
    "amp_nin_w": 1.0,
    "amp_nin_l": 4.0,
    "amp_pload_w": 3.7,
    "amp_pload_l": 1.0,
    "comp_count_top": 1,
    "comp_count_bottom": 1,
    "comp_side": 28,
    "finger_ua": 25.0,
    "coarse_tap_gain": 0.970,
    "speed_switch_w_per_ua": 0.064,
    "maj_n_w": 0.84,
    "maj_p_w": 1.68,
    "nor_n_w": 1.0,
    "nor_p_w": {1: 2.0, 2: 4.0},
    "inv_n_w": 0.42,
    "inv_p_w": 0.84,
    "drv_n_w": 2.0,
    "drv_p_w": 4.0,
    "drvb_n_w": 5.0,
    "drvb_p_w": 10.0,
    "tg_classes": [(28, 3.0, 12.0), (72, 1.0, 8.0), (133, 0.42, 5.0)],
    "tg_n_l": 0.15,
    "tg_p_l": 0.35,
    "wire_sel_ff": 30,
    "wire_line_ff": 25,
    "wire_tap_ff": 10,
}

SPAN = 0.5656 - 0.0344
SEGMENTS = 136
LSB = 1.0 / 128
FOLLOWER_DENSITY = 2.23
UNIT_UA = 5.0

# res_high_po model: head 345.83 ohm um over (w + 0.156), body 325 ohm/sq over l + 0.247;
# mismatch 6.3 %/sqrt(w) on the head and 2.06 %/sqrt(w l) on the body
HEAD = 345.83
SHEET = 325.0
HEAD_MISMATCH = 0.063
BODY_MISMATCH = 0.0206
POLY_CAP = 0.106

# on-resistance times width of lvt devices at ss, -40 C, 1.71 V (op sweep, kohm um)
RON_SS = {0.85: (14.4, 40.6), 0.90: (43.6, 27.8), 0.95: (180.0, 20.9), 1.00: (922.0, 16.6),
          1.10: (3.3e4, 11.7), 1.20: (1.3e6, 9.1), 1.30: (4.8e7, 7.6), 1.40: (1.7e9, 6.5)}
SS_SHIFT = 0.84
OFF_CAP_N = 0.65
OFF_CAP_P = 0.47


def ladder():
    width = float(DRAWN["res_width"].replace("p", "."))
    weff = width - 0.001
    head = HEAD / (weff + 0.1558)
    body = SHEET * (DRAWN["res_length"] + 0.247) / weff
    unit = head + body
    segment = unit / DRAWN["res_parallel"]
    total = segment * (SEGMENTS + 2 * DRAWN["end_segments"])
    sigma_unit = math.hypot(head * HEAD_MISMATCH / math.sqrt(width),
                            body * BODY_MISMATCH / math.sqrt(width * DRAWN["res_length"])) / unit
    sigma_segment = sigma_unit / math.sqrt(DRAWN["res_parallel"])
    inl_mid = SPAN * sigma_segment / (2 * math.sqrt(SEGMENTS))
    cap_unit = weff * (DRAWN["res_length"] + 2.08) * POLY_CAP
    return {
        "unit_ohm": unit, "head_ohm": head, "body_ohm": body,
        "segment_ohm": segment, "ladder_ohm": total,
        "ladder_ua": SPAN / total * 1e6,
        "unit_sigma_pct": 100 * sigma_unit,
        "inl_sigma_lsb": inl_mid / LSB,
        "unit_cap_ff": cap_unit,
        "units": SEGMENTS * DRAWN["res_parallel"],
    }


def followers(tables):
    from fletsub.devices import load

    table = load("pfet_01v8_lvt", tables)
    point = table.by_gm_id(DRAWN["follower_l"], 8.0)
    finger_ua = FOLLOWER_DENSITY * DRAWN["follower_finger_w"]
    out = {"finger_ua": finger_ua, "vsg_tt": point["vgs"], "density_table": point["id_ua_per_um"]}
    for end in ("top", "bottom"):
        fingers = DRAWN[f"{end}_fingers"]
        current = fingers * finger_ua
        out[f"{end}_ua"] = current
        out[f"{end}_units"] = round(current / UNIT_UA)
        out[f"{end}_rout_ohm"] = 1e6 / (8.0 * current)
    return out


def settling(lad, fol):
    line = 120 + DRAWN["wire_line_ff"] + selector_line_cap()
    jump = SPAN * 120 / SEGMENTS
    charge = 15 * line * jump
    elmore = lad["segment_ohm"] * sum(16 - j for j in range(1, 16)) / 15
    tau = 15 * line * 1e-15 * (elmore + fol["top_rout_ohm"])
    return {
        "line_ff": line, "jump_mv": 1e3 * jump, "charge_pc": charge * 1e-3,
        "slew_ns": charge * 1e-3 / (fol["top_ua"] * 1e-6) * 1e-3,
        "ladder_elmore_ohm": elmore, "tau_ns": tau * 1e9,
    }


def selector_line_cap():
    """Off-state drain capacitance of the 15 open gates on one line, for RFP8."""
    total = 0.0
    for c in range(16):
        index = 8 * c + 8 - 4
        for below, wn, wp in DRAWN["tg_classes"]:
            if index < below:
                total += wn * OFF_CAP_N + wp * OFF_CAP_P
                break
    return total


def gate_resistance():
    rows = []
    for volts, (rn, rp) in RON_SS.items():
        index = round((volts - SS_SHIFT - 0.0344) / 3.906e-3) - 4
        if index < -4:
            continue
        for below, wn, wp in DRAWN["tg_classes"]:
            if index < below:
                ron = 1.0 / (wn / rn + wp / rp)
                rows.append((volts, index, wn, wp, ron))
                break
    return rows


def legs(tables, lad):
    ratio = DRAWN["replica_ratio"]
    units = (SEGMENTS + 2 * DRAWN["end_segments"]) * ratio // DRAWN["res_parallel"]
    replica = units * lad["unit_ohm"]
    current = SPAN / replica * 1e6
    from fletsub.devices import load

    pfet = load("pfet_01v8", tables).by_gm_id(1.0, 12.0)
    nfet = load("nfet_01v8", tables).by_gm_id(1.0, 12.0)
    gm_p = 12.0 * current
    out = {
        "replica_units": units, "replica_ohm": replica, "replica_ua": current,
        "leg_p_w": current / pfet["id_ua_per_um"], "leg_n_w": current / nfet["id_ua_per_um"],
        "p_vsg_tt": pfet["vgs"], "n_vgs_tt": nfet["vgs"],
        "loop_plant": gm_p * 1e-6 * replica,
        "miller_pf": 2.0 * DRAWN["comp_side"] ** 2 * 1e-3,
    }
    gm_amp = 2 * 2.5 / 0.3
    out["crossover_mhz"] = gm_amp * 1e-6 / (2 * math.pi * out["miller_pf"] * 1e-12) * 1e-6
    return out


def sizes(tables="build/tables"):
    lad = ladder()
    fol = followers(tables)
    return {
        "drawn": DRAWN, "ladder": lad, "followers": fol, "legs": legs(tables, lad),
        "settling": settling(lad, fol), "gates": gate_resistance(),
    }


def report(tables):
    s = sizes(tables)
    lad, fol, leg, st = s["ladder"], s["followers"], s["legs"], s["settling"]
    print(f"ladder unit res_high_po_{DRAWN['res_width']} l={DRAWN['res_length']}:"
          f" head {lad['head_ohm']:.1f} + body {lad['body_ohm']:.1f} = {lad['unit_ohm']:.1f} ohm")
    print(f"  {DRAWN['res_parallel']} in parallel a segment: {lad['segment_ohm']:.2f} ohm;"
          f" 136 segments {lad['ladder_ohm']:.0f} ohm; {SPAN:.4f} V / R = {lad['ladder_ua']:.0f} uA at tt"
          f" ({lad['units']} units)")
    print(f"  unit sigma {lad['unit_sigma_pct']:.2f} %, mid-tap INL sigma = span * sigma_seg /"
          f" (2 sqrt 136) = {lad['inl_sigma_lsb']:.3f} LSB (limit 0.1)")
    print(f"followers: {fol['finger_ua']:.0f} uA a finger at {FOLLOWER_DENSITY} uA/um"
          f" (table: {fol['density_table']:.2f} uA/um, |Vgs| {fol['vsg_tt']:.3f} V at gm/ID 8)")
    for end in ("top", "bottom"):
        print(f"  {end}: {DRAWN[end + '_fingers']} fingers, {fol[end + '_ua']:.0f} uA,"
              f" {fol[end + '_units']} IBP units, 1/gm {fol[end + '_rout_ohm']:.0f} ohm")
    print(f"replica: {leg['replica_units']} units in series = {leg['replica_ohm'] / 1e3:.1f} kohm"
          f" ({DRAWN['replica_ratio']} x ladder), {leg['replica_ua']:.1f} uA;"
          f" legs {DRAWN['replica_ratio']} units each")
    print(f"  pfet_01v8 L=1 at gm/ID 12: W = {leg['leg_p_w']:.1f} um (drawn {DRAWN['leg_p_w']}),"
          f" nfet_01v8 L=1: W = {leg['leg_n_w']:.1f} um (drawn {DRAWN['leg_n_w']})")
    print(f"  regulator gain gm R_rep = {leg['loop_plant']:.1f}; Miller {leg['miller_pf']:.2f} pF,"
          f" amplifier gm about 17 uS: crossover {leg['crossover_mhz']:.1f} MHz")
    print(f"settling: line {st['line_ff']:.0f} fF, jump {st['jump_mv']:.0f} mV,"
          f" 15 lines {st['charge_pc']:.2f} pC, top slew {st['slew_ns']:.1f} ns")
    print(f"  ladder Elmore to the lines {st['ladder_elmore_ohm']:.0f} ohm + 1/gm;"
          f" tau = {st['tau_ns']:.2f} ns at tt")
    print("transmission gates at ss, -40 C, 1/(Wn/RWn + Wp/RWp):")
    for volts, index, wn, wp, ron in s["gates"]:
        print(f"  {volts:.2f} V, tap {index:4d}: {wn} / {wp} um -> {ron:.2f} kohm")
