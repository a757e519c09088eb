import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import characterise  # noqa: E402
import measure  # noqa: E402
from characterise import ModelError  # noqa: E402
from measure import MeasureError  # noqa: E402

def delayed_step(t, edge, delay, tau, initial, final):
    moving = np.clip(t - edge - delay, 0, None)
    return final + (initial - final) * np.exp(-moving / tau)


# STEP FITS

@pytest.mark.parametrize("initial, final", [(0.0, 1.04), (2.0, 1.5), (1.5, 2.0)])
def test_first_order_recovers_delay_and_tau(initial, final):
    t = np.linspace(0, 200e-6, 20001)
    y = delayed_step(t, 10e-6, 2e-6, 12e-6, initial, final)
    delay, tau = characterise.first_order(t, y, 10e-6, initial, final, 0.5, 0.99, 200e-6)
    assert delay == pytest.approx(2e-6, abs=0.05e-6)
    assert tau == pytest.approx(12e-6, rel=0.01)


def test_first_order_tells_slow_from_fast():
    t = np.linspace(0, 200e-6, 20001)
    fast = characterise.first_order(t, delayed_step(t, 0, 0, 5e-6, 0, 1), 0, 0, 1, 0.5, 0.99, 200e-6)
    slow = characterise.first_order(t, delayed_step(t, 0, 0, 10e-6, 0, 1), 0, 0, 1, 0.5, 0.99, 200e-6)
    assert slow[1] / fast[1] == pytest.approx(2, rel=0.02)


def test_first_order_fails_when_not_settled():
    t = np.linspace(0, 20e-6, 2001)
    y = delayed_step(t, 0, 0, 10e-6, 0, 1)
    with pytest.raises(ModelError, match="not settled"):
        characterise.first_order(t, y, 0, 0, 1, 0.5, 0.99, 20e-6)


def test_first_order_fails_without_a_step():
    t = np.linspace(0, 20e-6, 2001)
    with pytest.raises(ModelError):
        characterise.first_order(t, np.ones_like(t), 0, 1.0, 1.0, 0.5, 0.99, 20e-6)


def test_first_crossing_rising_and_falling():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    y = np.array([0.0, 1.0, 2.0, 1.0])
    assert characterise.first_crossing(t, y, 1.5, 0.0, True) == pytest.approx(1.5)
    assert characterise.first_crossing(t, y, 1.5, 2.0, False) == pytest.approx(2.5)
    with pytest.raises(ModelError):
        characterise.first_crossing(t, y, 3.0, 0.0, True)


def test_dropout_supply_reads_the_supply_at_the_drop():
    t = np.linspace(0, 1e-3, 1001)
    supply = np.where(t < 0.3e-3, 3.3, 3.3 - (t - 0.3e-3) / 0.5e-3 * 2.3)
    vbg = np.where(supply > 2.1, 1.04, 1.04 * (supply / 2.1) ** 4)
    assert characterise.dropout_supply(supply, vbg, t, 0.3e-3, 1.04, 0.99) == pytest.approx(2.0947, abs=2e-3)


# POLYNOMIALS AND AGREEMENT

def test_polynomial_recovers_a_cubic_lowest_order_first():
    x = np.linspace(-47, 58, 12)
    coefficients, residual = characterise.polynomial(x, 1.04 + 2e-5 * x - 3e-7 * x ** 2 + 4e-10 * x ** 3,
                                                     4, 1e-6, "cubic")
    assert coefficients[:4] == pytest.approx([1.04, 2e-5, -3e-7, 4e-10], rel=1e-6, abs=1e-12)
    assert residual < 1e-9


def test_polynomial_fails_beyond_tolerance_and_on_too_few_points():
    x = np.linspace(-47, 58, 12)
    with pytest.raises(ModelError, match="misses"):
        characterise.polynomial(x, np.sin(x), 2, 1e-3, "sine")
    with pytest.raises(ModelError, match="points"):
        characterise.polynomial(x[:3], x[:3], 2, 1e-3, "short")


