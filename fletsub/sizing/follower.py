"""Sizes of the subTHA and the continuous coarse follower."""
import math

import numpy as np

from fletsub.devices import load

# channel figures
VDD = 1.80
VCM = 0.30
HALF_SCALE = 0.25
TOP_TAP = 0.5656
UNIT_CURRENT = 5e-6
PERIOD = 12.5e-9
SOURCE_OHM = 100.0

# follower device, shared by every signal and ladder-end follower
FOLLOWER_L = 0.7
FINGER_W = 11.2
DENSITY = 2.23
SOURCE_UNIT = (5.0, 1.0)
SUBTHA_FINGERS = 20
COARSE_FINGERS = 12

# Every follower is drawn as two equal halves. One drains to VSS, the other through an
# nfet_01v8 (l = 0.15, gate SPEED), so in low-power mode one half carries the quartered current
# at half the finger density of fast mode. A quarter of the fingers would keep the level shift
# exactly, but doubles the follower mismatch in low-power mode (12 mV three sigma of
# coarse-to-fine disagreement against 7); halves keep the tail margin at ff above 100 mV and
# the mismatch near 7.8 mV. The switch is 0.064 um wide per uA of its half's fast-mode current.
# Its drop then stays under 20 mV at ss in either temperature, 2 % of the follower's smallest
# Vsd, so the halves share the current within 0.3 %. The ladder's end followers use the same rule.
SECTIONS = 2
SPEED_SWITCH_UM_PER_UA = 0.064
SPEED_SWITCH_L = 0.15
SPEED_SWITCH_MAX_MV = 20.0
# on-resistance times width of nfet_01v8 at l = 0.15, gate at the supply, 125 uA (op sweep)
SWITCH_KOHM_UM = {"ss -40 C": 0.704, "tt 27 C": 0.761, "ff 85 C": 0.861, "ss 85 C": 1.014}

# bank loads a side, 15 comparators from comp_load's charge over a step
FINE_LOAD = 1.75e-12
COARSE_LOAD = 2.06e-12
OUTPUT_WIRE = 30e-15
GATE_WIRE = 5e-15

# kit figures the tables do not hold, read at the follower's operating point:
# junction and overlap capacitance a micron of width, per device type
JUNCTION_F_PER_UM = {"pfet_01v8": 0.43e-15, "pfet_01v8_lvt": 0.39e-15, "nfet_lvt_switch": 0.74e-15}
OVERLAP_F_PER_UM = 0.02e-15

# subTHA switches: the clamp sits between the two gates, and two small clamps hold their
# common mode at VCM
INPUT_W = 160.0
CLAMP_W = 14.0
CLAMP_CM_W = 2.0
HOLD_W = 16.0
SWITCH_L = 0.15

# hold capacitor: two mim plates a side
MIM_F_PER_UM2 = 2e-15
MIM_CORNER = {"ss": 1.123, "tt": 1.0, "ff": 0.879}
PLATE = (27.0, 26.0)
PLATES = 2

# input switch closed to clamp open, and hold edge to hold switch closed, from subtha_step_ideal
ACQUIRE_WINDOW = {"ss": 2.56e-9, "tt": 2.75e-9, "ff": 2.82e-9}
HOLD_DELAY = {"ss": 0.24e-9, "tt": 0.18e-9, "ff": 0.14e-9}
# a step from one end of the range to the other leaves twice the residual of a step from reset
MEMORY = 1.5

# local timing: the acquisition delay is gate stages only, so it follows the coarse latches;
# the boost pulse is an RC
STAGE_DELAY = 70e-12
ACQUIRE_STAGES = 6
POLY_OHM_SQ = 325.0
POLY_W = 0.35
BOOST_RES_L = 14.0
BOOST_CAP_SIDE = 7.0

# settling boost, one pmos a side from VDDA, fast mode only; the charge a pulse is the
# step bench's (0.52 to 0.63 pC over the corners)
BOOST_W = 12.0
BOOST_L = 0.5
BOOST_CHARGE = 0.6e-12

# coarse follower slew help: source units whose gate is coupled to the opposite input
HELPER_UNITS = 18
HELPER_CAP_SIDE = 22.0
HELPER_RES = (1.41, 1.2)


def by_density(table, length, density):
    """Interpolate every column of a table at a current density in uA/um."""
    rows = table.at_length(length)
    order = np.argsort(rows[:, 2])
    names = ["l_um", "vgs", "id_ua_per_um", "gm_id", "gm_gds", "cgg_ff_per_um", "ft_ghz"]
    return {name: float(np.interp(density, rows[order, 2], rows[order, col]))
            for col, name in enumerate(names)}


