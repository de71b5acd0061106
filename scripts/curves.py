# Datasheet curves from the benches' runs
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = {"tt": "tt, 1.80 V", "ss_cold": "ss, 1.71 V", "ff_hot": "ff, 1.98 V"}
PROCESSES = {"tt": "tt, 27 °C", "ss_cold": "ss, −40 °C", "ff_hot": "ff, 125 °C"}
RUN = re.compile(r"^(?P<corner>[a-z_]+?)(?:_vdd_(?P<vdd>[0-9.]+))?(?:_temp_(?P<temp>-?[0-9.]+))?$")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def printed(log):
    """Return the last number printed under each name in a run log."""
    values = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return values


def runs(folder, bench):
    """Yield (corner, vdd, temp, run folder) for every run of a bench."""
    found = False
    for run in sorted((folder / "spec" / bench).iterdir()):
        match = RUN.match(run.name)
        if not match or match.group("corner") not in CORNERS:
            continue
        found = True
        vdd = match.group("vdd")
        temp = match.group("temp")
        yield (match.group("corner"), float(vdd) if vdd else None,
               float(temp) if temp else None, run)
    if not found:
        raise SystemExit(f"curves: no runs of {bench} in {folder}")


def need(values, name, run):
    if name not in values or math.isnan(values[name]):
        raise SystemExit(f"curves: {run} printed no {name}")
    return values[name]


def waveform(path, columns):
    """Read an ngspice wrdata file: a time and a value column for each vector."""
    rows = [list(map(float, line.split())) for line in path.read_text().splitlines() if line.strip()]
    if not rows or len(rows[0]) != 2 * columns:
        raise SystemExit(f"curves: {path} does not hold {columns} vectors")
    time = [row[0] * 1e6 for row in rows]
    return time, [[row[2 * index + 1] for row in rows] for index in range(columns)]


def figure(height=3.0):
    fig, axis = plt.subplots(figsize=(6.0, height), dpi=100)
    axis.grid(True, color="#dddddd")
    return fig, axis


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    print(f"curves: wrote {path}")


def trip_curve(source, out):
    data = {}
    for corner, _, temp, run in runs(source / "trip", "trip"):
        values = printed(run / "run.log")
        data.setdefault(corner, []).append(
            (temp, need(values, "vtrip_fall", run), need(values, "vtrip_rise", run)))
    fig, axis = figure()
    for corner, points in data.items():
        points.sort()
        temps = [point[0] for point in points]
        line, = axis.plot(temps, [point[1] for point in points], marker="o", label=f"{CORNERS[corner]}, falling")
        axis.plot(temps, [point[2] for point in points], marker="s", linestyle="--", color=line.get_color(),
                  label=f"{CORNERS[corner]}, rising")
    axis.axhspan(1.55, 1.65, color="#e8f0e8", zorder=0)
    axis.set_xlabel("temperature (°C)")
    axis.set_ylabel("static trip (V)")
    axis.legend(fontsize=7, ncol=2)
    save(fig, out / "trip.png")


def trim_curve(source, out):
    fig, axis = figure()
    for corner, _, _, run in runs(source / "trim", "trim"):
        values = printed(run / "run.log")
        trips = [need(values, f"trip_code{code}", run) for code in range(8)]
        axis.plot(range(8), trips, marker="o", label=CORNERS[corner])
    axis.set_xlabel("trim code")
    axis.set_ylabel("static falling trip (V)")
    axis.legend(fontsize=8)
    save(fig, out / "trim.png")


def brownout_curve(source, out):
    run = next(run for corner, _, _, run in runs(source / "brownout", "brownout") if corner == "tt")
    time, (vdd, cmp, pg, rst_n) = waveform(run / "brownout_wave.txt", 4)
    fig, axes = plt.subplots(4, 1, figsize=(6.0, 4.5), dpi=100, sharex=True)
    for axis, trace, name in zip(axes, (vdd, cmp, pg, rst_n), ("VDD", "CMP", "PG", "RST_N")):
        axis.plot(time, trace, linewidth=1)
        axis.set_ylabel(f"{name} (V)", fontsize=8)
        axis.grid(True, color="#dddddd")
    axes[0].set_ylim(1.4, 1.9)
    axes[-1].set_xlabel("time (µs)")
    save(fig, out / "brownout.png")


