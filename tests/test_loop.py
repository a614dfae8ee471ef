import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import loop

FREQ = np.logspace(2, 10, 801)
ROOT = Path(__file__).resolve().parent.parent


def two_pole(gain=1e4, first=1e3, second=50e6):
    s = 1j * FREQ
    return gain / ((1 + s / first) * (1 + s / second))


def analytic_margin(gain=1e4, first=1e3, second=50e6):
    # |T| = 1 solved numerically on a fine grid
    f = np.logspace(2, 10, 2000001)
    magnitude = gain / np.sqrt((1 + (f / first) ** 2) * (1 + (f / second) ** 2))
    unity = f[np.argmin(np.abs(magnitude - 1))]
    return 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second)), unity


def test_two_pole_margin():
    margin, unity = loop.phase_margin(FREQ, two_pole())
    expected, expected_unity = analytic_margin()
    assert margin == pytest.approx(expected, abs=0.3)
    assert unity == pytest.approx(expected_unity, rel=0.01)


def test_second_pole_moves_margin():
    low, _ = loop.phase_margin(FREQ, two_pole(second=5e6))
    high, _ = loop.phase_margin(FREQ, two_pole(second=100e6))
    assert low < 45 < 70 < high


def test_tian_equals_return_ratio():
    # transconductor gm from y into x, Zo at x, Zi at y
    gm, s = 1e-3, 2j * np.pi * FREQ
    zo = 1 / (1 / 1e6 + s * 1e-12)
    zi = 1 / (1 / 1e5 + s * 5e-12)
    true = gm * zo * zi / (zo + zi)
    # voltage run: v(y) = v(x) + 1, node x: gm v(y) + v(x)/zo + v(y)/zi = 0
    v_y = 1 / (1 + zo * (gm + 1 / zi))
    v_x = v_y - 1
    # current run: 1 A into x, v(x) = v(y) = v, probe current v/zi
    v = 1 / (gm + 1 / zo + 1 / zi)
    found = loop.tian(v_x, v_y, v / zi)
    assert np.allclose(found, true, rtol=1e-9)


def test_positive_feedback_fails():
    with pytest.raises(ValueError):
        loop.phase_margin(FREQ, -two_pole())


def test_no_crossing_fails():
    with pytest.raises(ValueError):
        loop.phase_margin(FREQ[:50], two_pole())


def write(path, freq, value):
    np.savetxt(path, np.column_stack([freq, value.real, value.imag]))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_lowest_of_runs(tmp_path, capsys, order):
    runs = [two_pole(second=10e6), two_pole(second=100e6)]
    paths = []
    for k in order:
        paths.append(f"run{k}={tmp_path / f'run{k}.txt'}")
        write(tmp_path / f"run{k}.txt", FREQ, runs[k])
    loop.main(["--name", "pm_dm_deg", *paths])
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    low, _ = loop.phase_margin(FREQ, runs[0])
    assert float(lines["pm_dm_deg"]) == pytest.approx(low, abs=1e-3)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text("1e3 2.0 0.0\n1e4 oops 0.0\n")
    with pytest.raises(ValueError):
        loop.main(["--name", "pm_deg", f"p2={path}"])


def band_pass(gain, low=1e5, high=1e8, third=1e12):
    s = 1j * FREQ
    return gain * (s / low) / ((1 + s / low) * (1 + s / high) * (1 + s / third))


def test_loop_below_one_prints_peak(tmp_path, capsys):
    write(tmp_path / "p2.txt", FREQ, two_pole())
    write(tmp_path / "rst.txt", FREQ, band_pass(0.3))
    loop.main(["--name", "pm_dm_deg", "--no-loop", "rst", f"p2={tmp_path / 'p2.txt'}", f"rst={tmp_path / 'rst.txt'}"])
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(lines["pm_dm_rst_peak_db"]) == pytest.approx(20 * math.log10(0.3), abs=0.05)
    assert "pm_dm_rst_deg" not in lines
    assert float(lines["pm_dm_deg"]) == pytest.approx(loop.phase_margin(FREQ, two_pole())[0], abs=1e-3)


def test_unlisted_loop_below_one_fails(tmp_path):
    # a dead OTA in p1 leaves its loop gain below 1
    write(tmp_path / "p1.txt", FREQ, band_pass(0.3))
    write(tmp_path / "p2.txt", FREQ, two_pole())
    write(tmp_path / "rst.txt", FREQ, band_pass(0.3))
    with pytest.raises(ValueError, match="p1"):
        loop.main(["--name", "pm_dm_deg", "--no-loop", "rst", f"p1={tmp_path / 'p1.txt'}",
                   f"p2={tmp_path / 'p2.txt'}", f"rst={tmp_path / 'rst.txt'}"])