@pytest.mark.parametrize("order", [1, -1])
def test_agreement_takes_the_worst_point_in_either_order(order):
    keys = [(0, 3.0, -15.0), (1, 3.6, 82.5)][::order]
    errors = [0.4e-3, -1.2e-3][::order]
    circuit = {key: 2.0 for key in keys}
    model = {key: 2.0 + error for key, error in zip(keys, errors)}
    error, where = characterise.agreement(model, circuit)
    assert error == pytest.approx(1.2e-3)
    assert where == (1, 3.6, 82.5)


def test_agreement_fails_on_a_missing_model_point_or_no_points():
    with pytest.raises(ModelError, match="no point"):
        characterise.agreement({(0, 3.0, 35.0): 1.5}, {(0, 3.0, 35.0): 1.5, (1, 3.0, 35.0): 2.0})
    with pytest.raises(ModelError):
        characterise.agreement({(0, 3.0, 35.0): 1.5}, {})


def test_agreement_points_lie_between_the_grid_points():
    grid = characterise.temperature_grid()
    points = characterise.off_grid_temperatures(grid)
    assert points == [-15.0, 35.0, 82.5]
    assert min(abs(point - temperature) for point in points for temperature in grid) >= 2.5
    with pytest.raises(ModelError):
        characterise.off_grid_temperatures([-20.0, 85.0])
    with pytest.raises(ModelError):
        characterise.off_grid_temperatures([85.0, 27.0, -20.0])


# FILTER

def test_low_pass_of_a_step_and_a_ramp():
    tau = 10e-6
    t = np.linspace(0, 100e-6, 1001)
    step = characterise.low_pass(t, np.where(t > 0, 1.0, 0.0), tau)
    assert np.interp(tau, t, step) == pytest.approx(1 - np.exp(-1), abs=0.01)
    ramp = characterise.low_pass(t, t / 100e-6, tau)
    # a ramp comes out late by tau once the start has died away
    assert ramp[-1] == pytest.approx((100e-6 - tau * (1 - np.exp(-10))) / 100e-6, rel=1e-9)
    slower = characterise.low_pass(t, np.where(t > 0, 1.0, 0.0), 2 * tau)
    assert np.interp(2 * tau, t, slower) == pytest.approx(1 - np.exp(-1), abs=0.01)


def test_low_pass_refuses_bad_input():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(ModelError):
        characterise.low_pass(t, np.ones(10), 1e-6)
    with pytest.raises(ModelError):
        characterise.low_pass(t, np.ones(11), 0.0)
    with pytest.raises(ModelError, match="do not rise"):
        characterise.low_pass(t[::-1], np.ones(11), 1e-6)


def write_table(path, names, columns):
    rows = np.column_stack(columns)
    path.write_text(" ".join(names) + "\n" + "".join(
        " ".join(f"{value:.10e}" for value in row) + "\n" for row in rows))
    return path


def filter_step(tmp_path, tau, height):
    t = np.arange(1, 20501) * 10e-9
    vref = delayed_step(t, characterise.FILTER_STEP, 0.0, tau, 1.5, 1.5 + height)
    write_table(tmp_path / "filter_step.dat", ["time", "vref"], [t, vref])


@pytest.mark.parametrize("tau", [9.7e-6, 19.4e-6])
def test_filter_tau_of_a_known_step(tmp_path, tau):
    filter_step(tmp_path, tau, 1.4375 * characterise.INPUT_STEP)
    assert characterise.filter_tau(tmp_path, 1.4375) == pytest.approx(tau, rel=0.01)


def test_filter_tau_refuses_a_step_of_the_wrong_height_or_no_file(tmp_path):
    filter_step(tmp_path, 9.7e-6, -1.4375 * characterise.INPUT_STEP)
    with pytest.raises(ModelError, match="steps by"):
        characterise.filter_tau(tmp_path, 1.4375)
    (tmp_path / "filter_step.dat").unlink()
    with pytest.raises(MeasureError, match="missing"):
        characterise.filter_tau(tmp_path, 1.4375)


