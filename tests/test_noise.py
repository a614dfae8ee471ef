import numpy as np
import pytest

from measure import noise


def test_ktc_at_125c():
    # 4kT/(C OSR) with Cs1 = 2 pF, OSR 128 at 125 C: 9.27 uV at the DAC
    assert noise.ktc_noise(2e-12, 125, 128) == pytest.approx(9.27e-6, rel=0.005)
    assert noise.ktc_noise(4e-12, 125, 128) == pytest.approx(9.27e-6 / np.sqrt(2), rel=0.005)


def test_folded_white():
    assert noise.folded_white(1e-16, 64e6, 128) == pytest.approx(np.sqrt(1e-16 * np.pi / 2 * 64e6 / 128))


def test_band_of_flat_density():
    freq = np.logspace(0, 8, 81)
    density = np.full(freq.size, 10e-9)
    assert noise.band_noise(freq, density, 1, 8e3) == pytest.approx(10e-9 * np.sqrt(8e3 - 1), rel=1e-3)


def test_band_of_flicker():
    freq = np.logspace(0, 8, 81)
    density = 1e-6 / np.sqrt(freq)
    # integral of 1e-12/f from 1 to 8k is 1e-12 ln(8000)
    assert noise.band_noise(freq, density, 1, 8e3) == pytest.approx(1e-6 * np.sqrt(np.log(8e3)), rel=1e-3)


def test_white_level_is_the_floor():
    freq = np.logspace(0, 8, 81)
    density = np.sqrt(1e-16 + 1e-12 / freq)
    assert noise.white_level(freq, density, 1e6, 1e7) == pytest.approx(1e-16, rel=1e-5)


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        noise.ktc_noise(0, 125, 128)
    with pytest.raises(ValueError):
        noise.band_noise([1, 10], [1e-9, -1e-9], 1, 10)
    with pytest.raises(ValueError):
        noise.band_noise([10, 100], [1e-9, 1e-9], 1, 8e3)


def test_command_line_takes_crossover_from_loop(tmp_path, capsys):
    freq = np.logspace(0, 8, 81)
    np.savetxt(tmp_path / "inoise.txt", np.column_stack([freq, np.full(freq.size, 10e-9)]))
    # a single-pole return ratio of 1e4 with its pole at 1 kHz crosses at 10 MHz
    loop_freq = np.logspace(3, 10, 701)
    gain = 1e4 / (1 + 1j * loop_freq / 1e3)
    v_load = np.ones(loop_freq.size, dtype=complex)
    v_driver = -gain * v_load
    # a tiny probe current makes the current ratio huge, which leaves T equal to the voltage ratio
    table = np.column_stack([loop_freq, v_driver.real, v_driver.imag, loop_freq, v_load.real, v_load.imag,
                             loop_freq, np.full(loop_freq.size, 1e-12), np.zeros(loop_freq.size)])
    np.savetxt(tmp_path / "loop.txt", table)
    noise.main([str(tmp_path / "inoise.txt"), "--loop", str(tmp_path / "loop.txt"), "--temp", "125"])
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n") if " = " in line)
    assert float(lines["unity_mhz"]) == pytest.approx(10.0, rel=0.02)
    # every term is referred to the input at 4/3
    assert float(lines["vn_fold_uv"]) == pytest.approx(4 / 3 * np.sqrt(1e-16 * np.pi / 2 * 10e6 / 128) * 1e6, rel=0.03)
    assert float(lines["vn_ktc_uv"]) == pytest.approx(12.36, rel=0.005)


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        noise.main([str(tmp_path / "absent.txt"), "--unity", "1e7", "--temp", "125"])


# ota1 with one device of each group, named as Magic would, and two devices of no group (the ib
# diode and a load capacitor)
NETLIST = """.subckt ota1 vdd vss inp inn outp outn cmfb ib
X3 tail inp foldn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.3
X4 foldp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.3
X7 vdd bp foldp vdd sky130_fd_pr__pfet_01v8 w=2.8 l=1
X9 sinkn cmfb vss vss sky130_fd_pr__nfet_01v8 w=3 l=3
X10 outn bnc sinkn vss sky130_fd_pr__nfet_01v8 w=5.4 l=0.5
X12 ib ib vss vss sky130_fd_pr__nfet_01v8 w=3 l=3
X13 outp vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23
.ends
"""


