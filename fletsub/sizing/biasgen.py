"""Bias generator: constant-gm core, its cascodes and the two switched master lines."""
from fletsub.devices import load

UNIT_UA = 5.0
CORE_UA = 20.0
K = 4
CORE_GM_ID = 15.0
MIRROR_GM_ID = 10.6
CASCODE_DROP_V = 0.25
SHEET_OHM = 325.0
WIDTH_UM = 0.35
MASTER_N_UNITS = 8
MASTER_P_UNITS = 16
# the low-power core runs at this fraction of the fast core's current, at its densities
LOW_POWER_CORE = 0.25


def sizes(tables="build/tables"):
    nmos = load("nfet_01v8", tables)
    pmos = load("pfet_01v8", tables)
    core_n = nmos.by_gm_id(1.0, CORE_GM_ID)
    mirror_p = pmos.by_gm_id(1.0, MIRROR_GM_ID)
    gm1 = CORE_GM_ID * CORE_UA * 1e-6
    # strong-inversion constant gm: gm1 = 2 (1 - 1/sqrt(k)) / rs, so rs = 1/gm1 for k = 4
    rs = 2 * (1 - K**-0.5) / gm1
    unit_n = nmos.by_density(1.0, UNIT_UA / 2)
    unit_p = pmos.by_density(1.0, UNIT_UA / 5)
    return {
        "core_nmos_w_um": CORE_UA / core_n["id_ua_per_um"],
        "core_nmos_vgs_v": core_n["vgs"],
        "core_pmos_w_um": CORE_UA / mirror_p["id_ua_per_um"],
        "core_pmos_vsg_v": mirror_p["vgs"],
        "rs_ohm": rs,
        "rs_squares": rs / SHEET_OHM,
        "cascode_r_ohm": CASCODE_DROP_V / (CORE_UA * 1e-6),
        "cascode_r_length_um": CASCODE_DROP_V / (CORE_UA * 1e-6) / SHEET_OHM * WIDTH_UM,
        "low_power_core_ua": LOW_POWER_CORE * CORE_UA,
        "low_power_nmos_w_um": LOW_POWER_CORE * CORE_UA / core_n["id_ua_per_um"],
        "low_power_pmos_w_um": LOW_POWER_CORE * CORE_UA / mirror_p["id_ua_per_um"],
        "low_power_rs_ohm": rs / LOW_POWER_CORE,
        "ibn_master_ua": MASTER_N_UNITS * UNIT_UA,
        "ibp_master_ua": MASTER_P_UNITS * UNIT_UA,
        "ibn_unit_gm_id": unit_n["gm_id"],
        "ibn_unit_vgs_v": unit_n["vgs"],
        "ibp_unit_gm_id": unit_p["gm_id"],
        "ibp_unit_vsg_v": unit_p["vgs"],
    }


def report(tables="build/tables"):
    for name, value in sizes(tables).items():
        print(f"  {name:28s} {value:10.4g}")