def follower(tables, fingers, load_f, gate_cap=None, bias=1.0):
    """Operating point, gain and hand settling estimate of one follower side."""
    if fingers % SECTIONS:
        raise ValueError(f"{fingers} fingers do not split into {SECTIONS} sections")
    pfet = load("pfet_01v8_lvt", tables)
    source = load("pfet_01v8", tables)
    width = fingers * FINGER_W
    units = round(DENSITY * width * 1e-6 / UNIT_CURRENT)
    current = units * UNIT_CURRENT * bias
    point = by_density(pfet, FOLLOWER_L, current / width * 1e6)
    gm = point["gm_id"] * current
    cgg = point["cgg_ff_per_um"] * width * 1e-15

    source_w = units * SOURCE_UNIT[0]
    source_point = by_density(source, SOURCE_UNIT[1], current / source_w * 1e6)
    gds = gm / point["gm_gds"] + source_point["gm_id"] * current / source_point["gm_gds"]
    gain = gm / (gm + gds)

    # drain junctions of both devices hang on the output (the well is the source)
    parasitic = (JUNCTION_F_PER_UM["pfet_01v8_lvt"] * width
                 + JUNCTION_F_PER_UM["pfet_01v8"] * source_w + OUTPUT_WIRE)
    total = load_f + parasitic
    if gate_cap is None:
        # gate held by the 100 ohm source: the whole gate capacitance loads the output
        tau = (total + cgg) / gm
    else:
        # gate floating on C_H: the gate follows a share k of the output
        share = cgg / (gate_cap + cgg)
        tau = (total / (1 - share) + cgg) / gm
    section_ua = current / SECTIONS * 1e6
    return {
        "width_um": width, "units": units, "current_ua": current * 1e6,
        "vsg": point["vgs"], "gm_id": point["gm_id"], "gm_ms": gm * 1e3,
        "cgg_ff": cgg * 1e15, "gain": gain, "output_parasitic_ff": parasitic * 1e15,
        "tau_ns": tau * 1e9, "slew_v_per_ns": current / total * 1e-9,
        "source_vdsat": 2 / source_point["gm_id"], "section_ua": section_ua,
    }


def speed_switch(section_ua):
    """Width of a section's SPEED switch and its drop in each corner, in um and mV."""
    width = round(SPEED_SWITCH_UM_PER_UA * section_ua, 2)
    drops = {corner: kohm_um * 1e3 / width * section_ua * 1e-6 * 1e3
             for corner, kohm_um in SWITCH_KOHM_UM.items()}
    if max(drops.values()) > SPEED_SWITCH_MAX_MV:
        raise ValueError(f"{width} um drops {max(drops.values()):.1f} mV")
    return width, drops


def triode_ohm(table, vgs, width):
    """On resistance, from the long-channel gm at that Vgs scaled to L = 0.15 um."""
    long = table.by_vgs(2.0, vgs)
    conductance = long["gm_id"] * long["id_ua_per_um"] * 1e-6 * width * 2.0 / SWITCH_L
    return 1 / conductance


def hold_capacitor(tables, sub):
    """g from the gate-side share and the acquisition residual, per mim corner.

    The charging loop runs through both hold capacitors and the clamp between the gates,
    so each side sees half of the clamp. The triode estimate puts this g a few tenths of a
    percent off the step bench's.
    """
    lvt = load("nfet_01v8_lvt", tables)
    nominal = PLATES * (PLATE[0] + 0.15) * (PLATE[1] + 0.15) * MIM_F_PER_UM2
    gate_side = ((1 - sub["gain"]) * sub["cgg_ff"] * 1e-15
                 + OVERLAP_F_PER_UM * sub["width_um"]
                 + JUNCTION_F_PER_UM["nfet_lvt_switch"] * (CLAMP_W + CLAMP_CM_W) + GATE_WIRE)
    input_ohm = triode_ohm(lvt, VDD - (VCM + HALF_SCALE), INPUT_W)
    clamp_ohm = triode_ohm(lvt, VDD - VCM, CLAMP_W)
    loop = SOURCE_OHM + input_ohm + clamp_ohm / 2
    result = {"c_h_pf": nominal * 1e12, "gate_side_ff": gate_side * 1e15,
              "input_ohm": input_ohm, "clamp_ohm": clamp_ohm}
    for corner, scale in MIM_CORNER.items():
        c_h = nominal * scale
        tau = loop * c_h
        residual = MEMORY * math.exp(-ACQUIRE_WINDOW[corner] / tau)
        result[f"g_{corner}"] = c_h / (c_h + gate_side) - residual
        result[f"acquire_tau_{corner}_ns"] = tau * 1e9
    return result


