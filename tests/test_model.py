import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import characterise  # noqa: E402
from characterise import ModelError  # noqa: E402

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
    keys = [(0, -20.0), (1, 85.0)][::order]
    errors = [0.4e-3, -1.2e-3][::order]
    circuit = {key: 2.0 for key in keys}
    model = {key: 2.0 + error for key, error in zip(keys, errors)}
    error, where = characterise.agreement(model, circuit)
    assert error == pytest.approx(1.2e-3)
    assert where == (1, 85.0)


def test_agreement_fails_on_a_missing_model_point_or_no_points():
    with pytest.raises(ModelError, match="no point"):
        characterise.agreement({(0, 27.0): 1.5}, {(0, 27.0): 1.5, (1, 27.0): 2.0})
    with pytest.raises(ModelError):
        characterise.agreement({(0, 27.0): 1.5}, {})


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


def test_whole_circuit_deck_is_the_tc_bench_in_one_range(tmp_path):
    top = characterise.top_level(tmp_path, ROOT / "circuits" / "clovref.spice")
    assert ".include" not in top.read_text()
    deck = characterise.whole_circuit_deck(tmp_path, top, 1, tmp_path / "header.spice",
                                           tmp_path / "cells.spice").read_text()
    assert ".param rsel=1 en=1 tstep=10" in deck
    assert "wrdata whole_tc_1.dat vref" in deck
    assert "clovref.spice" not in deck.replace("clovref_top.spice", "")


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
