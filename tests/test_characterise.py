import math
import tomllib

import numpy as np
import pytest

from model import characterise, modes


# tail time constant

def exponential_step(tau, start=100e-9, step=0.8, end=600e-9):
    time = np.arange(0, end, 0.1e-9)
    value = np.where(time < start, -step / 2, step / 2 - step * np.exp(-(time - start) / tau))
    return time, value


def test_tail_constant_of_single_pole():
    time, value = exponential_step(4e-9)
    assert characterise.tail_constant(time, value, 100e-9, 600e-9) == pytest.approx(4e-9, rel=0.02)


def test_tail_constant_tells_factor_of_two():
    slow = characterise.tail_constant(*exponential_step(8e-9), 100e-9, 600e-9)
    fast = characterise.tail_constant(*exponential_step(4e-9), 100e-9, 600e-9)
    assert slow / fast == pytest.approx(2, rel=0.03)


def test_tail_that_never_settles_fails():
    time = np.arange(0, 600e-9, 0.1e-9)
    with pytest.raises(characterise.SimulationError):
        characterise.tail_constant(time, np.zeros_like(time), 100e-9, 600e-9)


# slew rate for a settling time

def settle_time(slew, step, tau, band):
    linear = slew * tau
    if step <= linear:
        return tau * math.log(step / band)
    return (step - linear) / slew + tau * math.log(linear / band)


@pytest.mark.parametrize("target", [45e-9, 70e-9, 120e-9])
def test_slew_gives_settling_time(target):
    slew = characterise.slew_for(target, 0.8, 3.3e-9, 80e-6)
    assert settle_time(slew, 0.8, 3.3e-9, 80e-6) == pytest.approx(target, rel=1e-6)


def test_slew_unlimited_when_linear_settling_is_slower():
    assert characterise.slew_for(20e-9, 0.8, 3.3e-9, 80e-6) == 1e15


# gain tables and clipping

def sweep_text(low_drop=-0.8, high_drop=0.8):
    lines = []
    for index in range(21):
        out = round(-1.0 + 0.1 * index, 3)
        gain = 66.0 if low_drop <= out <= high_drop else 30.0
        lines.append(f"gain_point {out:.3f} {gain} {out:.3f} {gain - 6}")
    return "\n".join(lines)


@pytest.mark.parametrize("low, high, clip", [(-0.8, 0.8, 0.8), (-0.6, 0.8, 0.6), (-0.8, 0.6, 0.6)])
def test_clip_is_the_lower_side(low, high, clip):
    tables = characterise.gain_tables(sweep_text(low, high))
    assert tables["CLIP1"] == pytest.approx(clip, abs=1e-9)
    assert tables["GAIN2_DB"][10] == pytest.approx(60.0)


def test_garbled_sweep_fails():
    with pytest.raises(characterise.SimulationError):
        characterise.gain_tables("gain_point 0.1 66\n" * 8)
    with pytest.raises(characterise.SimulationError):
        characterise.gain_tables("")


# reset-switch off current

def test_leak_terms_sign_and_slope():
    text = "leak_point -0.7 -2e-12 -1e-12 0 0\nleak_point 0.7 1e-12 -1e-12 3e-12 1e-12\n"
    terms = characterise.leak_terms(text)
    assert terms["LEAK1_G"] == pytest.approx(3e-12 / 1.4)
    assert terms["LEAK1_I0"] == pytest.approx(0.5e-12)
    assert terms["LEAK2_I0"] == pytest.approx(1e-12)


def test_garbled_leak_run_fails():
    with pytest.raises(characterise.SimulationError):
        characterise.leak_terms("leak_point -0.7 1e-12\n")


# capacitor ratios

def test_ratios_of_the_integrators():
    ratios = characterise.capacitors()
    assert ratios["A1"] == pytest.approx(0.25)
    assert ratios["B1"] == pytest.approx(0.1875)
    assert ratios["A2"] == pytest.approx(0.5)
    assert ratios["B2"] == pytest.approx(0.25)
    assert ratios["B2"] == pytest.approx(2 * ratios["A1"] * ratios["A2"])


def test_extra_unit_moves_the_ratio(tmp_path):
    netlist = tmp_path / "int.spice"
    netlist.write_text(".subckt net topp botsp sump outp\n"
                       "xa topp botsp sky130_fd_pr__cap_mim_m3_1 w=5 l=5\n"
                       "xb topp botsp sky130_fd_pr__cap_mim_m3_1 w=5 l=5\n"
                       "xc topp botsp sky130_fd_pr__cap_mim_m3_1 w=5 l=5\n"
                       "xd sump outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=4\n"
                       ".ends net\n")
    cs = characterise.capacitor_area(netlist, "net", ("topp", "botsp"))
    ci = characterise.capacitor_area(netlist, "net", ("outp", "sump"))
    assert cs / ci == pytest.approx(0.75)
    with pytest.raises(ValueError):
        characterise.capacitor_area(netlist, "net", ("topp", "botdp"))


