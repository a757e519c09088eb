import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402

BOLTZMANN = 1.380649e-23


# SHARED CODE

def write_wrdata(path, scale_name, scale, vectors):
    """Write a file in the layout of ngspice wrdata with wr_singlescale and wr_vecnames."""
    names = [scale_name]
    columns = [np.asarray(scale, dtype=float)]
    for name, values in vectors:
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values.astype(float))
    lines = ["".join(f" {name:<15}" for name in names)]
    for row in zip(*columns):
        lines.append("".join(f"{value: .8e} " for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


def write_op(folder, vref=2.0, vbg=1.2, vbg_raw=1.043):
    write_wrdata(folder / "op.dat", "vdd", [3.3],
                 [("vref", [vref]), ("vbg", [vbg]), ("vbg_raw", [vbg_raw])])


def run(subcommand, folder, rsel=None, env_dir=False):
    command = [sys.executable, str(ROOT / "benches" / "measure.py"), subcommand]
    environment = {"PATH": "/usr/bin:/bin"}
    if env_dir:
        environment["SIGNOFF_DIR"] = str(folder)
        if rsel is not None:
            environment["SIGNOFF_RSEL"] = str(rsel)
    else:
        command += ["--dir", str(folder)]
        if rsel is not None:
            command += ["--rsel", str(rsel)]
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True,
                            timeout=60)
    figures = []
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures.append((name, float(value)))
    return result, figures


def values(figures, name):
    return [value for key, value in figures if key == name]


def write_raw(path, frequency, devices):
    """An ngspice ASCII raw file of noise densities: frequency, then each named vector."""
    names = ["frequency"] + [name for name, _ in devices]
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(frequency)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    columns = [frequency] + [values for _, values in devices]
    for point in range(len(frequency)):
        lines.append(f" {point}\t{columns[0][point]:.10e}")
        lines += [f"\t{column[point]:.10e}" for column in columns[1:]]
    Path(path).write_text("\n".join(lines) + "\n")


def NOISE_DEVICES(f):
    """Two devices in the core, one in the buffer and a bench resistor, with their parts.

    At 1 kHz the powers are core 9 + 16, buffer 25 and bench 0 (in units of 1e-18 V2/Hz);
    at 100 kHz core 1 + 0, buffer 4.
    """
    core_1 = np.where(f < 1e4, 3e-9, 1e-9)
    core_2 = np.where(f < 1e4, 4e-9, 0.0)
    buffer = np.where(f < 1e4, 5e-9, 2e-9)
    return [
        ("onoise_n.xdut.xblocks.xcore.xamp.xm1.nsg13_hv_pmos", core_1),
        ("onoise_n.xdut.xblocks.xcore.xamp.xm1.nsg13_hv_pmos_flicker", core_1 * 0.9),
        ("onoise_q.xdut.xblocks.xcore.xptat.xq1_1.qnpn13g2", core_2),
        ("onoise_q.xdut.xblocks.xcore.xptat.xq1_1.qnpn13g2_ib", core_2 * 0.5),
        ("onoise_n.xdut.xblocks.xperiphery.xbuffer.xm1.nsg13_hv_pmos", buffer),
        ("onoise_ren", np.zeros_like(f)),
        ("onoise_ren_thermal", np.zeros_like(f)),
        ("onoise_spectrum", np.sqrt(core_1 ** 2 + core_2 ** 2 + buffer ** 2)),
    ]


def ngspice(deck, folder):
    assert shutil.which("ngspice"), "ngspice is not installed"
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                            text=True, timeout=30)
    assert result.returncode == 0, result.stdout + result.stderr
    return result


# READER

def test_reader_real_and_complex(tmp_path):
    f = np.array([1e3, 1e4])
    write_wrdata(tmp_path / "a.dat", "frequency", f,
                 [("vref", np.array([1 + 2j, 3 - 4j])), ("mag", [5.0, 6.0])])
    table = measure.read_wrdata(tmp_path / "a.dat")
    assert table.scale_name == "frequency"
    assert np.allclose(table.scale, f)
    assert np.allclose(table.complex("vref"), [1 + 2j, 3 - 4j])
    assert np.allclose(table.real("mag"), [5, 6])
    with pytest.raises(measure.MeasureError, match="complex"):
        table.real("vref")
    with pytest.raises(measure.MeasureError, match="real"):
        table.complex("mag")


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n\n", "empty"),
    (" time            vref\n", "no data rows"),
    (" 0.00000000e+00  1.00000000e+00\n", "wr_vecnames"),
    (" time            vref\n 0.00000000e+00  1.0000000x+00\n", "garbled"),
    (" time            vref\n 0.00000000e+00  1.5\n", "garbled"),
    (" time            vref\n 0.00000000e+00\n", "fields"),
    (" time            vref\n 0.00000000e+00  1.00000000e+00  2.00000000e+00\n", "fields"),
    (" time            vref\n 0.00000000e+00  nan\n", "non-finite"),
    (" time            vref\n 0.00000000e+00  1.00000000e+00\n\n", "fields"),
    (" time            vref   vbg    vref\n 0.0e+00 1.0e+00 2.0e+00 3.0e+00\n", "repeated"),
    (" time            vref   time\n 0.0e+00 1.0e+00 0.0e+00\n", "wr_singlescale"),
])
def test_reader_refuses(tmp_path, text, message):
    (tmp_path / "bad.dat").write_text(text)
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_wrdata(tmp_path / "bad.dat")


