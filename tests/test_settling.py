import math

import numpy as np
import pytest

from measure import settling


def step(tau=10e-9, height=0.8, start=20e-9, end=400e-9, sign=1):
    time = np.linspace(0, end, 40001)
    value = np.where(time < start, -0.4 * sign, -0.4 * sign + sign * height * (1 - np.exp(-(time - start) / tau)))
    return time, value


def test_exponential_step():
    time, value = step()
    expected = 10e-9 * math.log(0.8 / 80e-6)
    assert settling.settling_time(time, value, 20e-9, 80e-6) == pytest.approx(expected, rel=0.01)


def test_falling_step_and_tau():
    time, value = step(tau=20e-9, sign=-1)
    assert settling.settling_time(time, value, 20e-9, 80e-6) == pytest.approx(20e-9 * math.log(1e4), rel=0.01)


def test_ringing_counts_last_exit():
    time = np.linspace(0, 1e-6, 100001)
    value = np.where(time < 0.1e-6, 0.0, 1 - np.exp(-(time - 0.1e-6) / 30e-9) * np.cos(2 * np.pi * 20e6 * (time - 0.1e-6)))
    found = settling.settling_time(time, value, 0.1e-6, 1e-3)
    assert 30e-9 * math.log(1e3) * 0.8 < found < 30e-9 * math.log(1e3) * 1.05


def test_unsettled_record_fails():
    time, value = step(tau=100e-9, end=300e-9)
    with pytest.raises(ValueError):
        settling.settling_time(time, value, 20e-9, 80e-6)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "settle.txt"
    path.write_text(" 0.0 1.0\n 1e-9 nan-ish\n")
    with pytest.raises(ValueError):
        settling.main([str(path), "--start", "0", "--tolerance", "1e-4"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        settling.main([str(tmp_path / "absent.txt"), "--start", "0", "--tolerance", "1e-4"])


def test_command_line(tmp_path, capsys):
    time, value = step()
    path = tmp_path / "settle.txt"
    np.savetxt(path, np.column_stack([time, value]))
    settling.main([str(path), "--start", "20e-9", "--tolerance", "80e-6"])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(figures["settle_ns"]) == pytest.approx(10 * math.log(1e4), rel=0.01)
    assert float(figures["step_v"]) == pytest.approx(0.8, rel=1e-3)


def test_step_size_and_sign():
    time, value = step()
    assert settling.step_size(time, value, 20e-9) == pytest.approx(0.8, rel=1e-3)
    time, value = step(sign=-1)
    assert settling.step_size(time, value, 20e-9) == pytest.approx(-0.8, rel=1e-3)


@pytest.mark.parametrize("height", [0.7, 0.4, 1.6, 0.81])
def test_wrong_step_fails(tmp_path, height):
    time, value = step(height=height)
    path = tmp_path / "settle.txt"
    np.savetxt(path, np.column_stack([time, value]))
    with pytest.raises(ValueError):
        settling.main([str(path), "--start", "20e-9", "--tolerance", "80e-6", "--step", "0.8"])


def test_step_within_one_percent_passes(tmp_path, capsys):
    time, value = step(height=0.795, sign=-1)
    path = tmp_path / "settle.txt"
    np.savetxt(path, np.column_stack([time, value]))
    settling.main([str(path), "--start", "20e-9", "--tolerance", "80e-6", "--step", "0.8"])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(figures["step_v"]) == pytest.approx(-0.795, rel=1e-3)