def core_start(tmp_path, delay, settled=1.044):
    """VBG_RAW stepping to its level delay after EN, and the supply falling from SUPPLY_FALL."""
    t = np.arange(1, 8001) * 100e-9
    supply = np.interp(t, [0, characterise.EN_RISE, characterise.SUPPLY_FALL, 800e-6], [0, 3.3, 3.3, 1.0])
    vbg_raw = np.where(t >= characterise.EN_RISE + delay, settled, 0.0)
    vbg_raw = np.where(supply < 2.5, vbg_raw * supply / 2.5, vbg_raw)
    write_table(tmp_path / "core_start.dat", ["time", "supply", "vbg_raw"], [t, supply, vbg_raw])


@pytest.mark.parametrize("delay, tau", [(2e-6, 10e-6), (4e-6, 20e-6)])
def test_start_figures_put_the_filter_behind_the_core(tmp_path, delay, tau):
    core_start(tmp_path, delay)
    found = characterise.start_figures(tmp_path, {"vbg_vdd": 1.044}, tau)
    assert found["start_delay"] == pytest.approx(delay, abs=0.2e-6)
    assert found["start_tau"] == pytest.approx(tau, rel=0.02)
    assert found["vdd_min"] == pytest.approx(2.5 * 0.99, abs=0.01)


def test_start_figures_refuse_a_level_unlike_the_operating_point(tmp_path):
    core_start(tmp_path, 2e-6, settled=1.1)
    with pytest.raises(ModelError, match="operating point"):
        characterise.start_figures(tmp_path, {"vbg_vdd": 1.044}, 10e-6)


# FUNCTION SCHEDULE

def function_trace(start_tau, restart_tau, switch_tau, return_tau, rsel=0):
    """VREF through the function bench's schedule, first-order after every edge."""
    t = np.arange(1, 45001) * 10e-9
    low, high = measure.TARGETS[rsel], measure.TARGETS[1 - rsel]
    vref = np.zeros_like(t)
    segments = [(measure.ENABLE, measure.RANGE_SWITCH, 0.0, low, start_tau),
                (measure.RANGE_SWITCH, measure.RANGE_RETURN, low, high, switch_tau),
                (measure.RANGE_RETURN, measure.DISABLE, high, low, return_tau),
                (measure.RESTART, measure.END + 1e-9, 0.0, low, restart_tau)]
    # each level holds 20 ns past the next edge's start, as the deck's 10 ns edges do
    for begin, end, initial, final, tau in segments:
        inside = (t >= begin) & (t < end + 20e-9)
        vref[inside] = delayed_step(t[inside], begin, 0.0, tau, initial, final)
    return t, vref


@pytest.mark.parametrize("order", [1, -1])
def test_function_figures_take_the_slower_of_each_pair(order):
    start_taus = [10e-6, 12e-6][::order]
    settle_taus = [0.1e-6, 0.2e-6][::order]
    t, vref = function_trace(*start_taus, *settle_taus)
    figures, notes = characterise.function_figures(t, vref, 0, "trace")
    assert notes == []
    assert figures["startup_us"] == pytest.approx(12 * np.log(100), rel=0.01)
    # the 0.1% band is taken of the final value, 2.0 V after the switch and 1.5 V after the return
    slower = max(settle_taus[0] * 1e6 * np.log(0.5 / 2e-3), settle_taus[1] * 1e6 * np.log(0.5 / 1.5e-3))
    assert figures["settle_us"] == pytest.approx(slower, rel=0.02)


def test_function_figures_give_the_window_to_a_run_off_target():
    t, vref = function_trace(10e-6, 10e-6, 0.1e-6, 0.1e-6)
    figures, notes = characterise.function_figures(t, vref * 0.9, 0, "trace")
    windows = [measure.SETTLED_START[1] - measure.ENABLE, measure.SETTLED_RESTART[1] - measure.RESTART]
    assert figures["startup_us"] == pytest.approx(max(windows) * 1e6)
    assert any("settles at" in note for note in notes)


def test_function_figures_fail_on_a_short_trace():
    t, vref = function_trace(10e-6, 10e-6, 0.1e-6, 0.1e-6)
    with pytest.raises(MeasureError, match="spans"):
        characterise.function_figures(t[:30000], vref[:30000], 0, "trace")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_over_ranges_in_either_order(order):
    runs = [{"startup_us": 50.0, "settle_us": 0.9}, {"startup_us": 52.0, "settle_us": 0.7}][::order]
    assert characterise.worst_of(runs) == {"startup_us": 52.0, "settle_us": 0.9}
    with pytest.raises(ModelError):
        characterise.worst_of([])