def test_reader_missing_file_and_column(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.read_wrdata(tmp_path / "none.dat")
    write_wrdata(tmp_path / "a.dat", "time", [0, 1], [("vref", [1, 2])])
    with pytest.raises(measure.MeasureError, match="no column 'vbg'"):
        measure.read_wrdata(tmp_path / "a.dat").real("vbg")


@pytest.fixture(scope="module")
def ngspice_files(tmp_path_factory):
    folder = tmp_path_factory.mktemp("wrdata")
    ngspice(CASES / "wrdata_format.sp", folder)
    return folder


def test_reader_on_ngspice_output(ngspice_files):
    op = measure.read_op(ngspice_files)
    assert op == pytest.approx({"vref": 2.0, "vbg": 1.2, "vbg_raw": 1.04}, rel=1e-7)

    tran = measure.read_wrdata(ngspice_files / "tran.dat")
    tran.expect_scale("time")
    assert tran.scale[-1] == pytest.approx(20e-6)
    assert np.allclose(tran.real("vref"), 2.0)

    ac = measure.read_wrdata(ngspice_files / "psrr.dat")
    ac.expect_scale("frequency")
    pole = 1 / (2 * math.pi * 23.873241e-9 * 1000 * 2000 / 3000)
    expected = (2 / 3) / (1 + 1j * ac.scale / pole)
    assert np.allclose(ac.complex("vref"), expected, rtol=1e-6)

    noise = measure.read_wrdata(ngspice_files / "noise.dat")
    noise.expect_scale("frequency")
    assert noise.real("onoise_spectrum")[0] == pytest.approx(
        math.sqrt(4 * BOLTZMANN * 300.15 * 2000 / 3), rel=1e-4)

    tc = measure.read_wrdata(ngspice_files / "tc.dat")
    tc.expect_scale("temperature")
    assert tc.scale[0] == -20 and tc.scale[-1] == 85


def test_ngspice_benches_end_to_end(ngspice_files):
    result, figures = run("op", ngspice_files, rsel=1)
    assert result.returncode == 0
    assert figures == [("vbg_raw", 1.04), ("vbg", 1.2), ("vref", 2.0)]

    # psrr: one pole at 10 kHz on a 2/3 divider
    result, figures = run("psrr", ngspice_files, rsel=1)
    assert values(figures, "psrr_10k_db") == pytest.approx(
        [-20 * math.log10(2 / 3 / math.sqrt(2))], abs=0.01)
    assert values(figures, "psrr_vbg_raw_10k_db") == pytest.approx(
        [-20 * math.log10(1.04 / 3 / math.sqrt(2))], abs=0.01)
    assert values(figures, "psrr_100k_db") == pytest.approx(
        [-20 * math.log10(2 / 3 / math.sqrt(101))], abs=0.01)
    assert values(figures, "psrr_1m_db") == pytest.approx(
        [-20 * math.log10(2 / 3 / math.sqrt(10001))], abs=0.01)

    # noise: 4kTR through the same pole, integrated in closed form
    result, figures = run("noise", ngspice_files)
    white = 4 * BOLTZMANN * 300.15 * 2000 / 3
    assert values(figures, "vn_100k_nv") == pytest.approx(
        [math.sqrt(white / (1 + 100)) * 1e9], rel=1e-3)
    band = white * 1e4 * (math.atan(100) - math.atan(0.01))
    assert values(figures, "vn_int_uv") == pytest.approx([math.sqrt(band) * 1e6], rel=1e-3)
    assert values(figures, "share_100k_bench_pct") == [100.0]

    # tc: bottom resistor with tc1 = 1e-3
    result, figures = run("tc", ngspice_files, rsel=1)
    temp = np.arange(-20, 86, 5.0)
    bottom = 1040 * (1 + 1e-3 * (temp - 27))
    vref = 3 * (800 + 160 + bottom) / (1000 + 800 + 160 + bottom)
    expected = (vref.max() - vref.min()) / (vref.mean() * 105) * 1e6
    assert values(figures, "tc_ppm") == pytest.approx([expected], rel=1e-4)
    assert values(figures, "vref") == pytest.approx([vref[9]], rel=1e-6)  # 25 C


# AVERAGES AND SETTLING

def test_window_mean_is_by_time():
    t = np.concatenate((np.linspace(0, 1, 1001), np.linspace(1.1, 3, 20)))
    y = 2 * t + 1
    assert measure.window_mean(t, y, 0.25, 2.95) == pytest.approx(2 * 1.6 + 1)
    assert np.mean(y[(t >= 0.25) & (t <= 2.95)]) != pytest.approx(2 * 1.6 + 1, rel=0.05)


@pytest.mark.parametrize("start, final", [(0.0, 1.5), (2.0, 1.5), (1.5, 2.0)])
def test_settle_exponential(start, final):
    tau = 2e-6
    edge = 10e-6
    t = np.linspace(0, 60e-6, 30001)
    y = np.where(t < edge, start, final + (start - final) * np.exp(-(t - edge) / tau))
    band = 1e-3
    expected = tau * math.log(abs(start - final) / (band * final))
    assert measure.settle_time(t, y, edge, 60e-6, final, band) == pytest.approx(expected,
                                                                                 rel=1e-3)
    if start == 0.0:
        assert expected == pytest.approx(6.9078 * tau, rel=1e-4)
        one_percent = measure.settle_time(t, y, edge, 60e-6, final, 1e-2)
        assert one_percent == pytest.approx(math.log(100) * tau, rel=1e-3)


def ringing(first, last):
    """Step to 1.0 with an early and a late excursion, in us."""
    t = np.array([0, 1, 2, 3, 4, 5, 6, 7, 8, 20]) * 1e-6
    y = np.array([0, 0, 1.0, 1.0 + first, 1.0, 1.0, 1.0 + last, 1.0, 1.0, 1.0])
    return t, y


def test_settle_ringing_takes_last_exit():
    # big overshoot first, small undershoot last: leaves the 1% band below at 6 us
    t, y = ringing(+0.05, -0.02)
    assert measure.settle_time(t, y, 1e-6, 20e-6, 1.0, 0.01) == pytest.approx(5.5e-6)

    # undershoot first, overshoot last
    t, y = ringing(-0.05, +0.04)
    assert measure.settle_time(t, y, 1e-6, 20e-6, 1.0, 0.01) == pytest.approx(5.75e-6)

    # first excursion only
    t, y = ringing(+0.04, 0.0)
    assert measure.settle_time(t, y, 1e-6, 20e-6, 1.0, 0.01) == pytest.approx(2.75e-6)


def test_settle_never_and_always():
    t = np.linspace(0, 10e-6, 101)
    assert measure.settle_time(t, 1 + 0.1 * np.sin(t * 1e6), 1e-6, 10e-6, 1.0, 1e-3) is None
    assert measure.settle_time(t, np.ones_like(t), 1e-6, 10e-6, 1.0, 1e-3) == 0.0


# BOX TC

TEMPS = np.arange(-20, 86, 5.0)


@pytest.mark.parametrize("slope", [20e-6, -20e-6])
def test_box_tc_line(slope):
    v = 1.5 * (1 + slope * (TEMPS - 32.5))
    assert measure.box_tc(TEMPS, v) == pytest.approx(20.0, rel=1e-9)


@pytest.mark.parametrize("curvature", [1e-6, -1e-6])
def test_box_tc_parabola(curvature):
    # vertex at 30 C: opening down puts the max before the min, opening up the reverse
    v = 2.0 * (1 + curvature * (TEMPS - 30) ** 2)
    mean = 2.0 * (1 + curvature * 1012.5)
    expected = 2.0 * 1e-6 * 3025 / (mean * 105) * 1e6
    assert measure.box_tc(TEMPS, v) == pytest.approx(expected, rel=1e-9)


# NOISE

def test_noise_flat():
    f = np.logspace(1.1, 7.1, 31)
    density = np.full_like(f, 10e-9)
    assert measure.integrated_noise(f, density, 100, 1e6) == pytest.approx(
        10e-9 * math.sqrt(1e6 - 100), rel=1e-9)


def test_noise_flicker():
    f = np.logspace(1.1, 7.1, 31)
    density = 1e-6 / np.sqrt(f)
    assert measure.integrated_noise(f, density, 100, 1e6) == pytest.approx(
        1e-6 * math.sqrt(math.log(1e4)), rel=1e-9)


def test_noise_outside_sweep_fails():
    f = np.logspace(2.5, 7, 20)
    with pytest.raises(measure.MeasureError):
        measure.integrated_noise(f, np.full_like(f, 1e-9), 100, 1e6)
    with pytest.raises(measure.MeasureError):
        measure.loglog_at(f, np.full_like(f, 1e-9), 1e8)


def test_spot_noise_loglog():
    f = np.array([1e3, 3e4, 3e5, 1e7])
    density = 1e-6 / np.sqrt(f)
    assert measure.loglog_at(f, density, 1e5) == pytest.approx(1e-6 / math.sqrt(1e5), rel=1e-9)
    linear = np.interp(1e5, f, density)
    assert linear != pytest.approx(1e-6 / math.sqrt(1e5), rel=0.05)


# PSRR

def test_db_at_log_axis():
    f = np.array([1e3, 7e3, 2e4, 1e5])
    h = 1e-4 * f / 1e3 * np.exp(1j * 0.3)
    assert measure.db_at(f, h, 1e4) == pytest.approx(-60.0, abs=1e-9)


def test_psrr_sign_and_guard(tmp_path):
    f = np.logspace(2, 6, 21)
    write_wrdata(tmp_path / "psrr.dat", "frequency", f,
                 [("vref", np.full(21, 1e-3 + 0j)), ("vbg_raw", np.full(21, 1e-2j))])
    write_op(tmp_path, vref=1.5)
    result, figures = run("psrr", tmp_path, rsel=0)
    assert result.returncode == 0
    assert values(figures, "psrr_10k_db") == pytest.approx([60.0])
    assert values(figures, "psrr_vbg_raw_10k_db") == pytest.approx([40.0])

    write_op(tmp_path, vref=1.5)
    result, figures = run("psrr", tmp_path, rsel=1)
    assert result.returncode == 0
    assert values(figures, "psrr_10k_db") == []
    assert values(figures, "psrr_100k_db") == [] and values(figures, "psrr_1m_db") == []
    assert values(figures, "vref") == [1.5]


def test_psrr_spots(tmp_path):
    # rejection falling 20 dB a decade from 80 dB at 10 kHz, on a grid that misses each spot
    f = np.logspace(2, 7.05, 37)
    h = 1e-4 * f / 1e4 * np.exp(1j * (0.5 + f / 1e7))
    write_wrdata(tmp_path / "psrr.dat", "frequency", f, [("vref", h)])
    write_op(tmp_path, vref=2.0)
    result, figures = run("psrr", tmp_path, rsel=1)
    assert result.returncode == 0, result.stderr
    assert values(figures, "psrr_10k_db") == pytest.approx([80.0], abs=1e-6)
    assert values(figures, "psrr_100k_db") == pytest.approx([60.0], abs=1e-6)
    assert values(figures, "psrr_1m_db") == pytest.approx([40.0], abs=1e-6)
    assert values(figures, "psrr_vbg_raw_10k_db") == []


def test_psrr_short_sweep_fails(tmp_path):
    f = np.logspace(2, 5.7, 38)
    write_wrdata(tmp_path / "psrr.dat", "frequency", f, [("vref", np.full(38, 1e-3 + 0j))])
    write_op(tmp_path, vref=2.0)
    result, figures = run("psrr", tmp_path, rsel=1)
    assert result.returncode != 0 and "outside the sweep" in result.stderr and figures == []


def test_psrr_garbled_line_fails(tmp_path):
    f = np.logspace(2, 7, 51)
    write_wrdata(tmp_path / "psrr.dat", "frequency", f, [("vref", np.full(51, 1e-3 + 0j))])
    lines = (tmp_path / "psrr.dat").read_text().splitlines()
    lines[41] = lines[41].replace("e-03", "e-0x", 1)
    (tmp_path / "psrr.dat").write_text("\n".join(lines) + "\n")
    write_op(tmp_path, vref=2.0)
    result, figures = run("psrr", tmp_path, rsel=1)
    assert result.returncode != 0 and "psrr.dat:42" in result.stderr and figures == []


def test_psrr_real_column_fails(tmp_path):
    f = np.logspace(2, 6, 21)
    write_wrdata(tmp_path / "psrr.dat", "frequency", f, [("vref", np.full(21, 1e-3))])
    write_op(tmp_path)
    result, figures = run("psrr", tmp_path, rsel=1)
    assert result.returncode != 0 and "complex" in result.stderr and figures == []


# PHASE MARGIN

def two_pole(f, gain, first, second):
    return gain / ((1 + 1j * f / first) * (1 + 1j * f / second))


def test_phase_margin_two_pole():
    gain, first, second = 1000.0, 100.0, 100e3
    f = np.logspace(0, 8, 801)
    # |T| = 1 solved as a quadratic in f^2
    a = 1 / (first * second) ** 2
    b = 1 / first ** 2 + 1 / second ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * (1 - gain ** 2))) / (2 * a))
    margin = 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))
    measured, crossing = measure.phase_margin(f, two_pole(f, gain, first, second))
    assert measured == pytest.approx(margin, abs=0.05)
    assert crossing == pytest.approx(unity, rel=2e-3)
    assert 45 < margin < 60


