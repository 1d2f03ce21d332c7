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
SUBTHA_FINGERS = 20
COARSE_FINGERS = 14
SOURCE_UNIT = (5.0, 1.0)

# bank loads a side, 15 comparators from comp_load's charge over a step
FINE_LOAD = 1.75e-12
COARSE_LOAD = 2.06e-12
OUTPUT_WIRE = 30e-15
GATE_WIRE = 5e-15

# kit figures the tables do not hold, read at the follower's operating point:
# junction and overlap capacitance a micron of width, per device type
JUNCTION_F_PER_UM = {"pfet_01v8": 0.41e-15, "pfet_01v8_lvt": 0.39e-15, "nfet_lvt_switch": 0.8e-15}
OVERLAP_F_PER_UM = 0.02e-15

# switches
INPUT_W = 100.0
CLAMP_W = 14.0
HOLD_W = 10.0
SWITCH_L = 0.15

# hold capacitor: two mim plates a side
MIM_F_PER_UM2 = 2e-15
MIM_CORNER = {"ss": 1.115, "tt": 1.0, "ff": 0.89}
PLATE = (25.0, 24.0)
PLATES = 2

# input switch closed to clamp open, and hold edge to hold switch closed, from the step bench
ACQUIRE_WINDOW = {"ss": 2.54e-9, "tt": 2.67e-9, "ff": 2.75e-9}
HOLD_DELAY = 0.43e-9

# delays
POLY_OHM_SQ = 325.0
POLY_W = 0.35
CLAMP_RES_L = 7.2
CLAMP_CAP_SIDE = 7.0
SAMPLE_RES_L = 1.0
SAMPLE_CAP_SIDE = 3.0
STAGE_DELAY = 60e-12


def by_density(table, length, density):
    """Interpolate every column of a table at a current density in uA/um."""
    rows = table.at_length(length)
    order = np.argsort(rows[:, 2])
    names = ["l_um", "vgs", "id_ua_per_um", "gm_id", "gm_gds", "cgg_ff_per_um", "ft_ghz"]
    return {name: float(np.interp(density, rows[order, 2], rows[order, col]))
            for col, name in enumerate(names)}


def follower(tables, fingers, load_f, gate_cap=None, bias=1.0):
    """Operating point, gain and hand settling estimate of one follower side."""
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
    return {
        "width_um": width, "units": units, "current_ua": current * 1e6,
        "vsg": point["vgs"], "gm_id": point["gm_id"], "gm_ms": gm * 1e3,
        "cgg_ff": cgg * 1e15, "gain": gain, "output_parasitic_ff": parasitic * 1e15,
        "tau_ns": tau * 1e9, "source_vdsat": 2 / source_point["gm_id"],
    }


def triode_ohm(table, vgs, width):
    """On resistance, from the long-channel gm at that Vgs scaled to L = 0.15 um."""
    long = table.by_vgs(2.0, vgs)
    conductance = long["gm_id"] * long["id_ua_per_um"] * 1e-6 * width * 2.0 / SWITCH_L
    return 1 / conductance


def hold_capacitor(tables, sub):
    """g from the gate-side share and the acquisition residual, per mim corner.

    The triode estimate and A_v taken at |Vds| = 0.6 V put this g about 0.005 below
    the step bench's.
    """
    lvt = load("nfet_01v8_lvt", tables)
    nominal = PLATES * PLATE[0] * PLATE[1] * MIM_F_PER_UM2
    gate_side = ((1 - sub["gain"]) * sub["cgg_ff"] * 1e-15
                 + OVERLAP_F_PER_UM * sub["width_um"]
                 + JUNCTION_F_PER_UM["nfet_lvt_switch"] * CLAMP_W + GATE_WIRE)
    input_ohm = triode_ohm(lvt, VDD - (VCM + HALF_SCALE), INPUT_W)
    clamp_ohm = triode_ohm(lvt, VDD - VCM, CLAMP_W)
    loop = SOURCE_OHM + input_ohm + clamp_ohm
    result = {"c_h_pf": nominal * 1e12, "gate_side_ff": gate_side * 1e15,
              "input_ohm": input_ohm, "clamp_ohm": clamp_ohm}
    for corner, scale in MIM_CORNER.items():
        c_h = nominal * scale
        tau = loop * c_h
        residual = math.exp(-ACQUIRE_WINDOW[corner] / tau)
        result[f"g_{corner}"] = c_h / (c_h + gate_side) - residual
        result[f"acquire_tau_{corner}_ns"] = tau * 1e9
    return result


def delays(tables):
    """RC part of each local delay plus its gate stages; the step bench prints the totals."""
    nfet = load("nfet_01v8", tables)
    driver = triode_ohm(nfet, VDD, 1.0)
    clamp_r = POLY_OHM_SQ * CLAMP_RES_L / POLY_W + driver
    clamp_c = MIM_F_PER_UM2 * CLAMP_CAP_SIDE ** 2
    sample_r = POLY_OHM_SQ * SAMPLE_RES_L / POLY_W + driver
    sample_c = MIM_F_PER_UM2 * SAMPLE_CAP_SIDE ** 2
    return {
        "clamp_rc_ns": 0.69 * clamp_r * clamp_c * 1e9,
        "clamp_delay_ns": (0.69 * clamp_r * clamp_c + 4 * STAGE_DELAY) * 1e9,
        "sample_delay_ns": (0.69 * sample_r * sample_c + 7 * STAGE_DELAY) * 1e9,
        "hold_delay_ns": 7 * STAGE_DELAY * 1e9,
    }


def settle_error_mv(tau_ns, step, window_ns):
    """Linear estimate of one side's error, in mV."""
    return step * 1e3 * math.exp(-window_ns / tau_ns)


def sizes(tables="build/tables"):
    nominal_c_h = PLATES * PLATE[0] * PLATE[1] * MIM_F_PER_UM2
    sub = follower(tables, SUBTHA_FINGERS, FINE_LOAD, nominal_c_h)
    sub_low = follower(tables, SUBTHA_FINGERS, FINE_LOAD, nominal_c_h, bias=0.75)
    coarse = follower(tables, COARSE_FINGERS, COARSE_LOAD)
    coarse_low = follower(tables, COARSE_FINGERS, COARSE_LOAD, bias=0.75)
    hold = hold_capacitor(tables, sub)
    window = 5.0 - HOLD_DELAY * 1e9
    return {
        "subtha_follower": sub,
        "subtha_follower_low_bias": sub_low,
        "coarse_follower": coarse,
        "coarse_follower_low_bias": coarse_low,
        "hold": hold,
        "switches_um": {"input_lvt": INPUT_W, "clamp_lvt": CLAMP_W, "hold": HOLD_W,
                        "hold_ohm": triode_ohm(load("nfet_01v8", tables), VDD - VCM, HOLD_W)},
        "plates_um": {"count": PLATES, "w": PLATE[0], "l": PLATE[1]},
        "delays": delays(tables),
        "headroom_tt_v": VDD - (TOP_TAP + sub["vsg"]),
        "subtha_error_5ns_mv": 2 * settle_error_mv(sub["tau_ns"], HALF_SCALE, window),
        "subtha_error_5ns_low_bias_mv": 2 * settle_error_mv(sub_low["tau_ns"], HALF_SCALE, window),
        "coarse_error_q2_mv": 2 * settle_error_mv(coarse["tau_ns"], 2 * HALF_SCALE, PERIOD / 2 * 1e9),
        "coarse_error_q2_low_bias_mv": 2 * settle_error_mv(coarse_low["tau_ns"], 2 * HALF_SCALE,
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
