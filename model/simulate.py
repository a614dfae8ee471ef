"""Compile and run the model testbench in Icarus, with typical kit cell delays."""

import subprocess
from pathlib import Path

from . import celldelays

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = [ROOT / "rtl/phase_gen.sv", ROOT / "rtl/logic.sv", ROOT / "model/dsm_model.sv", ROOT / "model/model_tb.sv"]

# first DOUT read, a quarter period after the falling edge that registers decision 32, as in the chain bench
FIRST_READ_NS = 17944.265625

# The input is sampled on three of Cs1's four units and the DAC moves all four (b1/a1), so a
# full-scale input reaches this share of the DAC level, and the ones density moves by half of it
# per full scale (the conversion gain).
INPUT_SHARE = 0.75
CONVERSION_GAIN = INPUT_SHARE / 2


def ideal_density(x):
    """Ones density of the ideal loop for a DC input of x full scales."""
    return 0.5 + CONVERSION_GAIN * x


def icarus(kit, sources, top, params_folder, output, delays_folder=None):
    command = ["iverilog", "-g2012", "-gspecify", "-s", top, "-I", str(params_folder), "-o", str(output)]
    if delays_folder is not None:
        command += ["-DCELL_DELAYS", "-I", str(delays_folder)]
    command += [str(source) for source in sources]
    command += ["-l", str(kit / "verilog/primitives.v"), "-l", str(kit / "verilog/sky130_fd_sc_hd.v")]
    log = Path(output).with_suffix(".log")
    done = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(" ".join(command) + "\n" + done.stdout)
    if done.returncode != 0 or not Path(output).is_file():
        raise celldelays.BenchError(f"iverilog failed (exit {done.returncode}), see {log}")


def compile_annotated(sources, top, params_folder, folder):
    """Compile a testbench whose kit cells carry their typical delays; returns the executable.

    The kit's Verilog models give every cell zero delay, and Icarus takes no SDF wildcard nor
    follows an SDF path into a generate block. So we compile once to list the kit cells, then
    annotate each one from the testbench with an SDF file of its type and compile again.
    """
    for source in sources:
        if not Path(source).is_file():
            raise FileNotFoundError(source)
    folder = Path(folder).resolve()
    kit = celldelays.kit_folder()
    listing = folder / "scopes.vvp"
    icarus(kit, sources, top, params_folder, listing)
    instances = celldelays.kit_instances(listing, top)
    if not instances:
        raise celldelays.BenchError("no kit cells found in the compiled logic")
    celldelays.annotate(kit, folder, instances)
    executable = folder / f"{top}.vvp"
    icarus(kit, sources, top, params_folder, executable, folder)
    return executable


def compile_model(folder, params_folder):
    """The model testbench against params.svh in params_folder."""
    return compile_annotated(MODEL_SOURCES, "model_tb", params_folder, folder)


def run_model(executable, bits_file, record, dc=0.0, amplitude=0.0, tone=0, first_read_ns=FIRST_READ_NS):
    """Run the testbench and return its DOUT bits as a string of 0 and 1."""
    arguments = [f"+dc={dc}", f"+amplitude={amplitude}", f"+tone={tone}", f"+record={record}",
                 f"+first={first_read_ns}", f"+bits={bits_file}"]
    result = subprocess.run(["vvp", "-n", str(executable)] + arguments, cwd=Path(executable).parent,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in output or "SDF ERROR" in output or "SDF WARNING" in output:
        raise RuntimeError(f"the model run failed: {output.strip()[-500:]}")
    bits = Path(bits_file).read_text().strip()
    if len(bits) != record or set(bits) - {"0", "1"}:
        raise RuntimeError(f"{bits_file}: expected {record} bits of 0 and 1")
    return bits