def test_phase_margin_negative():
    gain, pole = 100.0, 1e3
    f = np.logspace(0, 6, 1201)
    loop = gain / (1 + 1j * f / pole) ** 3
    unity = pole * math.sqrt(gain ** (2 / 3) - 1)
    margin = 180 - 3 * math.degrees(math.atan(unity / pole))
    measured, crossing = measure.phase_margin(f, loop)
    assert margin == pytest.approx(-52.7, abs=0.1)
    assert measured == pytest.approx(margin, abs=0.05)


@pytest.mark.parametrize("phases, expected", [((-100, -150), 80), ((-150, -100), 30)])
def test_phase_margin_first_crossing(phases, expected):
    # unity at 3.16 Hz and again at 316 Hz, each with its own phase
    f = np.logspace(0, 4, 401)
    magnitude = 10 ** np.interp(np.log10(f), [0, 1, 2, 3, 4], [1, -1, 1, -1, -1])
    phase = np.where(f < 2, 0, np.where(f < 100, phases[0], phases[1]))
    margin, crossing = measure.phase_margin(f, magnitude * np.exp(1j * np.radians(phase)))
    assert margin == pytest.approx(expected)
    assert crossing == pytest.approx(math.sqrt(10), rel=1e-6)


def test_phase_margin_no_crossing_fails():
    f = np.logspace(0, 3, 31)
    with pytest.raises(measure.MeasureError, match="never crosses"):
        measure.phase_margin(f, two_pole(f, 1000.0, 1e4, 1e5))
    with pytest.raises(measure.MeasureError, match="below unity"):
        measure.phase_margin(f, two_pole(f, 0.5, 1e1, 1e5))
    with pytest.raises(measure.MeasureError, match="not positive"):
        measure.phase_margin(f, -two_pole(f, 1000.0, 1e1, 1e5))


