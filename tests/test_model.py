import importlib.util
import json
import math
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, ROOT)
from model import noise as nm  # noqa: E402
from model import period as pm  # noqa: E402
from model import table  # noqa: E402

# the bench script shares the package's name, so it is loaded under another
_spec = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches", "model.py"))
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)
m = bench.m

TT = {"v_ref": 0.2, "r_set": 8e3, "i_ptat": 25e-6, "mirror": 1.0, "c_stage": 30e-15, "v_swing": 1.2, "sigma": 0.5}


# period equations, worked by hand

def test_bias_current():
    assert pm.bias_current(0.2, 8e3, 25e-6) == pytest.approx(50e-6)


def test_stage_current_is_the_harmonic_mean():
    assert pm.stage_current(50e-6, 50e-6) == pytest.approx(50e-6)
    assert pm.stage_current(40e-6, 60e-6) == pytest.approx(48e-6)
    assert pm.stage_current(60e-6, 40e-6) == pytest.approx(48e-6)


def test_period_known_answer():
    # t_d = 0.5 x 30 fF x 1.2 V / (2 x 50 uA) = 180 ps; T = 2 x 5 x 180 ps
    t_d = pm.stage_delay(0.5, 30e-15, 1.2, 50e-6)
    assert t_d == pytest.approx(180e-12)
    assert pm.period(1.0, t_d) == pytest.approx(1.8e-9)
    assert pm.period(0.99, t_d) == pytest.approx(1.782e-9)


def test_slew_share_inverts_the_stage_delay():
    assert pm.slew_share(180e-12, 30e-15, 1.2, 50e-6) == pytest.approx(0.5)


def test_predict_chains_bias_stage_and_ring():
    p = dict(TT, mirror=0.9)
    out = pm.predict(p, 1.0)
    assert out["i_ref"] == pytest.approx(50e-6)
    assert out["i_stage"] == pytest.approx(45e-6)
    assert out["t_d"] == pytest.approx(200e-12)
    assert out["period"] == pytest.approx(2.0e-9)


def test_more_current_is_a_shorter_period():
    assert pm.predict(dict(TT, i_ptat=75e-6), 1.0)["period"] == pytest.approx(0.9e-9)


def test_fit_kappa_meets_the_measured_period():
    kappa = pm.fit_kappa(TT, 1.71e-9)
    assert kappa == pytest.approx(0.95)
    assert pm.predict(TT, kappa)["period"] == pytest.approx(1.71e-9)


def test_shift_parts_add_to_the_whole_and_keep_their_signs():
    corner = dict(TT, i_ptat=15e-6, c_stage=33e-15, v_swing=1.08, sigma=0.6)
    parts = pm.shift_parts(corner, TT)
    assert parts["bias"] == pytest.approx(100 * math.log(50 / 40))
    assert parts["load"] == pytest.approx(100 * math.log(1.1))
    assert parts["supply"] == pytest.approx(100 * math.log(0.9))
    assert parts["stage"] == pytest.approx(100 * math.log(1.2))
    whole = 100 * math.log(pm.predict(corner, 1.0)["period"] / pm.predict(TT, 1.0)["period"])
    assert sum(parts.values()) == pytest.approx(whole)


def test_load_fit_refuses_a_fit_not_made_at_tt(tmp_path):
    path = tmp_path / "fitted.json"
    path.write_text(json.dumps({"corner": "ss_cold", "kappa": 1.0, "params": TT}))
    with pytest.raises(ValueError):
        pm.load_fit(str(path))
    path.write_text(json.dumps({"corner": "tt", "kappa": 1.0}))
    with pytest.raises(ValueError):
        pm.load_fit(str(path))


# phase noise and jitter, worked by hand

def test_pn_bias_known_answer():
    # (500 MHz / 1 MHz)^2 x (1e-24 / 2.5e-9 + 1e-24 / 2.5e-9) / 8 = 2.5e-11
    assert nm.pn_bias(500e6, 1e6, 1e-24, 1e-24, 50e-6, 50e-6) == pytest.approx(2.5e-11)
    assert nm.dbc(2.5e-11) == pytest.approx(-106.02, abs=0.01)


def test_pn_ring_white_and_flicker_known_answers():
    white = nm.pn_ring(500e6, 1e6, 1e-24, 1e-24, 0, 0, 50e-6, 50e-6, 5)
    assert white == pytest.approx(5e-11)
    flicker = nm.pn_ring(500e6, 1e6, 0, 0, 1e-24, 1e-24, 50e-6, 50e-6, 5)
    assert flicker == pytest.approx(5e-12)


def test_pn_ring_white_matches_its_period_jitter():
    # per edge var = S t_d / (2 I^2); 2N edges a period; L = f0^3 sigma_T^2 / df^2
    f0, s, i, n = 500e6, 4e-24, 50e-6, 5
    t_d = 1 / f0 / (2 * n)
    sigma2 = 2 * n * s * t_d / (2 * i ** 2)
    assert nm.pn_ring(f0, 1e6, s, s, 0, 0, i, i, n) == pytest.approx(f0 ** 3 * sigma2 / 1e6 ** 2)


def test_jitter_known_answer():
    c = nm.jitter_constant(1e-10, 500e6, 1e6)
    assert c == pytest.approx(4e-16)
    assert nm.accumulated_jitter(c, 1e-6) == pytest.approx(2e-11)


# the bench's measurements

