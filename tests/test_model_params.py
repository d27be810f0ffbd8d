import contextlib
import io
import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import __main__ as command  # noqa: E402
from model import blocks, params  # noqa: E402

from test_model_blocks import LATCH, STAGE_GAIN, STAGE_LIMIT, TAUS, write_folder  # noqa: E402


@pytest.fixture(scope="module")
def fitted(tmp_path_factory):
    folder = write_folder(tmp_path_factory.mktemp("blocks"))
    path = folder.parent / "model.json"
    done = subprocess.run([sys.executable, "-m", "model", "params", str(folder), str(path)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return folder, path, done


def run(*args):
    """The command line in this process, to save the start-up of a new interpreter each time."""
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = command.main(list(args))
    return subprocess.CompletedProcess(args, code, out.getvalue(), err.getvalue())


def figures(done):
    values = {}
    for line in done.stdout.splitlines():
        if not line.startswith("#"):
            name, _, value = line.partition(" = ")
            values[name] = float(value)
    return values


def failed(done, words):
    return done.returncode == 1 and not done.stdout and "model: error" in done.stderr and words in done.stderr


# FIT AND LOAD

def test_parameters_round_trip(fitted):
    folder, path, done = fitted
    tree = json.loads(path.read_text())
    assert next(iter(tree)) == "about"
    assert "python3 -m model params" in tree["about"] and "tt" in tree["about"]

    loaded = params.load(str(path))
    assert loaded.limiter.gain == pytest.approx(STAGE_GAIN, rel=1e-3)
    assert loaded.limiter.limit_v == pytest.approx(STAGE_LIMIT, rel=1e-3)
    assert loaded.limiter.tau_s == pytest.approx(TAUS, rel=0.02)
    assert loaded.latch == LATCH
    assert loaded.offset_v == pytest.approx(3e-3 / loaded.gain_at_zero, rel=1e-9)

    results = blocks.read(str(folder))
    t, v = results.pulses["long", "short"]
    pulse = loaded.ctle_pulse("long", "short")
    assert pulse.at(t) == pytest.approx(v, abs=5e-6)
    assert figures(done)["la_small_signal_gain"] == pytest.approx(STAGE_GAIN ** 3, rel=1e-3)
    # the slope through the points at -5, 0 and +5 mV, a little under the gain at zero
    assert figures(done)["la_gain_at_zero"] == pytest.approx(STAGE_GAIN ** 3, rel=0.05)
    assert figures(done)["la_gain_at_zero"] < STAGE_GAIN ** 3

    assert loaded.measured_ps("supply_item_ps") == pytest.approx(2.3, abs=0.02)
    assert loaded.measured_ps("sign_change_kick_ps") == pytest.approx(12.5, abs=0.01)
    assert figures(done)["supply_clock_shift_ps"] == pytest.approx(-9.4, abs=0.01)


def test_parameters_fitted_before_the_timing_runs(fitted, tmp_path):
    path = edited(fitted, tmp_path, lambda tree: tree.pop("timing"))
    loaded = params.load(path)
    assert loaded.timing == {}
    with pytest.raises(params.ParamsError, match="edited.json holds no supply_item_ps"):
        loaded.measured_ps("supply_item_ps")
    codes = tmp_path / "codes.json"
    codes.write_text('{"codes": {"48": 1}}')
    assert failed(run("ber", path, "--setting", "long", "--codes", str(codes)), "holds no supply_item_ps")
    assert failed(run("budget", path, "--setting", "long"), "holds no supply_item_ps")


def test_generator_is_named(tmp_path, fitted):
    folder, _, _ = fitted
    done = run("params", str(folder), str(tmp_path / "case.json"), "--generator", "make model-cases")
    assert done.returncode == 0, done.stderr
    assert json.loads((tmp_path / "case.json").read_text())["about"].startswith("make model-cases")


def edited(fitted, tmp_path, change):
    tree = json.loads(fitted[1].read_text())
    change(tree)
    path = tmp_path / "edited.json"
    path.write_text(json.dumps(tree))
    return str(path)


@pytest.mark.parametrize("change,words", [
    (lambda tree: tree["limiter"].pop("tau_ps"), "limiter.tau_ps"),
    (lambda tree: tree["limiter"].update(gain="high"), "limiter.gain"),
    (lambda tree: tree["pi"]["data_ps"].pop(), "pi.data_ps"),
    (lambda tree: tree["latch"].update(offset_mv=float("nan")), "latch.offset_mv"),
    (lambda tree: tree["limiter"].update(tau_ps=[10, -1, 30]), "time constants"),
    (lambda tree: tree.pop("about"), "about"),
    (lambda tree: tree["timing"].update(supply_item_ps="x"), "timing.supply_item_ps"),
    (lambda tree: tree["timing"].pop("sign_kick_down_ps"), "timing.sign_kick_down_ps"),
    (lambda tree: tree["timing"].update(sign_change_kick_ps=-2.0), "negative"),
])
def test_garbled_parameters(fitted, tmp_path, change, words):
    path = edited(fitted, tmp_path, change)
    with pytest.raises(params.ParamsError) as problem:
        params.load(path)
    assert "edited.json" in str(problem.value) and words in str(problem.value)


def test_parameters_not_json(tmp_path):
    path = tmp_path / "broken.json"
    path.write_text('{"about": "x", ')
    with pytest.raises(params.ParamsError, match="broken.json is not valid JSON"):
        params.load(str(path))


def test_missing_pulse_is_named(fitted, tmp_path):
    path = edited(fitted, tmp_path, lambda tree: tree["pulses"].pop("short_short"))
    with pytest.raises(params.ParamsError, match="short channel in the short setting"):
        params.load(path).ctle_pulse("short", "short")


# COMMANDS

def test_eye_command(fitted):
    done = run("eye", str(fitted[1]), "--channel", "long", "--setting", "long", "--code", "16")
    assert done.returncode == 0, done.stderr
    values = figures(done)
    for name in ("model_eye_width_ui", "model_eye_height_mv", "stat_eye_width_ui", "model_delay_ps"):
        assert name in values
    assert 0 < values["stat_eye_width_ui"] < values["pda_eye_width_ui"] <= 1
    assert 4.3e3 < values["model_delay_ps"] < 4.3e3 + 500
    assert "3 ps rms random jitter and 1 mV rms noise" in done.stdout


def test_ber_and_short_commands(fitted, tmp_path):
    codes = tmp_path / "codes.json"
    codes.write_text('{"codes": {"48": 300, "49": 500, "50": 200}}')
    done = run("ber", str(fitted[1]), "--setting", "long", "--codes", str(codes))
    assert done.returncode == 0, done.stderr
    assert figures(done)["log10_ber"] < -12
    assert "estimate" in done.stdout and "3 ps rms random jitter" in done.stdout
    short = run("short", str(fitted[1]))
    assert 0.5 < figures(short)["short_eye_width_ui"] <= 1


def test_budget_command(fitted, tmp_path):
    locks = [tmp_path / "plus.json", tmp_path / "minus.json"]
    for path, ppm, codes in zip(locks, (300, -300), (2.2, 2.6)):
        path.write_text(json.dumps({"lock": True, "ppm": ppm, "dither_codes": codes}))
    done = run("budget", str(fitted[1]), "--setting", "long", "--dither", *map(str, locks))
    assert done.returncode == 0, done.stderr
    assert "| Random jitter, both sides at Q = 7.03 | 42 |  | 42.2 |" in done.stdout
    assert "| Latch aperture | 15 | 10.0 |  |" in done.stdout
    assert "| Sign-change transient | 3 | 12.5 |  |" in done.stdout
    assert "| Bang-bang dither | 62 | 40.6 |  | logic at -300 ppm, 2.60 codes" in done.stdout
    values = {name: float(value) for name, _, value in
              (line.partition(" = ") for line in done.stdout.splitlines() if " = " in line and "|" not in line)}
    assert values["supply_item_ps"] == pytest.approx(2.3, abs=0.02)
    assert values["sign_change_kick_ps"] == pytest.approx(12.5, abs=0.01)
    assert values["budget_total_ps"] == pytest.approx(values["budget_measured_ps"] + values["budget_allocated_ps"],
                                                      abs=0.02)
    assert failed(run("budget", str(fitted[1]), "--setting", "long", "--dither", str(tmp_path / "none.json")),
                  "none.json is missing")


def test_commands_fail_on_missing_inputs(tmp_path, fitted):
    assert failed(run("params", str(tmp_path / "none"), str(tmp_path / "out.json")), "none is missing")
    assert failed(run("eye", str(tmp_path / "none.json"), "--setting", "long", "--code", "3"), "none.json is missing")
    assert failed(run("ber", str(fitted[1]), "--setting", "long", "--codes", str(tmp_path / "h.json")), "h.json")
    assert not (tmp_path / "out.json").exists()