# TIAN PROBE ON IDEAL ELEMENTS

def analytic_loop(f):
    # gm into ro || co, rfb to the break, rin || cin on the far side
    s = 2j * np.pi * f
    output = 1 / 100e3 + s * 50e-12
    load = 1 / 100e3 + s * 2e-12
    return 1e-3 / (load + output + 50e3 * output * load)


def test_tian_probe_ngspice(tmp_path):
    ngspice(CASES / "tian_loop.sp", tmp_path)
    write_op(tmp_path, vref=2.0)

    low, high = 1e5, 1e8
    for _ in range(100):
        middle = math.sqrt(low * high)
        if abs(analytic_loop(middle)) > 1:
            low = middle
        else:
            high = middle
    unity = math.sqrt(low * high)
    margin = 180 + math.degrees(np.angle(analytic_loop(unity)))
    assert margin == pytest.approx(56.70, abs=0.05)

    result, figures = run("loop", tmp_path, rsel=1)
    assert result.returncode == 0, result.stderr
    assert values(figures, "pm_deg") == pytest.approx([margin], abs=1.0)
    assert values(figures, "ugf_hz") == pytest.approx([unity], rel=0.01)

    # The two sides of the break are comparable here, so voltage injection alone reads wrong.
    voltage_run = measure.read_wrdata(tmp_path / "loop_v.dat")
    single = -voltage_run.complex("v_return") / voltage_run.complex("v_forward")
    single_margin, _ = measure.phase_margin(voltage_run.scale, single)
    assert abs(single_margin - margin) > 20


def write_loop(folder, f, loop):
    # equal voltage and current gains X give T = (X - 1) / 2
    gain = 2 * loop + 1
    write_wrdata(folder / "loop_v.dat", "frequency", f,
                 [("v_return", -gain / (1 + gain)), ("v_forward", 1 / (1 + gain))])
    write_wrdata(folder / "loop_i.dat", "frequency", f, [("i_forward", 1 / (1 + gain))])


