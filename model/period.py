"""Period of Goltick's starved ring: T = kappa 2 N t_d, with t_d = sigma C V_sw / (2 I).

A stage slews its node at I / C. sigma, the stage's slew share, is the part of a half-swing slew that one stage
delay takes: below 1, since a starver's drain node hands its charge to the output as the stage turns on, and a
stage starts to move before its input has crossed half-swing. It is read from one stage's transient at the corner,
with that stage's own I, C and V_sw. kappa, fitted at tt, takes the ring's stage 1 (a NAND) and the CLK tap
against the stage that was read.
"""
import json
import math
import os

STAGES = 5
FITTED = os.path.join(os.path.dirname(os.path.abspath(__file__)), "fitted.json")
PARTS = ("bias", "load", "supply", "stage")


def bias_current(v_ref, r_set, i_ptat):
    """I_REF = V_REF / R_SET + I_PTAT."""
    return v_ref / r_set + i_ptat


def stage_current(i_rise, i_fall):
    """I that sets t_d: each node rises on I_p and falls on I_n, so their harmonic mean."""
    return 2 / (1 / i_rise + 1 / i_fall)


def slew_share(t_d, c_stage, v_swing, i_stage):
    """sigma = 2 I t_d / (C V_sw), from one stage's measured t_d."""
    return 2 * i_stage * t_d / (c_stage * v_swing)


def stage_delay(sigma, c_stage, v_swing, i_stage):
    """t_d = sigma C V_sw / (2 I)."""
    return sigma * c_stage * v_swing / (2 * i_stage)


def period(kappa, t_d, stages=STAGES):
    """T = kappa 2 N t_d."""
    return kappa * 2 * stages * t_d


def predict(p, kappa):
    """Model period from a corner's block figures p (SI units).

    p: v_ref, r_set and i_ptat (the bias); mirror (the stage current over I_REF); c_stage; v_swing; sigma.
    """
    i_ref = bias_current(p["v_ref"], p["r_set"], p["i_ptat"])
    i_stage = p["mirror"] * i_ref
    t_d = stage_delay(p["sigma"], p["c_stage"], p["v_swing"], i_stage)
    return {"i_ref": i_ref, "i_stage": i_stage, "t_d": t_d, "period": period(kappa, t_d)}


def shift_parts(p, ref):
    """A corner's period against the reference corner's, in percent, split into the bias current (I), the stage
    load (C), the supply (V_sw) and the stage's own speed (sigma): log ratios, so that they add to the whole."""
    i = predict(p, 1.0)["i_stage"]
    i_ref = predict(ref, 1.0)["i_stage"]
    parts = {"bias": -math.log(i / i_ref), "load": math.log(p["c_stage"] / ref["c_stage"]),
             "supply": math.log(p["v_swing"] / ref["v_swing"]), "stage": math.log(p["sigma"] / ref["sigma"])}
    return {k: 100 * v + 0.0 for k, v in parts.items()}


def fit_kappa(p, t_measured):
    """The fitted constant: kappa such that the model meets the transistors' period."""
    return t_measured / predict(p, 1.0)["period"]


def load_fit(path=FITTED):
    with open(path) as fh:
        fit = json.load(fh)
    if fit.get("corner") != "tt" or not fit.get("kappa", 0) > 0 or "params" not in fit:
        raise ValueError(f"{path}: no kappa and parameters fitted at tt")
    return fit