# FILES

def test_parameters_round_trip(tmp_path):
    path = tmp_path / "clovref.params"
    characterise.write_parameters(path, {"t_ref": 27.0, "vbg_poly": [1.04, 2e-6]}, ["test"])
    assert characterise.read_parameters(path) == {"t_ref": {0: 27.0}, "vbg_poly": {0: 1.04, 1: 2e-6}}


def test_parameters_refuse_non_finite_and_garbled(tmp_path):
    with pytest.raises(ModelError, match="finite"):
        characterise.write_parameters(tmp_path / "a", {"t_ref": float("nan")}, [])
    garbled = tmp_path / "b"
    garbled.write_text("t_ref 0 27\nvbg_poly one 1.04\n")
    with pytest.raises(ModelError, match="garbled"):
        characterise.read_parameters(garbled)
    with pytest.raises(ModelError):
        characterise.read_parameters(tmp_path / "missing")


def test_model_points_refuse_garbled_lines(tmp_path):
    path = tmp_path / "points"
    path.write_text("0 27.000 1.500000\n1 27.000 nan\n")
    with pytest.raises(ModelError, match="garbled"):
        characterise.read_model_points(path)
    path.write_text("")
    with pytest.raises(ModelError, match="no data"):
        characterise.read_model_points(path)


# THE MODEL IN ICARUS

def run_model(tmp_path, parameters, temperatures, vdd):
    return characterise.run_model(tmp_path, parameters, temperatures, vdd)


def test_model_static_transfer(tmp_path):
    points = run_model(tmp_path, CASES / "model_params.txt", [27.0, 37.0], 3.3)
    # VBG = 1 + 1e-4 dT - 1e-6 dT^2; VREF = gain (VBG + offset)
    assert points[(0, 27.0)] == pytest.approx(1.5 * 1.001, abs=1e-6)
    assert points[(1, 27.0)] == pytest.approx(2.0 * 0.998, abs=1e-6)
    assert points[(0, 37.0)] == pytest.approx(1.5 * (1.0 + 1e-3 - 1e-4 + 0.001), abs=1e-6)
    assert points[(1, 37.0)] == pytest.approx((2.0 + 1e-4) * (1.0 + 1e-3 - 1e-4 - 0.002), abs=1e-6)


def test_model_follows_the_supply(tmp_path):
    points = run_model(tmp_path, CASES / "model_params.txt", [27.0], 3.6)
    assert points[(1, 27.0)] == pytest.approx(2.0 * (1.003 - 0.002), abs=1e-6)
    # below vdd_min the model stays off
    (tmp_path / "low").mkdir()
    points = run_model(tmp_path / "low", CASES / "model_params.txt", [27.0], 1.8)
    assert points[(1, 27.0)] == 0.0


@pytest.mark.parametrize("drop", ["start_tau_ns", "vbg_poly 4", "noise1 1"])
def test_model_stops_on_a_missing_parameter(tmp_path, drop):
    lines = (CASES / "model_params.txt").read_text().splitlines()
    kept = [line for line in lines if not line.startswith(drop + " ") and line != drop + " " + line.split()[-1]]
    kept = [line for line in kept if not (" ".join(line.split()[:2]) == drop)]
    assert len(kept) == len(lines) - 1
    path = tmp_path / "params"
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(ModelError):
        run_model(tmp_path, path, [27.0], 3.3)


def test_model_stops_on_a_garbled_or_unknown_line(tmp_path):
    for extra in ["gain0_poly zero 1.5", "vbg_tilt 0 1e-3", "vbg_poly 9 1e-3"]:
        path = tmp_path / "params"
        path.write_text((CASES / "model_params.txt").read_text() + extra + "\n")
        with pytest.raises(ModelError):
            run_model(tmp_path, path, [27.0], 3.3)


