"""Encoder benches under Icarus, printed as `name = value` for signoff.

Run from the project root: python3 -m kradroop.encoder_logic bench|reset
"""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

RTL = Path("rtl/kd_encoder.sv")

# bench: testbench, top module, figures (the last one counts what was run and must be positive)
BENCHES = {
    "bench": (Path("benches/kd_encoder_tb.sv"), "kd_encoder_tb", ("failures", "checks")),
    "reset": (Path("benches/kd_encoder_reset_tb.sv"), "kd_encoder_reset_tb", ("unknown_outputs", "samples")),
}

TIMEOUT_S = 120

ASSIGNMENT = re.compile(r"\s*(\w+)\s*=\s*(.*?)\s*")
COUNT = re.compile(r"\d+")


class BenchError(Exception):
    pass


def figures(output, names):
    """Figures in a bench's output. Each name must be printed exactly once as a whole number, and the last one above 0."""
    found = {}
    for line in output.splitlines():
        match = ASSIGNMENT.fullmatch(line)
        if not match or match[1] not in names:
            continue
        name, value = match[1], match[2]
        if not COUNT.fullmatch(value):
            raise BenchError(f"unparsed figure line: {line.strip()!r}")
        if name in found:
            raise BenchError(f"{name} printed twice")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no figure line for {', '.join(missing)}")
    if found[names[-1]] == 0:
        raise BenchError(f"{names[-1]} = 0, so nothing was checked")
    return {name: found[name] for name in names}


def run(bench, folder, rtl=RTL):
    """Compile one bench with the encoder in rtl, simulate it in folder, and return its output and figures."""
    testbench, top, names = BENCHES[bench]
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise BenchError(f"{tool} is not installed")
    for source in (rtl, testbench):
        if not Path(source).is_file():
            raise BenchError(f"{source}: no such file")

    image = Path(folder) / f"{top}.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image), str(rtl), str(testbench)],
                           capture_output=True, text=True, timeout=TIMEOUT_S)
    if built.stderr:
        print(built.stderr, end="", file=sys.stderr)
    if built.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed on {testbench} (exit {built.returncode})")

    try:
        done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{top} did not finish within {TIMEOUT_S} s") from None
    if done.stderr:
        print(done.stderr, end="", file=sys.stderr)
    if done.returncode != 0:
        print(done.stdout, end="")
        raise BenchError(f"vvp failed on {top} (exit {done.returncode})")
    return done.stdout, figures(done.stdout, names)


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print("usage: python3 -m kradroop.encoder_logic bench|reset", file=sys.stderr)
        return 2
    try:
        if os.environ.get("SIGNOFF_DIR"):
            output, _ = run(argv[1], os.environ["SIGNOFF_DIR"])
        else:
            with tempfile.TemporaryDirectory() as folder:
                output, _ = run(argv[1], folder)
    except (BenchError, subprocess.TimeoutExpired, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(output, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
