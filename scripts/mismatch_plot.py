# Distributions of the falling trip and the hysteresis over the mismatch samples
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SAMPLE = re.compile(r"_sample_(\d+)$")


def last_value(text, name):
    """Return the last number printed as 'name = number', or fail."""
    values = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
    if not values:
        raise ValueError(f"{name} missing")
    return float(values[-1])


def samples(folder):
    """Falling trips in V and hysteresis in mV of every sample under a trip run."""
    falls, hysteresis = [], []
    for run in sorted(folder.iterdir()):
        if not SAMPLE.search(run.name):
            continue
        text = (run / "run.log").read_text()
        falls.append(last_value(text, "vtrip_fall"))
        hysteresis.append(last_value(text, "hyst_mv"))
    if len(falls) < 2:
        sys.exit(f"mismatch_plot: no samples under {folder}")
    return falls, hysteresis


def main(folder, out):
    print(f"mismatch_plot: reading {folder}")
    falls, hysteresis = samples(Path(folder))

    # Draw both histograms with their windows
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    left.hist(falls, bins=30, color="tab:blue")
    for limit in (1.55, 1.65):
        left.axvline(limit, color="tab:red", linestyle="--")
    left.set_xlabel("static falling trip (V)")
    left.set_ylabel("samples")
    right.hist(hysteresis, bins=30, color="tab:green")
    for limit in (20, 50):
        right.axvline(limit, color="tab:red", linestyle="--")
    right.set_xlabel("static hysteresis (mV)")
    figure.suptitle(f"{len(falls)} mismatch samples at tt, code 4")
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    print(f"mismatch_plot: wrote {out}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 scripts/mismatch_plot.py RUN_FOLDER PNG")
    main(sys.argv[1], sys.argv[2])
