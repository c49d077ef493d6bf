"""The model's terms, nominal value and imbalance, from the per-half and per-quad block figures."""

import cmath
import math

from .blocks import LO_HZ, PHASES

# the bench's baseband filter input, 1 kohm in parallel with 1 pF differential
IF_LOAD_OHM = 1e3
IF_LOAD_F = 1e-12


def split(positive, negative):
    """Nominal value and relative imbalance, x_P = x (1 + delta/2), x_N = x (1 - delta/2)."""
    nominal = (positive + negative) / 2
    return nominal, (positive - negative) / nominal if nominal else 0.0


def wrap(angle):
    return math.atan2(math.sin(angle), math.cos(angle))


def model_terms(blocks):
    """Plusargs of the model, apart from the tones, the window and the output."""
    halves, quads, paths, loads, lo = (blocks[key] for key in ("halves", "quads", "rf", "loads", "lo"))
    terms = {}

    # transconductor, bias current from the LO-on transient
    terms["g_m"], terms["delta_gm"] = split(halves["p"]["g_m"], halves["n"]["g_m"])
    terms["i_dc"], terms["delta_i"] = split(quads["p"]["i_dc"], quads["n"]["i_dc"])
    for order in ("alpha2", "alpha3"):
        terms[order] = (halves["p"][order] + halves["n"][order]) / 2
        terms[f"delta_{order}"] = halves["p"][order] - halves["n"][order]

    # input network to each gate, and the source node's complex H_S past it
    drive = {half: paths[half]["drive"] for half in ("p", "n")}
    terms["hin_mag"], terms["delta_a_bb"] = split(abs(drive["p"]), abs(drive["n"]))
    terms["hin_phase"] = cmath.phase(drive["n"])
    terms["delta_phi"] = wrap(cmath.phase(drive["p"]) - cmath.phase(drive["n"]))
    source_node = {half: paths[half]["source_node"] for half in ("p", "n")}
    # The crest AC run cannot see the node as the switches hand over. The
    # conversion of the small tone in the transient, over the law's own, gives
    # that cycle's factor, which goes onto H_S.
    terms["hs_mag"], terms["delta_hs"] = split(abs(source_node["p"]), abs(source_node["n"]))
    terms["hs_mag"] *= blocks["cycle"]
    phases = {half: cmath.phase(value) for half, value in source_node.items()}
    terms["delta_hs_phase"] = wrap(phases["p"] - phases["n"])
    terms["hs_phase"] = wrap(phases["n"] + terms["delta_hs_phase"] / 2)

    # LO at the gates
    terms["f_lo"] = LO_HZ
    terms["a_lo"] = lo["a_lo"]
    for phase in PHASES:
        terms[f"delta_a_lo_{phase}"] = lo[f"delta_a_lo_{phase}"]
        terms[f"delta_phase_lo_{phase}"] = lo[f"delta_phase_lo_{phase}"]

    # switching law
    for quad in ("p", "n"):
        terms[f"v_s_{quad}"] = quads[quad]["v_s"]
        terms[f"i_spec_{quad}"] = quads[quad]["i_spec"]
        terms[f"g_out_{quad}"] = quads[quad]["g_out"]
        terms[f"g_node_{quad}"] = quads[quad]["g_node"]
        terms[f"t_d_{quad}"] = quads[quad]["t_d"]
        for phase in PHASES:
            terms[f"offset_{quad}_{phase}"] = quads[quad][f"offset_{phase}"]

    # loads
    terms["vdd"] = blocks["operating"]["vdd_v"]
    terms["r_load"], terms["delta_r"] = split(loads["p"]["r"], loads["n"]["r"])
    terms["c_load"], terms["delta_c"] = split(loads["p"]["c"], loads["n"]["c"])
    terms["r_if"] = IF_LOAD_OHM
    terms["c_if"] = IF_LOAD_F
    return terms


def pin_transfer(blocks):
    """Differential pin voltage per volt of the source's open-circuit voltage, at 5.61 GHz."""
    return abs(blocks["rf"]["pins"])
