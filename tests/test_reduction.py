import math

import numpy as np
import pytest

from measure import reduction


def write_step(path, tau, start=20e-9, end=600e-9, height=0.8):
    time = np.linspace(0, end, 60001)
    value = np.where(time < start, -0.4, -0.4 + height * (1 - np.exp(-(time - start) / tau)))
    np.savetxt(path, np.column_stack([time, value]))


def test_percent():
    assert reduction.reduction_pct(60e-9, 100e-9) == pytest.approx(40.0)
    assert reduction.reduction_pct(100e-9, 60e-9) == pytest.approx(-66.667, rel=1e-4)


def test_bad_times_fail():
    with pytest.raises(ValueError):
        reduction.reduction_pct(10e-9, 0.0)


def test_command_line_order(tmp_path, capsys):
    fast, slow = tmp_path / "fast.txt", tmp_path / "slow.txt"
    write_step(fast, 5e-9)
    write_step(slow, 10e-9)
    reduction.main([str(fast), str(slow), "--start", "20e-9", "--tolerance", "80e-6"])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(figures["settle_with_ns"]) == pytest.approx(5 * math.log(1e4), rel=0.01)
    assert float(figures["settle_without_ns"]) == pytest.approx(10 * math.log(1e4), rel=0.01)
    assert float(figures["reduction_pct"]) == pytest.approx(50.0, abs=0.5)

    reduction.main([str(slow), str(fast), "--start", "20e-9", "--tolerance", "80e-6"])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(figures["reduction_pct"]) == pytest.approx(-100.0, abs=1.0)


def test_missing_file_fails(tmp_path):
    write_step(tmp_path / "with.txt", 5e-9)
    with pytest.raises(FileNotFoundError):
        reduction.main([str(tmp_path / "with.txt"), str(tmp_path / "absent.txt"), "--start", "20e-9", "--tolerance", "80e-6"])


@pytest.mark.parametrize("order", [0, 1])
def test_either_record_with_the_wrong_step_fails(tmp_path, order):
    right, wrong = tmp_path / "right.txt", tmp_path / "wrong.txt"
    write_step(right, 5e-9)
    write_step(wrong, 10e-9, height=0.7)
    files = [str(right), str(wrong)] if order == 0 else [str(wrong), str(right)]
    with pytest.raises(ValueError):
        reduction.main(files + ["--start", "20e-9", "--tolerance", "80e-6", "--step", "0.8"])