def test_unlisted_loop_below_one_exits_nonzero(tmp_path):
    write(tmp_path / "p2.txt", FREQ, two_pole())
    write(tmp_path / "rst.txt", FREQ, band_pass(0.3))
    result = subprocess.run([sys.executable, "-m", "measure.loop", "--name", "pm_dm_deg",
                             f"p2={tmp_path / 'p2.txt'}", f"rst={tmp_path / 'rst.txt'}"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "pm_dm_deg =" not in result.stdout


@pytest.mark.parametrize("order", [("p2", "rst"), ("rst", "p2")])
def test_listed_loop_that_crosses_is_judged(tmp_path, capsys, order):
    # the listed configuration crosses 1 and has the lower margin, so it sets the figure
    runs = {"p2": two_pole(second=100e6), "rst": band_pass(10, 1e5, 1e8, 5e8)}
    for label in order:
        write(tmp_path / f"{label}.txt", FREQ, runs[label])
    loop.main(["--name", "pm_dm_deg", "--no-loop", "rst", *(f"{label}={tmp_path / f'{label}.txt'}" for label in order)])
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    high, _ = loop.phase_margin(FREQ, runs["p2"])
    low, _ = loop.phase_margin(FREQ, runs["rst"])
    assert low < high
    assert float(lines["pm_dm_rst_peak_db"]) == pytest.approx(loop.peak_db(runs["rst"]), abs=1e-3)
    assert float(lines["pm_dm_rst_deg"]) == pytest.approx(low, abs=1e-3)
    assert float(lines["pm_dm_deg"]) == pytest.approx(low, abs=1e-3)


def test_no_loop_label_not_among_runs_fails(tmp_path):
    write(tmp_path / "p2.txt", FREQ, two_pole())
    write(tmp_path / "rst.txt", FREQ, band_pass(0.3))
    with pytest.raises(SystemExit):
        loop.main(["--name", "pm_dm_deg", "--no-loop", "reset", f"p2={tmp_path / 'p2.txt'}", f"rst={tmp_path / 'rst.txt'}"])


def test_band_pass_crossing_takes_lower_margin():
    # crossings of 10 s/w1 / ((1 + s/w1)(1 + s/w2)(1 + s/w3)), found on a fine grid
    f = np.logspace(2, 10, 2000001)
    poles = (1e5, 1e8, 5e8)
    magnitude = 10 * (f / poles[0]) / np.prod([np.sqrt(1 + (f / p) ** 2) for p in poles], axis=0)
    edges = np.flatnonzero(np.diff(np.sign(magnitude - 1)))
    margins = [180 - abs(90 - sum(math.degrees(math.atan(f[k] / p)) for p in poles)) for k in edges]
    margin, unity = loop.phase_margin(FREQ, band_pass(10, *poles))
    assert len(edges) == 2 and margins[1] < margins[0]
    assert margin == pytest.approx(margins[1], abs=0.3)
    assert unity == pytest.approx(f[edges[1]], rel=0.01)


def test_band_pass_positive_feedback_fails():
    with pytest.raises(ValueError):
        loop.phase_margin(FREQ, -band_pass(10))


def test_above_one_everywhere_fails(tmp_path):
    write(tmp_path / "rst.txt", FREQ, np.full(FREQ.size, 2.0 + 0j))
    with pytest.raises(ValueError):
        loop.main(["--name", "pm_deg", f"rst={tmp_path / 'rst.txt'}"])


def test_no_configuration_crosses_fails(tmp_path):
    write(tmp_path / "rst.txt", FREQ, band_pass(0.3))
    with pytest.raises(ValueError):
        loop.main(["--name", "pm_deg", f"rst={tmp_path / 'rst.txt'}"])


def test_only_listed_configuration_fails(tmp_path):
    write(tmp_path / "rst.txt", FREQ, band_pass(0.3))
    with pytest.raises(ValueError):
        loop.main(["--name", "pm_deg", "--no-loop", "rst", f"rst={tmp_path / 'rst.txt'}"])


def test_garbled_file_among_good_fails(tmp_path):
    write(tmp_path / "p2.txt", FREQ, two_pole())
    garbled = tmp_path / "rst.txt"
    garbled.write_text("1e3 0.1 0.0\n1e4 0.2\n1e5 0.1 0.0\n")
    with pytest.raises(ValueError):
        loop.main(["--name", "pm_deg", f"p2={tmp_path / 'p2.txt'}", f"rst={garbled}"])