def test_loop_guard_and_failures(tmp_path):
    f = np.logspace(0, 8, 401)
    loop = two_pole(f, 1000.0, 100.0, 100e3)
    write_loop(tmp_path, f, loop)
    write_op(tmp_path, vref=2.0)
    result, figures = run("loop", tmp_path, rsel=1)
    assert result.returncode == 0, result.stderr
    margin, unity = measure.phase_margin(f, loop)
    assert values(figures, "pm_deg") == pytest.approx([margin], abs=1e-4)
    assert values(figures, "ugf_hz") == pytest.approx([unity], rel=1e-5)

    write_op(tmp_path, vref=0.3)
    result, figures = run("loop", tmp_path, rsel=1)
    assert result.returncode == 0 and values(figures, "pm_deg") == []

    write_op(tmp_path, vref=2.0)
    write_loop(tmp_path, f, np.full(len(f), 3 + 0j))
    result, figures = run("loop", tmp_path, rsel=1)
    assert result.returncode != 0 and "never crosses" in result.stderr and figures == []

    write_loop(tmp_path, f, loop)
    write_wrdata(tmp_path / "loop_i.dat", "frequency", f[:-1], [("i_forward", loop[:-1])])
    result, figures = run("loop", tmp_path, rsel=1)
    assert result.returncode != 0 and "frequency" in result.stderr and figures == []


# FUNCTION BENCH

def function_wave(rsel, scale=1.0):
    """Transient on the bench schedule with known time constants, non-uniform in time."""
    target = measure.TARGETS[rsel] * scale
    other = measure.TARGETS[1 - rsel] * scale
    levels = {"start": target * 1.002, "other": other * 0.997,
              "back": target * 1.0015, "restart": target * 1.001}
    taus = {"start": 5e-6, "other": 1e-6, "back": 2e-6, "restart": 8e-6}

    edges = [0, 10e-6, 200e-6, 230e-6, 260e-6, 280e-6, 450e-6]
    t = []
    for begin, end in zip(edges[:-1], edges[1:]):
        t.append(np.arange(begin, min(begin + 60e-6, end), 0.01e-6))
        t.append(np.arange(begin + 60e-6, end, 0.7e-6))
    t = np.unique(np.concatenate(t + [[450e-6]]))

    v = np.zeros_like(t)
    level = 0.0
    for name, begin, end in [("start", 10e-6, 200e-6), ("other", 200e-6, 230e-6),
                             ("back", 230e-6, 260e-6), ("off", 260e-6, 280e-6),
                             ("restart", 280e-6, 451e-6)]:
        final = levels.get(name, 0.0)
        tau = taus.get(name, 0.5e-6)
        span = (t >= begin) & (t < end)
        v[span] = final + (level - final) * np.exp(-(t[span] - begin) / tau)
        level = final + (level - final) * math.exp(-(end - begin) / tau)
    # a ramp whose time average over 150 to 200 us is 120 uA
    idd = 100e-6 + 40e-6 * (t - 150e-6) / 50e-6
    return t, v, idd, levels, taus


@pytest.mark.parametrize("rsel", [0, 1])
def test_function_figures(tmp_path, rsel):
    t, v, idd, levels, taus = function_wave(rsel)
    write_wrdata(tmp_path / "function.dat", "time", t,
                 [("vref", v), ("idd", idd)])
    result, figures = run("function", tmp_path, rsel=rsel)
    assert result.returncode == 0, result.stderr

    assert values(figures, "vref_error_pct") == pytest.approx([0.2, 0.3, 0.1], rel=1e-4)
    assert values(figures, "vref") == pytest.approx([levels["start"]], rel=1e-6)
    assert values(figures, "idd_ua") == pytest.approx([120.0], rel=1e-6)

    start = taus["start"] * math.log(100)
    restart = taus["restart"] * math.log(100)
    assert values(figures, "t_start_us") == pytest.approx([start * 1e6, restart * 1e6],
                                                          rel=2e-3)
    step = levels["other"] - levels["start"]
    switch = taus["other"] * math.log(abs(step) / (1e-3 * levels["other"]))
    step = levels["back"] - levels["other"]
    back = taus["back"] * math.log(abs(step) / (1e-3 * levels["back"]))
    assert values(figures, "settle_us") == pytest.approx([switch * 1e6, back * 1e6], rel=2e-3)


def test_function_guard(tmp_path):
    t, v, idd, _, _ = function_wave(0, scale=0.8)
    write_wrdata(tmp_path / "function.dat", "time", t,
                 [("vref", v), ("idd", idd)])
    result, figures = run("function", tmp_path, rsel=0, env_dir=True)
    assert result.returncode == 0, result.stderr
    names = {name for name, _ in figures}
    assert names == {"vref", "vref_error_pct", "t_start_us", "settle_us"}
    assert len(values(figures, "vref_error_pct")) == 3
    assert "idd_ua left out" in result.stderr

    # off target, so each event is given its whole window
    assert values(figures, "t_start_us") == pytest.approx([190.0, 170.0])
    assert values(figures, "settle_us") == pytest.approx([30.0, 30.0])


def test_function_event_that_never_settles(tmp_path):
    t, v, idd, levels, _ = function_wave(1)
    # VREF drifting away by 2% over the last 5 us of the start window
    creep = (t > 195e-6) & (t <= 200e-6)
    v = v.copy()
    v[creep] += 0.02 * levels["start"] * (t[creep] - 195e-6) / 5e-6
    write_wrdata(tmp_path / "function.dat", "time", t,
                 [("vref", v), ("idd", idd)])
    result, figures = run("function", tmp_path, rsel=1)
    assert result.returncode == 0, result.stderr
    starts = values(figures, "t_start_us")
    assert len(starts) == 2 and starts[0] == pytest.approx(190.0)
    assert starts[1] < 100
    assert "still outside the band at 200 us" in result.stderr


