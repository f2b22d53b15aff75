"""Plot of a whole-circuit run: vout, ac and both gates"""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import rawfile  # noqa: E402


def find_record(folder):
    records = sorted(pathlib.Path(folder).rglob("doubler.raw"))
    if not records:
        raise SystemExit(f"plot: no doubler.raw under {folder}")
    return records[0]


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 -m cocdoubler.plot RUN_FOLDER OUTPUT.png")
    record = find_record(sys.argv[1])
    print(f"plot: reading {record}", flush=True)
    plot = rawfile.read_first(record)
    t = plot.get("time") * 1e6

    # Draw the start-up and one cycle late in the run
    figure, (whole, cycle) = plt.subplots(2, 1, figsize=(8, 6))
    whole.plot(t, plot.get("vout"), label="vout")
    whole.plot(t, plot.get("target"), label="amplitude set point")
    whole.plot(t, plot.get("ready"), label="ready", linewidth=0.8)
    whole.set_xlabel("time (us)")
    whole.set_ylabel("V")
    whole.legend(loc="lower right")

    last = t[-1]
    span = (t > last - 0.3) & (t <= last - 0.3 + 1 / 6.78)
    cycle.plot(t[span], plot.get("ac")[span], label="ac")
    cycle.plot(t[span], plot.get("gn")[span], label="MN gate")
    cycle.plot(t[span], plot.get("gp")[span], label="MP gate")
    cycle.plot(t[span], plot.get("vout")[span], label="vout")
    cycle.set_xlabel("time (us)")
    cycle.set_ylabel("V")
    cycle.legend(loc="lower right")

    figure.tight_layout()
    figure.savefig(sys.argv[2], dpi=90)
    print(f"plot: wrote {sys.argv[2]}", flush=True)


if __name__ == "__main__":
    main()
