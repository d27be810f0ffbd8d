import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import jtol, link, params  # noqa: E402
from model.pulse import UI  # noqa: E402

from test_model_budget import measured_params, with_step  # noqa: E402
from test_model_eye import model_params  # noqa: E402
from test_model_link import centre_code, clean_params  # noqa: E402

REGION = jtol.Region(99.5e-12, 300e-12)  # centre 249.5 ps


# MARGIN OF A SAMPLING PHASE TRACE

@pytest.mark.parametrize("excursions", [(-50e-12, 30e-12), (30e-12, -50e-12)])
def test_trace_margin_early_side(excursions):
    # start 0.5 ps late of the centre, 11 ps of bounded items: 0.5 - 50 + 150 - 5.5 and 150 - 0.5 - 30 - 5.5
    worst, early, late = jtol.trace_margin_s(REGION, 250e-12, excursions, 11e-12)
    assert (early, late) == pytest.approx((95e-12, 114e-12))
    assert worst == early


@pytest.mark.parametrize("excursions", [(-20e-12, 70e-12), (70e-12, -20e-12)])
def test_trace_margin_late_side(excursions):
    worst, early, late = jtol.trace_margin_s(REGION, 250e-12, excursions, 11e-12)
    assert (early, late) == pytest.approx((125e-12, 74e-12))
    assert worst == late


def test_trace_margin_keeps_large_excursions_unwrapped():
    worst, early, late = jtol.trace_margin_s(REGION, 250e-12, (0.0, 400e-12), 0.0)
    assert late == pytest.approx(-250.5e-12)
    worst, early, late = jtol.trace_margin_s(REGION, 250e-12 + UI, (-400e-12, 0.0), 0.0)
    assert early == pytest.approx(-249.5e-12)


def test_bounded_items_add_up():
    assert jtol.bounded_s({"supply": 2.5, "sign_change": 8.5}) == pytest.approx(11e-12)
    with pytest.raises(ValueError):
        jtol.bounded_s({})


def test_bounded_items_come_from_the_budget():
    parameters = measured_params([0.1, 0.03], pi=with_step(12, 21.0))
    items = jtol.bounded_ps(parameters, "long", "long")
    assert set(items) == {"supply", "sign_change", "offset", "pi_mismatch"}
    assert items["supply"] == 2.3 and items["sign_change"] == 40.6
    assert items["pi_mismatch"] == pytest.approx(4.0)
    assert items["offset"] == pytest.approx((0.6 - 5 / 14) * 50, abs=1.5)


def test_bounded_items_need_the_measured_ones():
    with pytest.raises(params.ParamsError, match="fit it again"):
        jtol.bounded_ps(model_params([0.1, 0.03]), "long", "long")


@pytest.mark.parametrize("trace", [[], [(1.0, 0.0)], [(0.0, 0.0, float("nan"))], [[[0.0, 0.0, 0.0]]]])
def test_garbled_trace(trace):
    with pytest.raises(ValueError):
        jtol.trace_margin_s(REGION, 250e-12, jtol.excursions_s(trace), 11e-12)


def test_excursions_from_the_trace():
    trace = [(1e-9, 0.0, 0.0), (1.0156e-9, -5e-12, 2e-12), (0.99e-9, 10e-12, 12e-12)]
    values = sorted(jtol.excursions_s(trace))
    assert values == pytest.approx(sorted([0.0, 0.0, 15.6e-12 - 2e-12, 15.6e-12 + 5e-12,
                                           -10e-12 - 12e-12, -10e-12 - 10e-12]), abs=1e-16)


def test_fixed_code_sees_the_whole_jitter():
    # no loop: p swings by the jitter's full 0.4 UIpp, 100 ps either side of the code's phase
    parameters = clean_params()
    lane = link.Link(parameters, noise_mv=0.0, rj_ps=0.0)
    code = centre_code(parameters, lane)
    lane.next_word(code)
    discard, measured, _ = jtol.window_cycles(5e6, 4, 0)
    lane.start_jitter(0.4, 5e6)
    for _ in range(discard):
        lane.next_word(code)
    lane.trace = []
    for _ in range(measured):
        lane.next_word(code)
    values = jtol.excursions_s(lane.trace)
    assert values.min() == pytest.approx(-100e-12, abs=0.05e-12)
    assert values.max() == pytest.approx(100e-12, abs=0.05e-12)


# WINDOWS AND AMPLITUDES

@pytest.mark.parametrize("hz,periods,minimum,expected", [
    (1e6, 4, 0, (250, 1000, 4)),
    (1e6, 4, 1500, (250, 1500, 6)),
    (2e7, 3, 0, (12, 50, 4)),
    (3e5, 2, 0, (833, 2500, 3)),
    (1e7, 2, 256, (25, 275, 11)),
])
def test_window_cycles(hz, periods, minimum, expected):
    assert jtol.window_cycles(hz, periods, minimum) == expected


def test_window_of_garbled_settings():
    with pytest.raises(ValueError):
        jtol.window_cycles(0.0, 4, 0)
    with pytest.raises(ValueError):
        jtol.window_cycles(1e6, 0, 0)


def run_search(search, threshold):
    tried = []
    while (uipp := search.next()) is not None:
        tried.append(uipp)
        search.record(uipp, uipp <= threshold)
    return tried


def test_e6_series():
    assert jtol.e6_series(0.1, 10.0) == [0.1, 0.15, 0.22, 0.33, 0.47, 0.68, 1.0, 1.5, 2.2, 3.3, 4.7, 6.8, 10.0]
    assert jtol.e6_series(0.3, 2.0) == [0.33, 0.47, 0.68, 1.0, 1.5]


def test_search_coarse_then_fine():
    search = jtol.Search(start=0.1, fine_steps=3)
    tried = run_search(search, 0.6)
    assert tried == pytest.approx([0.1, 0.15, 0.22, 0.33, 0.47, 0.68, 0.5225, 0.575, 0.6275])
    assert search.tolerance == pytest.approx(0.575)
    assert not search.reached_limit


def test_search_fine_pass_stops_at_its_first_failure():
    search = jtol.Search(start=0.1, fine_steps=3)
    tried = run_search(search, 1.1)
    assert tried == pytest.approx([0.1, 0.15, 0.22, 0.33, 0.47, 0.68, 1.0, 1.5, 1.125])
    assert search.tolerance == pytest.approx(1.0)


def test_search_first_amplitude_fails():
    search = jtol.Search(start=0.1, fine_steps=3)
    tried = run_search(search, 0.06)
    assert tried == pytest.approx([0.1, 0.025, 0.05, 0.075])
    assert search.tolerance == pytest.approx(0.05)


def test_search_reaches_its_limit():
    search = jtol.Search(start=1.0, fine_steps=3, limit=5.0)
    assert run_search(search, 100.0) == [1.0, 1.5, 2.2, 3.3, 4.7]
    assert search.reached_limit and search.tolerance == 4.7


def test_search_of_garbled_settings():
    with pytest.raises(ValueError):
        jtol.Search(start=0.0)
    with pytest.raises(ValueError):
        jtol.Search(start=1.0, limit=0.5)