def test_model_dynamics_match_their_parameters(tmp_path):
    compiled = tmp_path / "dynamics.vvp"
    out = tmp_path / "dynamics.txt"
    subprocess.run(["iverilog", "-g2012", "-o", str(compiled), str(ROOT / "model" / "clovref.sv"),
                    str(CASES / "model_dynamics_tb.sv")], check=True, timeout=60)
    subprocess.run(["vvp", "-n", str(compiled), f"+clovref_params={CASES / 'model_params.txt'}",
                    f"+out={out}"], check=True, timeout=60, capture_output=True)
    data = np.loadtxt(out)
    t, vref = data[:, 0], data[:, 1]
    low, high = 1.5 * 1.001, 2.0 * 0.998

    # power-up: start_delay_ns 2000, start_tau_ns 10000, and VREF follows VBG
    # with rsel_tau_ns 400 on top
    delay, tau = characterise.first_order(t, vref, 10e-6, 0.0, low, 0.5, 0.99, 150e-6)
    assert delay == pytest.approx(2.4e-6, abs=0.15e-6)
    assert tau == pytest.approx(10e-6, rel=0.03)

    # RSEL up then down: rsel_delay_ns 300, rsel_tau_ns 400
    for edge, initial, final in ((150e-6, low, high), (170e-6, high, low)):
        delay, tau = characterise.first_order(t, vref, edge, initial, final, 0.5, 0.999, edge + 19e-6)
        assert delay == pytest.approx(0.3e-6, abs=0.06e-6)
        assert tau == pytest.approx(0.4e-6, rel=0.1)

    # EN low: off_tau_ns 1000, VREF towards VSS
    delay, tau = characterise.first_order(t, vref, 190e-6, low, 0.0, 0.5, 0.99, 210e-6)
    assert tau == pytest.approx(1e-6, rel=0.1)
    assert delay < 0.1e-6


def test_characterise_fails_without_its_environment():
    result = subprocess.run([sys.executable, str(ROOT / "model" / "characterise.py")], cwd=ROOT,
                            env={"PATH": "/usr/bin:/bin"}, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "not set" in result.stderr
    assert "vref_error_mv" not in result.stdout


def test_function_deck_is_the_function_bench_with_vref_alone(tmp_path):
    top = characterise.top_level(tmp_path, ROOT / "circuits" / "clovref.spice")
    assert ".include" not in top.read_text()
    includes = [tmp_path / "header.spice", tmp_path / "cells.spice", top]
    deck = characterise.function_deck(tmp_path, 1, includes).read_text()
    bench = (ROOT / "benches" / "function.sp").read_text().splitlines()
    assert ".param rsel=1 cload=10p" in deck
    assert [line for line in bench if line.startswith("tran ")][0] in deck.splitlines()
    assert [line for line in bench if line.startswith("vrsel ")][0] in deck.splitlines()
    assert "save v(vref)\n" in deck and "wrdata function_1.dat vref\n" in deck
    # no probe inside a cell, since the extracted periphery renames its nets
    assert "xblocks" not in deck
    assert "clovref.spice" not in deck.replace("clovref_top.spice", "")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(".control", "* control"), "no .control"),
    (lambda text: text.replace("tran 20n 450u uic", "tran 20n 450u uic\ntran 20n 10u"), "one tran line"),
    (lambda text: text.replace("cload=10p", "cload=10p tstep=1"), "unexpected parameter line"),
    (lambda text: text.replace("xdut vdd 0 en rsel vref clovref", "xdut vdd 0 en rsel out clovref"),
     "no xdut"),
])
def test_function_deck_refuses_another_shape(tmp_path, change, message):
    text = (ROOT / "benches" / "function.sp").read_text()
    source = tmp_path / "function.sp"
    source.write_text(change(text))
    assert source.read_text() != text
    with pytest.raises(ModelError, match=message):
        characterise.function_deck(tmp_path, 0, [tmp_path / "cells.spice"], source)
    with pytest.raises(ModelError, match="unreadable"):
        characterise.function_deck(tmp_path, 0, [tmp_path / "cells.spice"], tmp_path / "missing.sp")