def transfer_text(a1=0.2501, b1=0.1876, a2=0.501, b2=0.2501):
    return f"a1 = {a1}\nb1 = {b1}\na2 = {a2}\nb2 = {b2}\n"


def test_charge_ratios_read_each_figure():
    ratios = characterise.charge_ratios(transfer_text())
    assert ratios == {"A1": 0.2501, "B1": 0.1876, "A2": 0.501, "B2": 0.2501}


@pytest.mark.parametrize("text", ["", transfer_text().replace("b1", "c1"), transfer_text(b1=0.2502),
                                  transfer_text(a2=-0.5), transfer_text(a1="nan")])
def test_missing_or_garbled_ratios_fail(text):
    with pytest.raises((characterise.SimulationError, ValueError)):
        characterise.charge_ratios(text)


# summing-node parasitics

RATIOS = {"A1": 0.25, "A2": 0.5, "B2": 0.25}


def sumcap_text(total1, ci1, total2, ci2):
    return f"sumcap_point {total1} {ci1} {total2} {ci2}\n"


def test_parasitic_is_what_the_capacitors_leave():
    # 6 pF of Ci1 with 1.5 pF of Cs1 and 0.3 pF more; 0.4 pF of Ci2 with 0.3 pF of Cs2 and Cd2 and 20 fF more
    terms = characterise.summing_parasitics(sumcap_text(7.8e-12, 6e-12, 0.72e-12, 0.4e-12), RATIOS)
    assert terms["cp1"] == pytest.approx(0.3e-12)
    assert terms["AP1"] == pytest.approx(0.05)
    assert terms["cp2"] == pytest.approx(20e-15)
    assert terms["AP2"] == pytest.approx(0.05)


def test_parasitic_tells_the_integrators_apart():
    first = characterise.summing_parasitics(sumcap_text(8.1e-12, 6e-12, 0.72e-12, 0.4e-12), RATIOS)
    second = characterise.summing_parasitics(sumcap_text(7.8e-12, 6e-12, 0.74e-12, 0.4e-12), RATIOS)
    assert first["AP1"] == pytest.approx(2 * second["AP1"])
    assert second["AP2"] == pytest.approx(2 * first["AP2"])


@pytest.mark.parametrize("text", ["", "sumcap_point 1e-12 2e-12\n", sumcap_text(7.5e-12, 6e-12, 0.72e-12, 0.4e-12),
                                  sumcap_text(7.8e-12, 0, 0.72e-12, 0.4e-12)])
def test_garbled_or_short_summing_run_fails(text):
    with pytest.raises(characterise.SimulationError):
        characterise.summing_parasitics(text, RATIOS)


# deck preparation

def test_prepare_leaves_out_listed_cells(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ota1 a b\n.ends ota1\n.subckt tgate a b\n.ends tgate\n")
    deck = characterise.prepare(characterise.ROOT / "benches/settle.sp", tmp_path, "header.spice", netlist)
    text = deck.read_text()
    assert text.splitlines()[0].startswith("First integrator settling")
    assert ".include header.spice" in text and f".include {netlist}" in text
    assert "ota1.spice" not in text and "tgate.spice" not in text
    # int1 and sre1 are not listed, so their schematics are written in
    assert ".subckt int1_core" in text and ".subckt sre1" in text
    settings = (tmp_path / ".spiceinit").read_text().splitlines()
    assert "set num_threads=1" in settings and "set ng_nomodcheck" in settings


# settle windows: the model's block run and the sign-off posts measure the same instants

@pytest.mark.parametrize("bench, mode", [("settle", modes.NORMAL), ("settle_hr", modes.HIGH_RESOLUTION),
                                         ("settle_lp", modes.LOW_POWER)])
def test_settle_window_matches_the_bench_list(bench, mode):
    entries = tomllib.loads((characterise.ROOT / "signoff/parts/benches.toml").read_text())["bench"]
    post = next(entry["post"] for entry in entries if entry["name"] == bench)
    words = post.split()
    start = float(words[words.index("--start") + 1])
    end = float(words[words.index("--end") + 1])
    window_start, window_end, _ = characterise.settle_window(mode)
    assert start == pytest.approx(window_start, abs=0.01e-9)
    assert end == pytest.approx(window_end, abs=0.01e-9)


def test_settle_window_is_not_the_other_modes():
    normal = characterise.settle_window(modes.NORMAL)
    high = characterise.settle_window(modes.HIGH_RESOLUTION)
    assert normal[0] - high[0] == pytest.approx(3 * 122.07e-9, abs=0.01e-9)
    assert normal[2] == pytest.approx(240e-9, abs=0.01e-9)
