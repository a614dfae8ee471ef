import shutil

import pytest

from model import simulate

IDEAL = simulate.ROOT / "model/ideal/params.svh"


def build(folder, **changes):
    """Compile the model testbench with the ideal parameters, some of them changed."""
    text = IDEAL.read_text()
    for name, value in changes.items():
        start = text.index(f"localparam real {name} = ")
        end = text.index(";", start)
        text = text[:start] + f"localparam real {name} = {value}" + text[end:]
    (folder / "params.svh").write_text(text)
    return simulate.compile_model(folder, folder)


def density(executable, folder, dc, record=512):
    bits = simulate.run_model(executable, folder / "bits.txt", record, dc=dc)
    return bits.count("1") / record


@pytest.fixture(scope="module")
def ideal(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    folder = tmp_path_factory.mktemp("ideal")
    return build(folder), folder


@pytest.mark.parametrize("dc", [0.3, -0.3, 0.6, 1.0])
def test_ideal_density_follows_input(ideal, dc):
    # the input enters on three of the four Cs1 units, so full scale gives 0.375 of the density range
    executable, folder = ideal
    assert density(executable, folder, dc) == pytest.approx(0.5 + 0.375 * dc, abs=0.01)


def test_input_units_set_the_gain(tmp_path):
    executable = build(tmp_path, B1=0.25)
    assert density(executable, tmp_path, 0.4) == pytest.approx(0.7, abs=0.01)


def test_first_decision_after_reset_is_one(ideal):
    # release enters p2 with q = 0, so v2 = +b2 * 0.8 V at the first decision
    executable, folder = ideal
    bits = simulate.run_model(executable, folder / "first.txt", 4, dc=0.0, first_read_ns=2441.40625)
    assert bits[0] == "1"


def test_offset_at_the_input_moves_density(tmp_path):
    # a leak current into Ci1 acts as a DAC-referred offset of I*T/Cs1, with Cs1 = 2 pF
    executable = build(tmp_path, LEAK1_I0=-0.05 * 2e-12 / 488.28125e-9)
    assert density(executable, tmp_path, 0.0, record=1024) == pytest.approx(0.5 + 0.05 / 0.8 / 2, abs=0.01)


def test_clipped_first_integrator_loses_the_input(tmp_path):
    executable = build(tmp_path, CLIP1=0.05)
    assert abs(density(executable, tmp_path, 0.6) - 0.8) > 0.02