def test_function_short_transient_fails(tmp_path):
    t, v, idd, _, _ = function_wave(0)
    keep = t <= 300e-6
    write_wrdata(tmp_path / "function.dat", "time", t[keep],
                 [("vref", v[keep]), ("idd", idd[keep])])
    result, figures = run("function", tmp_path, rsel=0)
    assert result.returncode != 0 and figures == []


def test_function_first_sample(tmp_path):
    t, v, idd, _, _ = function_wave(1)
    columns = lambda keep: [("vref", v[keep]), ("idd", idd[keep])]
    keep = t >= 0.2e-9
    write_wrdata(tmp_path / "function.dat", "time", t[keep], columns(keep))
    result, figures = run("function", tmp_path, rsel=1)
    assert result.returncode == 0 and len(values(figures, "t_start_us")) == 2

    keep = t >= 5e-6
    write_wrdata(tmp_path / "function.dat", "time", t[keep], columns(keep))
    result, figures = run("function", tmp_path, rsel=1)
    assert result.returncode != 0 and figures == []


# RESTART BENCH

def restart_wave(rsel, taus, scale=1.0):
    """VREF recovering exponentially after each disturbance of the restart schedule."""
    target = measure.TARGETS[rsel] * scale
    t = np.unique(np.concatenate([np.arange(0, 1670e-6, 0.05e-6), [1670e-6]]))
    v = np.full_like(t, target)
    v[t < 10e-6] = 0.0
    for (edge, _), tau, start in zip(measure.RESTART_EVENTS, taus, (0.0, 0.0, 0.8 * target)):
        after = t >= edge
        v[after] = target + (start - target) * np.exp(-(t[after] - edge) / tau)
    return t, v


@pytest.mark.parametrize("taus", [(3e-6, 8e-6, 12e-6), (12e-6, 8e-6, 3e-6)])
def test_restart_figures_in_order(tmp_path, taus):
    t, v = restart_wave(1, taus)
    write_wrdata(tmp_path / "restart.dat", "time", t, [("vref", v)])
    result, figures = run("restart", tmp_path, rsel=1)
    assert result.returncode == 0, result.stderr
    expected = [tau * math.log(100) * 1e6 for tau in taus[:2]]
    expected.append(taus[2] * math.log(20) * 1e6)
    assert values(figures, "t_restart_us") == pytest.approx(expected, rel=2e-3)


def test_restart_windows_exceed_the_row():
    for edge, (_, stop) in measure.RESTART_EVENTS:
        assert stop - edge > 150e-6


def test_restart_guard_and_short_run(tmp_path):
    t, v = restart_wave(0, (3e-6, 3e-6, 3e-6), scale=0.9)
    write_wrdata(tmp_path / "restart.dat", "time", t, [("vref", v)])
    result, figures = run("restart", tmp_path, rsel=0)
    assert result.returncode == 0, result.stderr
    windows = [(stop - edge) * 1e6 for edge, (_, stop) in measure.RESTART_EVENTS]
    assert values(figures, "t_restart_us") == pytest.approx(windows)
    assert "settles at" in result.stderr

    keep = t < 1500e-6
    write_wrdata(tmp_path / "restart.dat", "time", t[keep], [("vref", v[keep])])
    result, figures = run("restart", tmp_path, rsel=0)
    assert result.returncode != 0 and figures == []


def test_restart_slow_event_is_not_dropped(tmp_path):
    # the 1 ms power-down recovers with a 60 us time constant, past its window
    t, v = restart_wave(1, (3e-6, 60e-6, 3e-6))
    write_wrdata(tmp_path / "restart.dat", "time", t, [("vref", v)])
    result, figures = run("restart", tmp_path, rsel=1)
    restarts = values(figures, "t_restart_us")
    assert len(restarts) == 3
    edge, (_, stop) = measure.RESTART_EVENTS[1]
    assert restarts[1] == pytest.approx((stop - edge) * 1e6)
    assert restarts[0] < 20 and restarts[2] < 20


def test_dip_overshoot_known_peak(tmp_path):
    # 3% over 2.0 V, 30 us after the dip, then back to the target
    t, v = restart_wave(1, (3e-6, 3e-6, 3e-6))
    bump = 0.06 * np.exp(-((t - 1525.1e-6) / 2e-6) ** 2)
    write_wrdata(tmp_path / "restart.dat", "time", t, [("vref", v + bump)])
    result, figures = run("restart", tmp_path, rsel=1)
    assert result.returncode == 0, result.stderr
    assert values(figures, "dip_overshoot_pct") == pytest.approx([3.0], abs=0.01)

    # a peak while VDD is still rising is the dip's too
    bump = 0.116 * np.exp(-((t - 1495.05e-6) / 20e-9) ** 2)
    write_wrdata(tmp_path / "restart.dat", "time", t, [("vref", v + bump)])
    result, figures = run("restart", tmp_path, rsel=1)
    assert values(figures, "dip_overshoot_pct") == pytest.approx([5.8], abs=0.01)

    # a bump before the dip is not the dip's
    bump = 0.06 * np.exp(-((t - 1400e-6) / 2e-6) ** 2)
    write_wrdata(tmp_path / "restart.dat", "time", t, [("vref", v + bump)])
    result, figures = run("restart", tmp_path, rsel=1)
    assert values(figures, "dip_overshoot_pct") == pytest.approx([0.0], abs=1e-3)


# OVERSHOOT BENCH

def overshoot_wave(peak, delay=2e-6):
    """VREF at 1.5 V, stepping to 2.0 V at the RSEL edge with a Gaussian bump of peak volts."""
    t = np.unique(np.concatenate([np.arange(0, 180e-6, 0.02e-6), [180e-6]]))
    v = np.where(t < measure.OVERSHOOT_EDGE, 1.5, 2.0)
    v = v + peak * np.exp(-((t - measure.OVERSHOOT_EDGE - delay) / 0.5e-6) ** 2)
    return t, v


