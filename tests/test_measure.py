import math
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))
import measure as m  # noqa: E402

CASES = os.path.join(HERE, "cases")
VDD = 1.2


def clk_and_out(periods, t0, first_out=9, skew=200e-12, step=25e-12):
    """CLK with the given periods from t0, and CLK_OUT passing it from edge first_out on, delayed by skew.

    Both have linear edges of 100 ps, so the crossings of the sampled waveforms are exact.
    """
    edges = [t0 + sum(periods[:k]) for k in range(len(periods))]
    tr = 100e-12

    def level(x, starts):
        for i, e in enumerate(starts):
            if e <= x < e + periods[i]:
                d = x - e
                high = periods[i] / 2
                if d < tr:
                    return VDD * d / tr
                if d < high:
                    return VDD
                if d < high + tr:
                    return VDD * (1 - (d - high) / tr)
                return 0.0
        return 0.0

    n = int((edges[-1] + periods[-1]) / step)
    t = [k * step for k in range(n)]
    clk = [level(x, edges) for x in t]
    out_edges = [e + skew if i >= first_out - 1 else -1.0 for i, e in enumerate(edges)]
    out = [level(x, out_edges) for x in t]
    return t, clk, out


# wrdata reading

def test_read_wrdata_columns():
    d = m.read_wrdata(os.path.join(CASES, "clock.dat"), ["clk"])
    assert d["time"] == [0.0, 1e-9, 2e-9]
    assert d["clk"] == [0.0, 1.2, 0.0]


@pytest.mark.parametrize("name", ["garbled.dat", "short_row.dat", "empty.dat", "missing.dat"])
def test_read_wrdata_rejects_bad_files(name):
    with pytest.raises(m.MeasureError):
        m.read_wrdata(os.path.join(CASES, name), ["clk"])


def test_read_wrdata_missing_column():
    with pytest.raises(m.MeasureError, match="no column"):
        m.read_wrdata(os.path.join(CASES, "clock.dat"), ["clk_out"])


# crossings and averages

def test_crossings_rising_and_falling_apart():
    t = [0, 1, 2, 3, 4]
    v = [0, 1, 0, 1, 0]
    assert m.crossings(t, v, 0.5, True) == [0.5, 2.5]
    assert m.crossings(t, v, 0.5, False) == [1.5, 3.5]


def test_mean_between_ramp():
    t = [0.0, 1.0, 2.0]
    v = [0.0, 2.0, 4.0]
    assert m.mean_between(t, v, 0.5, 1.5) == pytest.approx(2.0)
    with pytest.raises(m.MeasureError):
        m.mean_between(t, v, 1.0, 3.0)


def test_peak_to_peak():
    assert m.peak_to_peak([0, 1, 2, 3], [0.1, -0.2, 0.4, 9.0], 0, 2) == pytest.approx(0.6)
    with pytest.raises(m.MeasureError):
        m.peak_to_peak([0, 1], [0, 1], 5, 6)


def test_emit_refuses_missing_values(capsys):
    m.emit("x", 1.5)
    assert capsys.readouterr().out == "x = 1.5\n"
    for bad in (None, float("nan"), float("inf")):
        with pytest.raises(m.MeasureError):
            m.emit("x", bad)


# clock figures

