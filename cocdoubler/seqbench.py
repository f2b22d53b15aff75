"""Sequencer testbench runner"""

import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = ["rtl/seq.sv", "tests/seq/seq_tb.sv"]
FIGURES = ["failures", "unknown_outputs"]


def main():
    build = ROOT / "build" / "seq_tb"
    build.mkdir(parents=True, exist_ok=True)
    image = build / "seq_tb.vvp"

    # Compile
    print("seqbench: compiling with iverilog", file=sys.stderr)
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), *SOURCES],
                              cwd=ROOT, capture_output=True, text=True)
    if compiled.returncode != 0:
        sys.stderr.write(compiled.stdout + compiled.stderr)
        print("seqbench: compile failed", file=sys.stderr)
        return 1

    # Run
    print("seqbench: running vvp", file=sys.stderr)
    ran = subprocess.run(["vvp", "-n", str(image)], cwd=ROOT, capture_output=True, text=True)
    sys.stderr.write(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        print(f"seqbench: vvp exited with {ran.returncode}", file=sys.stderr)
        return 1

    # Pick out the figures
    missing = []
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\d+)\s*$", ran.stdout, re.MULTILINE)
        if len(found) != 1:
            missing.append(name)
            continue
        print(f"{name} = {int(found[0])}")
    if missing:
        print(f"seqbench: no single line for {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