@pytest.mark.parametrize("peak", [0.02, 0.2])
def test_overshoot_known_answer(tmp_path, peak):
    t, v = overshoot_wave(peak)
    write_wrdata(tmp_path / "overshoot.dat", "time", t, [("vref", v)])
    result, figures = run("overshoot", tmp_path)
    assert result.returncode == 0, result.stderr
    assert values(figures, "vref") == pytest.approx([2.0], abs=1e-6)
    assert values(figures, "overshoot_pct") == pytest.approx([peak / 2.0 * 100], rel=1e-3)


def test_overshoot_reads_after_the_edge_only(tmp_path):
    # a spike before the edge is not counted, an undershoot reads below zero
    t, v = overshoot_wave(-0.1)
    v = v + 0.3 * np.exp(-((t - 100e-6) / 0.5e-6) ** 2)
    write_wrdata(tmp_path / "overshoot.dat", "time", t, [("vref", v)])
    result, figures = run("overshoot", tmp_path)
    assert result.returncode == 0, result.stderr
    assert values(figures, "overshoot_pct") == pytest.approx([0.0], abs=1e-6)


def test_overshoot_bad_inputs(tmp_path):
    t, v = overshoot_wave(0.02)
    keep = t < 170e-6
    write_wrdata(tmp_path / "overshoot.dat", "time", t[keep], [("vref", v[keep])])
    result, figures = run("overshoot", tmp_path)
    assert result.returncode != 0 and figures == []

    (tmp_path / "overshoot.dat").write_text(" time  vref\n 0.0 garbled\n")
    result, figures = run("overshoot", tmp_path)
    assert result.returncode != 0 and figures == []

    (tmp_path / "overshoot.dat").unlink()
    result, figures = run("overshoot", tmp_path)
    assert result.returncode != 0 and figures == []

    # stuck in the 1.5 V range: no figure, and the note says why
    write_wrdata(tmp_path / "overshoot.dat", "time", t, [("vref", np.full_like(t, 1.5))])
    result, figures = run("overshoot", tmp_path)
    assert values(figures, "overshoot_pct") == [] and "settles at" in result.stderr


# TC, OP AND NOISE GUARDS

def test_tc_nearest_point_and_guard(tmp_path):
    temp = np.array([-20, 0, 25, 30, 60, 85.0])
    vref = np.array([1.49, 1.495, 1.5, 1.502, 1.501, 1.497])
    write_wrdata(tmp_path / "tc.dat", "temperature", temp,
                 [("vref", vref), ("vbg", vref / 1.438), ("vbg_raw", vref / 1.45)])
    result, figures = run("tc", tmp_path, rsel=0)
    assert values(figures, "vref") == [1.5]
    assert values(figures, "tc_ppm") == pytest.approx([0.012 / (vref.mean() * 105) * 1e6])

    result, figures = run("tc", tmp_path, rsel=1)
    assert result.returncode == 0 and values(figures, "tc_ppm") == []


def test_op_guard(tmp_path):
    write_op(tmp_path, vref=1.52)
    assert run("op", tmp_path, rsel=0)[1] == [("vbg_raw", 1.043), ("vbg", 1.2), ("vref", 1.52)]
    result, figures = run("op", tmp_path, rsel=1)
    assert result.returncode == 0 and figures == [("vbg_raw", 1.043), ("vbg", 1.2)]


def test_noise_guard(tmp_path):
    f = np.logspace(1, 7, 61)
    write_wrdata(tmp_path / "noise.dat", "frequency", f, [("onoise_spectrum", 1e-6 / np.sqrt(f))])
    write_raw(tmp_path / "noise_devices.raw", f, NOISE_DEVICES(f))
    write_op(tmp_path, vref=1.5)
    result, figures = run("noise", tmp_path, rsel=0)
    assert result.returncode == 0 and values(figures, "vn_int_uv") == []

    write_op(tmp_path, vref=2.0)
    result, figures = run("noise", tmp_path)
    assert values(figures, "vn_100k_nv") == pytest.approx([1e3 / math.sqrt(1e5)])


def shares(figures):
    return {name: value for name, value in figures if name.startswith("share_")}


def test_noise_shares_by_block(tmp_path):
    f = np.logspace(2, 6, 41)
    write_wrdata(tmp_path / "noise.dat", "frequency", f, [("onoise_spectrum", np.full_like(f, 1e-7))])
    write_raw(tmp_path / "noise_devices.raw", f, NOISE_DEVICES(f))
    write_op(tmp_path, vref=2.0)
    result, figures = run("noise", tmp_path)
    assert result.returncode == 0, result.stderr
    split = shares(figures)
    assert split["share_1k_core_pct"] == pytest.approx(50.0)
    assert split["share_1k_buffer_pct"] == pytest.approx(50.0)
    assert split["share_1k_bench_pct"] == pytest.approx(0.0)
    assert split["share_100k_core_pct"] == pytest.approx(20.0)
    assert split["share_100k_buffer_pct"] == pytest.approx(80.0)


def test_noise_shares_either_order(tmp_path):
    f = np.logspace(2, 6, 41)
    devices = NOISE_DEVICES(f)
    write_wrdata(tmp_path / "noise.dat", "frequency", f, [("onoise_spectrum", np.full_like(f, 1e-7))])
    write_op(tmp_path, vref=2.0)
    write_raw(tmp_path / "noise_devices.raw", f, devices[::-1])
    result, figures = run("noise", tmp_path)
    assert shares(figures)["share_100k_buffer_pct"] == pytest.approx(80.0)