def write_points(path, rows):
    lines = [" temperature       vref_0            vref_1"]
    lines += ["  ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_circuit_points_read_back_by_range_and_temperature(tmp_path):
    path = write_points(tmp_path / "whole.dat", [(-15, 1.4995, 1.9992), (35, 1.5004, 2.0004)])
    points = characterise.read_circuit_points(path, [-15.0, 35.0])
    assert points == {(0, -15.0): 1.4995, (0, 35.0): 1.5004, (1, -15.0): 1.9992, (1, 35.0): 2.0004}


def test_circuit_points_in_swapped_ranges_reach_the_agreement(tmp_path):
    path = write_points(tmp_path / "swapped.dat", [(-15, 1.9992, 1.4995), (35, 2.0004, 1.5004)])
    circuit = characterise.read_circuit_points(path, [-15.0, 35.0])
    model = {(0, -15.0): 1.4995, (0, 35.0): 1.5004, (1, -15.0): 1.9992, (1, 35.0): 2.0004}
    error, _ = characterise.agreement(model, circuit)
    assert error == pytest.approx(0.5, abs=1e-3)


def test_circuit_points_refuse_other_temperatures_or_an_off_state(tmp_path):
    path = write_points(tmp_path / "whole.dat", [(-15, 1.4995, 1.9992), (35, 1.5004, 2.0004)])
    with pytest.raises(ModelError, match="temperatures"):
        characterise.read_circuit_points(path, [-15.0, 45.0])
    path = write_points(tmp_path / "off.dat", [(-15, 1.4995, 1.9992), (35, 0.0012, 2.0004)])
    with pytest.raises(ModelError, match="near neither range"):
        characterise.read_circuit_points(path, [-15.0, 35.0])
    with pytest.raises(MeasureError):
        characterise.read_circuit_points(tmp_path / "missing.dat", [-15.0, 35.0])


def test_trace_refuses_garbled_or_unordered_lines(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text("1e-08 0.0\n2e-08 0.1\n")
    t, vref = characterise.read_trace(path)
    assert list(t) == [1e-08, 2e-08] and list(vref) == [0.0, 0.1]
    for text, message in [("1e-08 0.0\n2e-08\n", "garbled"), ("1e-08 0.0\n2e-08 nan\n", "non-finite"),
                          ("2e-08 0.0\n1e-08 0.1\n", "do not rise"), ("", "no data")]:
        path.write_text(text)
        with pytest.raises(ModelError, match=message):
            characterise.read_trace(path)


def test_model_in_the_function_schedule(tmp_path):
    parameters = CASES / "model_params.txt"
    figures = []
    for rsel in (0, 1):
        t, vref = characterise.run_model_function(tmp_path, parameters, rsel, 3.3, 27.0)
        found, notes = characterise.function_figures(t, vref, rsel, "model")
        assert notes == []
        figures.append(found)
    # start_delay_ns 2000 and start_tau_ns 10000 to 1%, and rsel_tau_ns 400 behind it
    assert figures[0]["startup_us"] == pytest.approx(2 + 10 * np.log(100) + 0.4, abs=0.3)
    # rsel_delay_ns 300 and rsel_tau_ns 400, from 1.5015 to 1.996 V and back, to 0.1%
    slower = max(0.3 + 0.4 * np.log(0.4945 / 0.001996), 0.3 + 0.4 * np.log(0.4945 / 0.0015015))
    for found in figures:
        assert found["settle_us"] == pytest.approx(slower, abs=0.05)


def test_model_in_the_function_schedule_needs_every_event(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise.measure, "RANGE_RETURN", characterise.measure.RANGE_SWITCH - 1e-6)
    with pytest.raises(ModelError, match="stopped|failed"):
        characterise.run_model_function(tmp_path, CASES / "model_params.txt", 0, 3.3, 27.0)
    assert "out of order" in (tmp_path / "model_function_0.log").read_text()


def test_supply_span_reads_the_tc_row(tmp_path):
    assert characterise.supply_span(ROOT / "signoff" / "clovref.limits.toml") == (3.0, 3.6)
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "tc"\nat = {vdd = [3.6, 2.7, 3.3]}\n')
    assert characterise.supply_span(limits) == (2.7, 3.6)
    limits.write_text('[[spec]]\nname = "tc"\nat = {vdd = 3.3}\n')
    with pytest.raises(ModelError, match="no tc row"):
        characterise.supply_span(limits)
    limits.write_text('[[spec]\n')
    with pytest.raises(ModelError, match="unreadable"):
        characterise.supply_span(limits)
