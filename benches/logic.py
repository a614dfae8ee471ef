"""Logic testbench: the control logic and the modulator model in Icarus, with typical kit cell delays."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.celldelays import BenchError  # noqa: E402
from model.simulate import compile_annotated  # noqa: E402

SOURCES = [ROOT / "benches/logic_tb.sv", ROOT / "rtl/phase_gen.sv", ROOT / "rtl/logic.sv", ROOT / "model/dsm_model.sv"]
PARAMETERS = ROOT / "model/ideal"
TOP = "logic_tb"
FAILURES = re.compile(r"^failures = (\d+)$", re.M)


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise BenchError("SIGNOFF_DIR is not set")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    bench = compile_annotated(SOURCES, TOP, PARAMETERS, folder)

    # simulation
    done = subprocess.run(["vvp", "-n", str(bench)], cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "logic_tb.out").write_text(done.stdout)
    if done.returncode != 0:
        raise BenchError(f"vvp failed (exit {done.returncode}), see {folder / 'logic_tb.out'}")
    if "SDF ERROR" in done.stdout or "SDF WARNING" in done.stdout:
        raise BenchError(f"the cell delays were not all annotated, see {folder / 'logic_tb.out'}")
    counts = FAILURES.findall(done.stdout)
    if len(counts) != 1:
        raise BenchError(f"the testbench printed {len(counts)} failure counts, see {folder / 'logic_tb.out'}")
    for line in done.stdout.splitlines():
        if "$finish called" not in line:
            print(line)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