def test_noise_shares_refuse_bad_files(tmp_path):
    f = np.logspace(2, 6, 41)
    write_wrdata(tmp_path / "noise.dat", "frequency", f, [("onoise_spectrum", np.full_like(f, 1e-7))])
    write_op(tmp_path, vref=2.0)
    result, figures = run("noise", tmp_path)
    assert result.returncode != 0 and "noise_devices.raw: missing" in result.stderr

    write_raw(tmp_path / "noise_devices.raw", f, NOISE_DEVICES(f))
    text = (tmp_path / "noise_devices.raw").read_text().splitlines()
    (tmp_path / "noise_devices.raw").write_text("\n".join(text[:-3]) + "\n")
    result, figures = run("noise", tmp_path)
    assert result.returncode != 0 and "values, expected" in result.stderr

    for name in ["onoise_n.xdut.xblocks.xmystery.xm1.nsg13_hv_pmos",
                 "onoise_n.xdut.xblocks.xperiphery.xmystery.nsg13_hv_pmos",
                 "onoise_n.xdut.xblocks.xperiphery"]:
        write_raw(tmp_path / "noise_devices.raw", f, [(name, np.ones_like(f))])
        result, figures = run("noise", tmp_path)
        assert result.returncode != 0 and "no known block" in result.stderr, name


def test_noise_shares_of_the_extracted_periphery(tmp_path):
    # flat extraction: the periphery's devices are numbered, not in leaves
    f = np.logspace(2, 6, 41)
    write_wrdata(tmp_path / "noise.dat", "frequency", f, [("onoise_spectrum", np.full_like(f, 1e-7))])
    write_op(tmp_path, vref=2.0)
    devices = [("onoise_n.xdut.xblocks.xcore.xamp.xm1.nsg13_hv_pmos", np.full_like(f, 1e-8)),
               ("onoise_n.xdut.xblocks.xperiphery.x12.nsg13_hv_pmos", np.full_like(f, 3e-8)),
               ("onoise_r.xdut.xblocks.xperiphery.x7.rhigh", np.full_like(f, 1e-8)),
               ("onoise_r.xdut.xblocks.xperiphery.rfloat3", np.full_like(f, 1e-12))]
    for order in (devices, devices[::-1]):
        write_raw(tmp_path / "noise_devices.raw", f, order)
        result, figures = run("noise", tmp_path)
        assert result.returncode == 0, result.stderr
        split = shares(figures)
        assert split["share_1k_core_pct"] == pytest.approx(100 / 11, abs=1e-3)
        assert split["share_1k_periphery_pct"] == pytest.approx(1000 / 11, abs=1e-3)


def test_core_tc_reads_vbg_raw(tmp_path):
    temp = np.arange(-20, 86, 5.0)
    vbg_raw = 1.043 + 2e-6 * (temp - 27)
    vref = np.full_like(temp, 1.5)
    write_wrdata(tmp_path / "tc.dat", "temperature", temp,
                 [("vref", vref), ("vbg", vbg_raw), ("vbg_raw", vbg_raw)])
    result, figures = run("core_tc", tmp_path)
    assert result.returncode == 0, result.stderr
    assert values(figures, "tc_ppm") == pytest.approx([2e-6 * 105 / (vbg_raw.mean() * 105) * 1e6])
    assert values(figures, "vbg_raw") == [pytest.approx(1.043 + 2e-6 * -2)]

    # VREF off target: the macro is not enabled, so no figure
    write_wrdata(tmp_path / "tc.dat", "temperature", temp,
                 [("vref", vref * 1.2), ("vbg", vbg_raw), ("vbg_raw", vbg_raw)])
    result, figures = run("core_tc", tmp_path)
    assert result.returncode == 0 and values(figures, "tc_ppm") == []


# BROKEN INPUTS ON THE COMMAND LINE

def test_missing_file_fails(tmp_path):
    result, figures = run("op", tmp_path, rsel=0)
    assert result.returncode != 0 and "missing" in result.stderr and figures == []


def test_empty_file_fails(tmp_path):
    (tmp_path / "op.dat").write_text("")
    result, figures = run("op", tmp_path, rsel=0)
    assert result.returncode != 0 and "empty" in result.stderr and figures == []


def test_garbled_line_fails(tmp_path):
    f = np.logspace(1, 7, 61)
    write_wrdata(tmp_path / "noise.dat", "frequency", f, [("onoise_spectrum", np.full(61, 1e-9))])
    lines = (tmp_path / "noise.dat").read_text().splitlines()
    lines[30] = lines[30][:20]
    (tmp_path / "noise.dat").write_text("\n".join(lines) + "\n")
    write_op(tmp_path)
    result, figures = run("noise", tmp_path)
    assert result.returncode != 0 and "noise.dat:31" in result.stderr and figures == []


def test_missing_column_fails(tmp_path):
    write_wrdata(tmp_path / "op.dat", "vdd", [3.3], [("vref", [1.5]), ("vbg", [1.2])])
    result, figures = run("op", tmp_path, rsel=0)
    assert result.returncode != 0 and "vbg_raw" in result.stderr and figures == []


def test_wrong_scale_fails(tmp_path):
    write_wrdata(tmp_path / "tc.dat", "time", [0, 1],
                 [("vref", [1.5, 1.5]), ("vbg", [1.2, 1.2]), ("vbg_raw", [1.0, 1.0])])
    result, figures = run("tc", tmp_path, rsel=0)
    assert result.returncode != 0 and "temperature" in result.stderr


@pytest.mark.parametrize("rsel", [None, "2", "nokit"])
def test_bad_rsel_fails(tmp_path, rsel):
    write_op(tmp_path)
    result, figures = run("op", tmp_path, rsel=rsel)
    assert result.returncode != 0 and "rsel" in result.stderr and figures == []


def test_no_folder_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "measure.py"), "op",
                             "--rsel", "0"], cwd=ROOT, env={"PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0 and "SIGNOFF_DIR" in result.stderr
