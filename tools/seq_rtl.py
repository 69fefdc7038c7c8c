import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "rtl" / "alcove_seq.sv"
TESTBENCHES = ROOT / "rtl" / "tb"

# testbench, its figure, and the start of each line that the figure counts
BENCHES = [
    ("alcove_seq_tb", "failures", "FAIL "),
    ("alcove_seq_reset_tb", "unknown_outputs", "UNKNOWN "),
]


class BenchError(Exception):
    pass


def read_figure(text, figure, item_start):
    """The figure on the last line of a testbench's output, and the lines it counts.

    The figure must stand once, on the last line, equal the number of its item
    lines, and follow a positive count of checks.
    """
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines:
        raise BenchError(f"no output where {figure} was expected")

    named = [line for line in lines if line.split("=")[0].strip() == figure]
    if len(named) != 1:
        raise BenchError(f"{len(named)} lines give {figure}, expected one")
    match = re.fullmatch(rf"{figure} = (\d+)", lines[-1])
    if not match:
        raise BenchError(f"the last line is not '{figure} = N': {lines[-1]!r}")
    value = int(match.group(1))

    items = [line for line in lines if line.startswith(item_start)]
    if len(items) != value:
        raise BenchError(f"{figure} = {value}, but {len(items)} lines start with {item_start.strip()}")

    checks = [re.fullmatch(r"checks = (\d+)", line) for line in lines if line.startswith("checks")]
    if len(checks) != 1 or checks[0] is None or int(checks[0].group(1)) == 0:
        raise BenchError(f"no count of checks ahead of {figure}")
    return value, items


def run_bench(name, design, testbench, work):
    """Compile one testbench with the sequencer in Icarus, run it, and write its log."""
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    if iverilog is None or vvp is None:
        raise BenchError("Icarus Verilog (iverilog, vvp) is not on PATH")

    image = work / f"{name}.vvp"
    command = [iverilog, "-g2012", "-Wall", "-I", str(testbench.parent), "-s", name, "-o", str(image),
               str(design), str(testbench)]
    compiled = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    sys.stderr.write(compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        raise BenchError(f"{name} did not compile (iverilog exit {compiled.returncode})")

    run = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True,
                         stdin=subprocess.DEVNULL, cwd=work)
    (work / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"{name} ended with exit {run.returncode}")
    return run.stdout


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "seq_rtl")
    work.mkdir(parents=True, exist_ok=True)

    # Nothing is printed until both figures are read, so a failed bench
    # leaves no passing figure behind.
    results = []
    try:
        for name, figure, item_start in BENCHES:
            output = run_bench(name, DESIGN, TESTBENCHES / f"{name}.sv", work)
            results.append((figure, *read_figure(output, figure, item_start)))
    except BenchError as error:
        print(f"seq_rtl: {error}", file=sys.stderr)
        return 1

    for figure, value, items in results:
        for item in items:
            print(item)
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