def test_stage_load_recovers_a_capacitor_beside_a_dc_path():
    c, vdd, g = 30e-15, 1.2, 40e-6
    edge = [x * 1e-9 for x in bench.EDGE]
    sweep_v = [vdd * k / 60 for k in range(61)]
    sweep_i = [g * (vdd - v) for v in sweep_v]
    dt = 1e-12
    t = [k * dt for k in range(int(edge[4] / dt) + 1)]
    v = [0.0 if x < edge[0] else vdd * min(1, (x - edge[0]) / (edge[1] - edge[0])) if x < edge[2]
         else vdd * max(0, 1 - (x - edge[2]) / (edge[3] - edge[2])) for x in t]
    slope = [0.0] + [(b - a) / dt for a, b in zip(v, v[1:])]
    i = [-c * s + g * (vdd - x) for s, x in zip(slope, v)]
    got = bench.stage_load(sweep_v, sweep_i, t, v, i, vdd, 0.5 * (edge[1] + edge[2]), edge[4] - 0.1e-9)
    assert got == pytest.approx(c, rel=0.01)


def test_stage_load_needs_a_sweep_over_the_swing():
    with pytest.raises(m.MeasureError):
        bench.stage_load([0, 0.5], [0, 0], [0, 1e-9], [0, 1], [0, 0], 1.2, 0.5e-9, 1e-9)


def trapezoid(t, edges, vdd, start_high, tr=100e-12):
    """A signal that toggles at each time in edges, with linear edges of tr centred on them."""
    out = []
    for x in t:
        level = 1.0 if start_high else 0.0
        for k, e in enumerate(edges):
            target = 1.0 - level
            if x >= e + tr / 2:
                level = target
            elif x > e - tr / 2:
                frac = (x - (e - tr / 2)) / tr
                level = level + (target - level) * frac
                break
            else:
                break
        out.append(vdd * level)
    return out


@pytest.mark.parametrize("in_starts_high", [True, False])
def test_stage_delay_pairs_each_output_edge_with_its_cause(in_starts_high):
    vdd = 1.2
    t = [k * 1e-12 for k in range(4000)]
    v_in = trapezoid(t, [0.5e-9, 2.0e-9], vdd, in_starts_high)
    first, second = (0.2e-9, 0.24e-9) if in_starts_high else (0.24e-9, 0.2e-9)
    v_out = trapezoid(t, [0.5e-9 + first, 2.0e-9 + second], vdd, not in_starts_high)
    assert bench.stage_delay(t, v_in, v_out, vdd) == pytest.approx(0.22e-9, rel=1e-3)


def test_stage_delay_refuses_an_output_that_does_not_follow():
    vdd = 1.2
    t = [k * 1e-12 for k in range(4000)]
    v_in = trapezoid(t, [0.5e-9, 2.0e-9], vdd, True)
    with pytest.raises(m.MeasureError):
        bench.stage_delay(t, v_in, [0.0] * len(t), vdd)
    # an output that moves before its input
    v_out = trapezoid(t, [0.3e-9, 1.8e-9], vdd, False)
    with pytest.raises(m.MeasureError):
        bench.stage_delay(t, v_in, v_out, vdd)


def test_clock_period_known_answer_and_too_short_a_run():
    vdd, period = 1.2, 2e-9
    t = [k * 10e-12 for k in range(6000)]
    en = [0.0 if x < 5e-9 else vdd for x in t]
    edges = [5.3e-9 + k * period / 2 for k in range(56)]
    clk = trapezoid(t, edges, vdd, False)
    mean, scatter = bench.clock_period(t, clk, en, vdd)
    assert mean == pytest.approx(period, rel=1e-6)
    assert scatter < 1e-6
    with pytest.raises(m.MeasureError):
        bench.clock_period(t[:2000], clk[:2000], en[:2000], vdd)


def test_at_frequency_exact_and_between_points():
    freq = [1e5, 1e6, 1e7]
    value = [1e-9 * (1e6 / f) ** 0.5 for f in freq]
    assert bench.at_frequency(freq, value, 1e6) == 1e-9
    assert bench.at_frequency(freq, value, 3e6) == pytest.approx(1e-9 / math.sqrt(3))
    with pytest.raises(m.MeasureError):
        bench.at_frequency(freq, value, 1e8)


def test_printed_reads_names_and_refuses_a_missing_one():
    lines = ["Note: something", "iref = 5.000479e-05", "pbias = 5.2e-01", "garbled = abc"]
    assert bench.printed(lines, ["iref", "pbias"]) == {"iref": 5.000479e-05, "pbias": 0.52}
    with pytest.raises(m.MeasureError):
        bench.printed(lines, ["iref", "garbled"])


@pytest.mark.parametrize("name", ["empty.dat", "garbled.dat", "short_row.dat", "absent.dat"])
def test_spectrum_refuses_bad_files(name):
    with pytest.raises(m.MeasureError):
        bench.spectrum(os.path.join(CASES, name), ["v(clk)"])


def test_spectrum_refuses_a_density_that_is_not_positive(tmp_path):
    path = tmp_path / "noise.dat"
    path.write_text("frequency onoise_spectrum\n1e5 1e-9\n1e6 0\n")
    with pytest.raises(m.MeasureError):
        bench.spectrum(str(path), ["onoise_spectrum"])


def test_table_needs_every_corner(tmp_path):
    fit = {"corner": "tt", "kappa": 1.0, "params": TT}
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "model.json").write_text(json.dumps({"params": TT, "period_transistors": 1.8e-9}))
    with pytest.raises(FileNotFoundError):
        table.rows(str(tmp_path), fit)