def collapse_curve(source, out):
    folder = source / "collapse" / "spec" / "collapse"
    # The run with 1 V/us edges is the one whose folder names no edge time.
    found = sorted(run for run in folder.iterdir()
                   if run.name.startswith("tt") and "_fall_" not in run.name) if folder.is_dir() else []
    if len(found) != 1:
        raise SystemExit(f"curves: {len(found)} tt runs of collapse with 1 V/us edges in {folder}, not one")
    time, (vdd, cmp, por_n, rst_n) = waveform(found[0] / "collapse_wave.txt", 4)
    start = next(index for index, value in enumerate(time) if value >= 175)
    stop = next((index for index, value in enumerate(time) if value >= 200), len(time))
    fig, axes = plt.subplots(4, 1, figsize=(6.0, 4.5), dpi=100, sharex=True)
    for axis, trace, name in zip(axes, (vdd, cmp, por_n, rst_n), ("VDD", "CMP", "POR_N", "RST_N")):
        axis.plot(time[start:stop], trace[start:stop], linewidth=1)
        axis.set_ylabel(f"{name} (V)", fontsize=8)
        axis.grid(True, color="#dddddd")
        axis.set_ylim(-0.1, 1.9)
    axes[-1].set_xlabel("time (µs), VDD 1.8 V to 0 V and back at 1 V/µs, 1 µs at 0 V")
    save(fig, out / "collapse.png")


def wake_curve(source, out):
    run = next(run for corner, vdd, _, run in runs(source / "wake", "wake") if corner == "tt" and vdd == 1.71)
    time, (cmp, pg, rst_n, reference) = waveform(run / "wake_wave.txt", 4)
    fig, axes = plt.subplots(4, 1, figsize=(6.0, 4.5), dpi=100, sharex=True)
    traces = (cmp, pg, rst_n, [value * 1e9 for value in reference])
    for axis, trace, name in zip(axes, traces, ("CMP (V)", "PG (V)", "RST_N (V)", "reference (nA)")):
        axis.plot(time, trace, linewidth=1)
        axis.set_ylabel(name, fontsize=8)
        axis.grid(True, color="#dddddd")
        axis.set_ylim(-0.1, 1.9)

    # Clip the start-up kick, which peaks near 4 uA, so that the settled current shows.
    axes[-1].set_ylim(0, 250)
    axes[-1].set_xlabel("time (µs), EN rises at 10 µs, VDD 1.71 V")
    save(fig, out / "wake.png")


def idd_curve(source, out):
    data = {}
    for corner, vdd, _, run in runs(source / "idd", "idd"):
        if vdd is None:
            continue
        values = printed(run / "run.log")
        data.setdefault(corner, []).append((vdd, need(values, "active_ua", run), need(values, "pd_na", run)))
    fig, (active, down) = plt.subplots(1, 2, figsize=(6.0, 3.0), dpi=100)
    for corner, points in data.items():
        points.sort()
        active.plot([point[0] for point in points], [point[1] for point in points], marker="o",
                    label=PROCESSES[corner])
        down.plot([point[0] for point in points], [point[2] for point in points], marker="o",
                  label=PROCESSES[corner])
    active.set_xlabel("VDD (V)")
    active.set_ylabel("enabled (µA)")
    down.set_xlabel("VDD (V)")
    down.set_ylabel("power-down (nA)")
    down.set_ylim(bottom=0)
    for axis in (active, down):
        axis.grid(True, color="#dddddd")
    active.legend(fontsize=7)
    save(fig, out / "idd.png")


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: curves.py RUNS_FOLDER OUTPUT_FOLDER")
    source, out = Path(sys.argv[1]), Path(sys.argv[2])
    trip_curve(source, out)
    trim_curve(source, out)
    brownout_curve(source, out)
    collapse_curve(source, out)
    wake_curve(source, out)
    idd_curve(source, out)


if __name__ == "__main__":
    main()