def raw_file(path, freq, vectors):
    names = ["frequency", *vectors]
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {freq.size}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    lines.append("Values:")
    for point in range(freq.size):
        lines.append(f" {point}\t{freq[point]:.15e}")
        lines += [f"\t{vectors[name][point]:.15e}" for name in vectors]
    path.write_text("\n".join(lines) + "\n")


def test_groups_from_connections(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST)
    groups = noise.device_groups(tmp_path / "cells.spice")
    assert groups == {"sinks": ["x9"], "sources": ["x7"], "pair": ["x3", "x4"], "cascodes": ["x10"]}


def test_group_split_refers_each_device_through_the_gain(tmp_path):
    freq = np.logspace(0, 4, 21)
    gain = 100.0
    # input-referred densities: 20, 10, 5 and 2 nV/rtHz for the sink, the source, each pair device
    # and the cascode; 1 uV/rtHz for the ib diode (tail and bias), 3 and 4 nV/rtHz for an enhancer
    # device and one of the bias block
    vectors = {"inoise_spectrum": np.full(freq.size, 1e-9), "onoise_spectrum": np.full(freq.size, gain * 1e-9)}
    devices = (("xotan.x9", 20e-9), ("xotan.x7", 10e-9), ("xotan.x3", 5e-9), ("xotan.x4", 5e-9),
               ("xotan.x10", 2e-9), ("xotan.x12", 1e-6), ("xsren.xmnp", 3e-9), ("xnbias.xm1", 4e-9))
    for name, level in devices:
        total = f"onoise.m.{name}.msky130_fd_pr__nfet_01v8"
        vectors[total] = np.full(freq.size, gain * level)
        # a device's parts must not count twice
        vectors[f"{total}.1overf"] = np.full(freq.size, gain * level)
        vectors[f"{total}.id"] = np.full(freq.size, 1.0)
    raw_file(tmp_path / "band.raw", freq, vectors)
    (tmp_path / "cells.spice").write_text(NETLIST)
    found = noise.group_noise(noise.read_raw(tmp_path / "band.raw"), noise.device_groups(tmp_path / "cells.spice"),
                              "xotan", 1, 8e3)
    width = np.sqrt(8e3 - 1)
    assert found["sinks"] == pytest.approx(20e-9 * width, rel=1e-3)
    assert found["sources"] == pytest.approx(10e-9 * width, rel=1e-3)
    assert found["pair"] == pytest.approx(np.sqrt(2) * 5e-9 * width, rel=1e-3)
    assert found["cascodes"] == pytest.approx(2e-9 * width, rel=1e-3)
    assert found["tail_bias"] == pytest.approx(1e-6 * width, rel=1e-3)
    assert found["enhancer"] == pytest.approx(3e-9 * width, rel=1e-3)
    assert found["other"] == pytest.approx(4e-9 * width, rel=1e-3)


def test_split_lacks_a_group_device(tmp_path):
    freq = np.logspace(0, 4, 5)
    vectors = {"inoise_spectrum": np.ones(freq.size), "onoise_spectrum": np.ones(freq.size),
               "onoise.m.xotan.x9.msky130_fd_pr__nfet_01v8": np.ones(freq.size)}
    raw_file(tmp_path / "band.raw", freq, vectors)
    (tmp_path / "cells.spice").write_text(NETLIST)
    with pytest.raises(ValueError):
        noise.group_noise(noise.read_raw(tmp_path / "band.raw"), noise.device_groups(tmp_path / "cells.spice"),
                          "xotan", 1, 8e3)


def test_garbled_split_fails(tmp_path):
    freq = np.logspace(0, 4, 5)
    raw_file(tmp_path / "band.raw", freq, {"inoise_spectrum": np.ones(freq.size)})
    text = (tmp_path / "band.raw").read_text().replace("\t1.000000000000000e+00", "\tnan", 1)
    (tmp_path / "bad.raw").write_text(text)
    with pytest.raises(ValueError):
        noise.read_raw(tmp_path / "bad.raw")
    (tmp_path / "short.raw").write_text("\n".join((tmp_path / "band.raw").read_text().splitlines()[:-2]))
    with pytest.raises(ValueError):
        noise.read_raw(tmp_path / "short.raw")
    (tmp_path / "cells.spice").write_text(NETLIST.replace("cmfb vss vss", "ib vss vss"))
    with pytest.raises(ValueError):
        noise.device_groups(tmp_path / "cells.spice")