def delays(tables):
    """Acquisition delay from its stage count, and the boost pulse from its RC."""
    nfet = load("nfet_01v8", tables)
    driver = triode_ohm(nfet, VDD, 1.0)
    boost_r = POLY_OHM_SQ * BOOST_RES_L / POLY_W + driver
    boost_c = MIM_F_PER_UM2 * BOOST_CAP_SIDE ** 2
    pulse = 0.69 * boost_r * boost_c + 3 * STAGE_DELAY
    return {
        "acquire_delay_ns": ACQUIRE_STAGES * STAGE_DELAY * 1e9,
        "boost_pulse_ns": pulse * 1e9,
        "boost_average_ua": BOOST_CHARGE / PERIOD * 1e6,
    }


def slew_help(tables):
    """Recovery time of the coarse follower's coupled source units."""
    source = load("pfet_01v8", tables)
    width = HELPER_UNITS * SOURCE_UNIT[0]
    point = by_density(source, SOURCE_UNIT[1], UNIT_CURRENT * 1e6 / SOURCE_UNIT[0])
    gate = point["cgg_ff_per_um"] * width * 1e-15
    coupling = MIM_F_PER_UM2 * (HELPER_CAP_SIDE + 0.15) ** 2
    head = 345.83 / (HELPER_RES[0] + 0.156)
    body = POLY_OHM_SQ * (HELPER_RES[1] + 0.247) / HELPER_RES[0]
    ohm = head + body
    return {
        "units": HELPER_UNITS, "gate_ff": gate * 1e15, "coupling_ff": coupling * 1e15,
        "share_of_step": coupling / (coupling + gate), "res_ohm": ohm,
        "recovery_ns": ohm * (coupling + gate) * 1e9,
    }


def settle_error_mv(tau_ns, step, window_ns):
    """Linear estimate of one side's error, in mV."""
    return step * 1e3 * math.exp(-window_ns / tau_ns)


def sizes(tables="build/tables"):
    nominal_c_h = PLATES * (PLATE[0] + 0.15) * (PLATE[1] + 0.15) * MIM_F_PER_UM2
    sub = follower(tables, SUBTHA_FINGERS, FINE_LOAD, nominal_c_h)
    sub_low = follower(tables, SUBTHA_FINGERS, FINE_LOAD, nominal_c_h, bias=0.75)
    coarse = follower(tables, COARSE_FINGERS, COARSE_LOAD)
    coarse_low = follower(tables, COARSE_FINGERS, COARSE_LOAD, bias=0.75)
    hold = hold_capacitor(tables, sub)
    sub_switch, sub_drops = speed_switch(sub["section_ua"])
    coarse_switch, _ = speed_switch(coarse["section_ua"])
    window = 5.0 - HOLD_DELAY["tt"] * 1e9
    return {
        "subtha_follower": sub,
        "subtha_follower_low_bias": sub_low,
        "coarse_follower": coarse,
        "coarse_follower_low_bias": coarse_low,
        "hold": hold,
        "speed_switch_um": {"subtha": sub_switch, "cfollow": coarse_switch,
                            **{f"subtha_drop_{k.replace(' ', '_')}_mv": v for k, v in sub_drops.items()}},
        "switches_um": {"input_lvt": INPUT_W, "clamp_lvt": CLAMP_W, "clamp_cm_lvt": CLAMP_CM_W,
                        "hold": HOLD_W,
                        "hold_ohm": triode_ohm(load("nfet_01v8", tables), VDD - VCM, HOLD_W)},
        "plates_um": {"count": PLATES, "w": PLATE[0], "l": PLATE[1]},
        "delays": delays(tables),
        "coarse_slew_help": slew_help(tables),
        "headroom_tt_v": VDD - (TOP_TAP + sub["vsg"]),
        "subtha_error_5ns_no_boost_mv": 2 * settle_error_mv(sub["tau_ns"], HALF_SCALE, window),
        "coarse_error_q2_no_help_mv": 2 * settle_error_mv(coarse["tau_ns"], 2 * HALF_SCALE,
                                                          PERIOD / 2 * 1e9),
    }


def report(tables):
    result = sizes(tables)
    for name, value in result.items():
        if isinstance(value, dict):
            print(f"{name}:")
            for key, item in value.items():
                print(f"  {key} = {item:.4g}")
        else:
            print(f"{name} = {value:.4g}")
