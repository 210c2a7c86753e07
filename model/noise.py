"""Phase noise and accumulated jitter of the starved ring, an estimate from .noise at the offset.

ngspice has no periodic noise analysis, so the stages are taken at mid-swing, where each edge is one starver's
current into its node. S are one-sided current densities (A^2/Hz), I the stage currents, f0 the clock.
"""
import math


def pn_bias(f0, offset, s_p, s_n, i_p, i_n):
    """Bias part: PBIAS noise moves every rising edge at once, NBIAS every falling one.

    T = N C V_sw / (2 I_p) + N C V_sw / (2 I_n), so dT/T = -(dI_p / I_p + dI_n / I_n) / 2 and
    L = (f0 / df)^2 (S_p / I_p^2 + S_n / I_n^2) / 8.
    """
    return (f0 / offset) ** 2 * (s_p / i_p ** 2 + s_n / i_n ** 2) / 8


def pn_ring(f0, offset, white_p, white_n, flicker_p, flicker_n, i_p, i_n, stages):
    """Ring part, each stage's own noise.

    White: an edge integrates its starver's noise for t_d, var(dt) = S t_d / (2 I^2), over 2N edges a period;
    with sigma_T^2 = c T and L = f0^2 c / df^2, L = (f0 / df)^2 (S_p / I_p^2 + S_n / I_n^2) / 4.
    Flicker: slow and independent from stage to stage, so N of them average:
    L = (f0 / df)^2 (S_p / I_p^2 + S_n / I_n^2) / (8 N).
    """
    white = (f0 / offset) ** 2 * (white_p / i_p ** 2 + white_n / i_n ** 2) / 4
    flicker = (f0 / offset) ** 2 * (flicker_p / i_p ** 2 + flicker_n / i_n ** 2) / (8 * stages)
    return white + flicker


def dbc(power_ratio):
    return 10 * math.log10(power_ratio)


def jitter_constant(l_ratio, f0, offset):
    """c in sigma^2(dt) = c dt, from L = f0^2 c / df^2 (phase noise falling as 1 / df^2)."""
    return l_ratio * offset ** 2 / f0 ** 2


def accumulated_jitter(c, span):
    return math.sqrt(c * span)