def test_clock_figures_known_period():
    periods = [2e-9] * 60
    t, clk, out = clk_and_out(periods, 5e-9)
    c = m.clock_figures(t, clk, out, VDD, 4.9e-9, t[-1])
    assert c["period"] == pytest.approx(2e-9, rel=1e-6)
    assert c["settle_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert c["first_out_edge"] == 9
    assert c["scatter_pct"] == pytest.approx(0.0, abs=1e-6)


def test_clock_figures_half_speed_is_seen():
    t, clk, out = clk_and_out([4e-9] * 60, 5e-9)
    assert m.clock_figures(t, clk, out, VDD, 4.9e-9, t[-1])["period"] == pytest.approx(4e-9, rel=1e-6)


@pytest.mark.parametrize("slow_cycle", [10, 20])
def test_settle_error_takes_the_worst_cycle_wherever_it_is(slow_cycle):
    periods = [2e-9] * 60
    periods[slow_cycle - 1] = 2.1e-9       # T_k = t(k+1) - t(k): cycle k is the k-th period
    other = 20 if slow_cycle == 10 else 10
    periods[other - 1] = 2.02e-9
    t, clk, out = clk_and_out(periods, 5e-9)
    c = m.clock_figures(t, clk, out, VDD, 4.9e-9, t[-1])
    assert c["settle_error_pct"] == pytest.approx(5.0, rel=1e-3)


def test_scatter_reads_the_window_only():
    periods = [2e-9] * 60
    periods[35] = 2.004e-9
    t, clk, out = clk_and_out(periods, 5e-9)
    c = m.clock_figures(t, clk, out, VDD, 4.9e-9, t[-1])
    assert 0.15 < c["scatter_pct"] < 0.25


def test_first_out_edge_counts_from_the_release():
    t, clk, out = clk_and_out([2e-9] * 60, 5e-9, first_out=10)
    assert m.clock_figures(t, clk, out, VDD, 4.9e-9, t[-1])["first_out_edge"] == 10


def test_out_released_after_cycle_ten_fails():
    t, clk, out = clk_and_out([2e-9] * 60, 5e-9, first_out=12)
    with pytest.raises(m.MeasureError, match="no period for cycle 10"):
        m.clock_figures(t, clk, out, VDD, 4.9e-9, t[-1])


def test_clock_before_release_fails():
    t, clk, out = clk_and_out([2e-9] * 60, 5e-9)
    with pytest.raises(m.MeasureError, match="before the release"):
        m.clock_figures(t, clk, out, VDD, 20e-9, t[-1])


def test_too_few_cycles_fails():
    t, clk, out = clk_and_out([2e-9] * 30, 5e-9)
    with pytest.raises(m.MeasureError, match="edges"):
        m.clock_figures(t, clk, out, VDD, 4.9e-9, t[-1])


def test_out_periods_maps_each_out_edge_to_its_clock_edge():
    assert m.out_periods([1.1, 2.1, 3.1], [1.0, 2.0, 3.0]) == {1: 1.1, 2: 2.1, 3: 3.1}
    with pytest.raises(m.MeasureError):
        m.out_periods([0.5], [1.0])


# bias lag

def test_bias_lag_sign_and_size():
    t = [0.0, 1.0, 2.0, 3.0, 4.0]
    vdd = [1.2] * 5
    vss = [0.0] * 5
    raw_p = [0.5] * 5
    pbias = [0.5, 0.5, 0.499, 0.499, 0.499]     # filtered V_SG 1 mV larger in the window
    raw_n = [0.6] * 5
    nbias = [0.6, 0.6, 0.598, 0.598, 0.598]     # filtered V_GS 2 mV smaller
    lp, ln = m.bias_lag(t, vdd, vss, pbias, raw_p, nbias, raw_n, 2.0, 4.0, 0.0, 1.0)
    assert lp == pytest.approx(1e-3, rel=1e-6)
    assert ln == pytest.approx(-2e-3, rel=1e-6)


# pulse widths

def test_high_widths_known_pulses_and_open_end():
    t = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0]
    v = [0.0, 1.0, 1.0, 0.0, 0.0, 1.0, 1.0]
    assert m.high_widths(t, v, 0.5, open_end=2.0) == pytest.approx([2.0])
    with pytest.raises(m.MeasureError, match="never fell"):
        m.high_widths(t, v, 0.5)


def test_seed_nodeset_copies_the_seed_nodes_only():
    text = m.seed_nodeset(os.path.join(CASES, "seed.raw"), "ij")
    assert text == ".nodeset v(xi.a)=0.5 v(xj.a)=0.5"


def test_seed_nodeset_rejects_garbled_and_empty_files():
    with pytest.raises(m.MeasureError):
        m.seed_nodeset(os.path.join(CASES, "garbled.dat"), "ij")
    with pytest.raises(m.MeasureError):
        m.seed_nodeset(os.path.join(CASES, "seed.raw"), "ij", seed="q")


def test_run_ngspice_returns_the_log_and_fails_on_errors(tmp_path):
    good = tmp_path / "good.spice"
    good.write_text("* good\nv1 a 0 1\nr1 a 0 1k\n.op\n.end\n")
    lines = m.run_ngspice(str(good), str(tmp_path / "good.log"), "on the good deck")
    assert any(x.split() == ["a", "1.000000e+00"] for x in lines)
    bad = tmp_path / "bad.spice"
    bad.write_text("* bad\nv1 a 0 1\nr1 a 0 1k\nxq a 0 nosuchcell\n.op\n.end\n")
    with pytest.raises(m.MeasureError):
        m.run_ngspice(str(bad), str(tmp_path / "bad.log"), "on the bad deck")
