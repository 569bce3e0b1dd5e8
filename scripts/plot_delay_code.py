"""Needs matplotlib. Draws the untrimmed total delay against the trim code from make sweep."""
import argparse
import re
import sys

CORNERS = ("tt", "ss_cold", "ff_hot")
RANGES = (("fast", 5.0), ("slow", 20.0))
TOLERANCE = 0.03
RUN = re.compile(r"^(\S+) (\S+): (.*)$")
FIGURE = re.compile(r"(?:^|, )(fast|slow)_c(\d+)=([^,]+)")


def read_sweep(path):
    """Returns {(range, corner): {code: total_ns}} from the log of make sweep (build/sweep.log).

    signoff sim prints one line a run, such as
    "sweep_fast tt: total_r=4.35e-09..7.47e-09, fast_c0=7.4774, fast_c8=6.7095".
    """
    totals = {}
    with open(path) as handle:
        for line in handle:
            run = RUN.match(line.strip())
            if not run or run.group(2) not in CORNERS:
                continue
            for name, code, value in FIGURE.findall(run.group(3)):
                try:
                    total = float(value)
                except ValueError:
                    message = f"{path}: {name}_c{code} at {run.group(2)} reads {value!r}"
                    raise ValueError(message) from None
                if not total > 0:
                    raise ValueError(f"{path}: {name}_c{code} at {run.group(2)} is {total}")
                points = totals.setdefault((name, run.group(2)), {})
                if int(code) in points:
                    raise ValueError(f"{path}: {name}_c{code} twice at {run.group(2)}")
                points[int(code)] = total
    if not totals:
        raise ValueError(f"{path}: no fast_cN or slow_cN figures")
    for name, _ in RANGES:
        for corner in CORNERS:
            if len(totals.get((name, corner), {})) < 2:
                raise ValueError(f"{path}: fewer than two codes for the {name} range at {corner}")
    return totals


def draw(totals, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(8, 4), dpi=100)
    styles = {"tt": ("C0", "o"), "ss_cold": ("C1", "s"), "ff_hot": ("C3", "^")}
    for axis, (name, period) in zip(axes, RANGES):
        low, high = period * (1 - TOLERANCE), period * (1 + TOLERANCE)
        axis.axhspan(low, high, color="C2", alpha=0.25, lw=0, label=f"{low:g} to {high:g} ns")
        axis.axhline(period, color="C2", lw=0.8)
        for corner in CORNERS:
            points = sorted(totals[(name, corner)].items())
            color, marker = styles[corner]
            axis.plot([c for c, _ in points], [v for _, v in points], marker=marker, ms=4,
                      color=color, lw=1.2, label=corner)
        axis.set_title(f"{period:g} ns range")
        axis.set_xlabel("trim code")
        axis.set_xlim(-2, 65)
        axis.set_xticks([0, 8, 16, 24, 32, 40, 48, 56, 63])
        axis.grid(alpha=0.3)
        axis.legend(fontsize=8, frameon=False)
    axes[0].set_ylabel("untrimmed tap0 to tap16 (ns)")

    figure.tight_layout()
    figure.savefig(output)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", help="the log of make sweep (build/sweep.log)")
    parser.add_argument("output", help="PNG to write")
    arguments = parser.parse_args()
    try:
        totals = read_sweep(arguments.log)
    except (OSError, ValueError) as error:
        print(f"plot_delay_code: {error}", file=sys.stderr)
        return 1
    draw(totals, arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
