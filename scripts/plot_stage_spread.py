# needs matplotlib, which CI does not install: python3 -m pip install matplotlib
"""Stage delay spread of both cells from the compare bench's sample folders.

usage: python3 scripts/plot_stage_spread.py OUT [PNG], OUT being the --out folder of
signoff sim signoff/wharf_taps.toml compare --corner tt
"""
import re
import sys
from pathlib import Path

import numpy as np

NAMES = ["osi_rise_ps", "osi_fall_ps", "csi_rise_ps", "csi_fall_ps", "osi_stage_ps", "csi_stage_ps",
         "osi_sigma", "csi_sigma", "osi_inl_tap", "csi_inl_tap", "mean_offset_pct", "variance_ratio"]
PANELS = [("osi", "output-split (extracted)", "tab:blue"), ("csi", "current-starved (schematic)", "tab:orange")]


def read_samples(out):
    folders = sorted(Path(out, "spec", "compare").glob("tt_sample_*"),
                     key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not folders:
        raise SystemExit(f"no sample folders under {out}/spec/compare")
    rows = []
    for folder in folders:
        log = folder / "post.log"
        if not log.exists():
            raise SystemExit(f"{log} is missing")
        found = dict(re.findall(r"^(\w+) = (\S+)$", log.read_text(), re.M))
        missing = [name for name in NAMES if name not in found]
        if missing:
            raise SystemExit(f"{log}: no {', '.join(missing)}")
        rows.append([float(found[name]) for name in NAMES])
    return {name: np.array(column) for name, column in zip(NAMES, zip(*rows))}


def summary(data):
    count = data["osi_rise_ps"].size
    print(f"samples: {count}")
    for line in ("osi", "csi"):
        stage = data[f"{line}_stage_ps"]
        print(f"{line}: mean stage {stage.mean():.2f} ps (sigma {stage.std(ddof=1):.2f} ps)")
        for edge in ("rise", "fall"):
            values = data[f"{line}_{edge}_ps"]
            print(f"  c8 {edge}: mean {values.mean():.2f} ps, sigma/mean {values.std(ddof=1) / values.mean():.4f}")
        sigma = data[f"{line}_sigma"]
        print(f"  within-line sigma/mean: rms {np.sqrt(np.mean(sigma ** 2)):.4f}")
        inl = data[f"{line}_inl_tap"]
        print(f"  worst-tap INL: mean {inl.mean():.3f}, largest {inl.max():.3f} tap")
    for edge in ("rise", "fall"):
        ratio = [(data[f"{line}_{edge}_ps"].std(ddof=1) / data[f"{line}_{edge}_ps"].mean()) ** 2
                 for line in ("osi", "csi")]
        print(f"c8 {edge} variance ratio, output-split over starved: {ratio[0] / ratio[1]:.3f}")
    pooled = np.mean(data["osi_sigma"] ** 2) / np.mean(data["csi_sigma"] ** 2)
    print(f"within-line variance ratio, pooled over samples: {pooled:.3f}")
    print(f"variance_ratio, mean of the samples' figures: {data['variance_ratio'].mean():.3f}")
    offset = data["mean_offset_pct"]
    print(f"mean_offset_pct: mean {offset.mean():.3f}, from {offset.min():.3f} to {offset.max():.3f}")


def plot(data, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(8, 4), dpi=100, sharey=True)
    for axis, edge in zip(axes, ("rise", "fall")):
        for position, (line, label, colour) in enumerate(PANELS):
            values = data[f"{line}_{edge}_ps"]
            spread = (values / values.mean() - 1) * 100
            jitter = np.linspace(-0.15, 0.15, spread.size)
            axis.plot(position + jitter, spread, "o", ms=4, color=colour, alpha=0.75)
            sigma = spread.std(ddof=1)
            axis.errorbar(position + 0.3, 0, yerr=sigma, color="k", capsize=4, lw=1.2)
            axis.text(position + 0.36, sigma, f"sigma {sigma:.2f}%", fontsize=8, va="bottom")
        axis.set_xticks(range(len(PANELS)))
        axis.set_xticklabels([label for _, label, _ in PANELS], fontsize=8)
        axis.set_xlim(-0.5, len(PANELS) - 0.3)
        axis.axhline(0, color="0.7", lw=0.8)
        axis.set_title(f"c8, {edge} delay", fontsize=10)
        axis.grid(axis="y", color="0.9")
    axes[0].set_ylabel("delay against the mean of its cell (%)")
    figure.suptitle(f"Stage delay over {data['osi_rise_ps'].size} mismatch samples, tt, "
                    f"matched mean {data['osi_stage_ps'].mean():.0f} ps", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def main():
    if len(sys.argv) not in (2, 3):
        raise SystemExit(__doc__)
    data = read_samples(sys.argv[1])
    summary(data)
    if len(sys.argv) == 3:
        plot(data, sys.argv[2])


if __name__ == "__main__":
    main()
