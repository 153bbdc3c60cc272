#!/usr/bin/env python3
# =============================================================================
# plot_datasheet.py : datasheet curves from the run's values
# =============================================================================
"""Draws the datasheet's curves into doc/ from a whole signoff run of
signoff/hacbor.toml and from make model-sweep, both read from build/."""

import argparse
import csv
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "signoff" / "hacbor" / "spec"
SWEEP = ROOT / "build" / "model_sweep" / "dies.csv"
CORNERS = ("tt", "ss_cold", "ff_hot")
TEMPS = (-40, 27, 125)
TRIP_V = 1.620


class PlotError(Exception):
    pass


# -----------------------------------------------------------------------------
# readers
# -----------------------------------------------------------------------------
def read_values(path):
    """Rows of values.csv as {row: [(where, value)]}."""
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    rows = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise PlotError(f"{path}: no row, where and value columns")
        for number, record in enumerate(reader, start=2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise PlotError(f"{path}:{number}: value {record['value']!r} is not a number")
            rows.setdefault(record["row"], []).append((record["where"], value))
    return rows


def thresholds(rows):
    """Untrimmed threshold by corner and trimmed error by temperature, by sample."""
    untrimmed = {corner: {} for corner in CORNERS}
    trimmed = {temp: {} for temp in TEMPS}
    for where, value in rows.get("thr_fall_untrimmed", []):
        match = re.fullmatch(r"(\w+) sample (\d+)", where)
        if not match or match.group(1) not in untrimmed:
            raise PlotError(f"thr_fall_untrimmed: unexpected place {where!r}")
        untrimmed[match.group(1)][int(match.group(2))] = value
    for where, value in rows.get("thr_fall_trimmed", []):
        match = re.fullmatch(r"\w+ temp=(-?\d+) sample (\d+)", where)
        if not match or int(match.group(1)) not in trimmed:
            raise PlotError(f"thr_fall_trimmed: unexpected place {where!r}")
        trimmed[int(match.group(1))][int(match.group(2))] = value
    for name, table in (("thr_fall_untrimmed", untrimmed), ("thr_fall_trimmed", trimmed)):
        for key, samples in table.items():
            if not samples:
                raise PlotError(f"{name}: no samples at {key}")
        counts = {len(samples) for samples in table.values()}
        if len(counts) != 1:
            raise PlotError(f"{name}: unequal sample counts {sorted(counts)}")
    return untrimmed, trimmed


def read_columns(path, names):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != list(names):
        raise PlotError(f"{path}: header is not {' '.join(names)}")
    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise PlotError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            for column, field in zip(columns, fields):
                column.append(float(field))
        except ValueError:
            raise PlotError(f"{path}:{number}: {line.strip()!r} is not numeric")
    if len(columns[0]) < 2:
        raise PlotError(f"{path}: fewer than two points")
    return columns


def read_sweep(path):
    """Trimmed error of every die, by temperature."""
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    errors = {temp: [] for temp in TEMPS}
    names = {temp: f"err_{'m40' if temp < 0 else temp}_mv" for temp in TEMPS}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = set(names.values()) - set(reader.fieldnames or [])
        if missing:
            raise PlotError(f"{path}: no column {sorted(missing)[0]}")
        for number, record in enumerate(reader, start=2):
            for temp, name in names.items():
                try:
                    errors[temp].append(float(record[name]))
                except (TypeError, ValueError):
                    raise PlotError(f"{path}:{number}: {name} {record[name]!r} is not a number")
    if not errors[TEMPS[0]]:
        raise PlotError(f"{path}: no dies")
    return errors


# -----------------------------------------------------------------------------
# figures
# -----------------------------------------------------------------------------
def figure(width=6.4, height=3.4):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    return plt


def plot_threshold(run, out):
    untrimmed, trimmed = thresholds(read_values(run / "values.csv"))
    plt = figure()
    fig, (left, right) = plt.subplots(1, 2, figsize=(6.4, 3.0))
    for index, corner in enumerate(CORNERS):
        samples = untrimmed[corner]
        left.plot([index] * len(samples), [samples[s] for s in sorted(samples)], "o",
                  markersize=3, alpha=0.7)
    left.axhline(TRIP_V, color="k", linewidth=0.8)
    left.axhspan(1.575, 1.665, color="0.9", zorder=0)
    left.set_xticks(range(len(CORNERS)), CORNERS)
    left.set_ylabel("falling threshold, code 1000b (V)")
    left.set_title("untrimmed, 16 samples a corner")
    sample_ids = sorted(trimmed[TEMPS[0]])
    for sample in sample_ids:
        right.plot(TEMPS, [trimmed[temp][sample] for temp in TEMPS], "-o",
                   markersize=2.5, linewidth=0.7)
    right.axhspan(-6, 6, color="0.9", zorder=0)
    right.set_ylim(-12, 12)
    right.set_xlabel("temperature (C)")
    right.set_ylabel("error from 1.620 V after trim (mV)")
    right.set_title("trimmed at 27 C, tt")
    fig.tight_layout()
    fig.savefig(out / "hacbor_threshold.png", dpi=110)
    plt.close(fig)


def plot_sweep(sweep, out):
    errors = read_sweep(sweep)
    plt = figure()
    fig, axis = plt.subplots(figsize=(6.4, 3.0))
    bins = [x * 0.5 for x in range(-16, 17)]
    for temp in TEMPS:
        axis.hist(errors[temp], bins=bins, histtype="step", label=f"{temp} C")
    axis.axvline(-6, color="k", linewidth=0.6, linestyle="--")
    axis.axvline(6, color="k", linewidth=0.6, linestyle="--")
    axis.set_xlabel("falling threshold error after trim (mV)")
    axis.set_ylabel("dies")
    axis.set_title(f"model, {len(errors[TEMPS[0]])} drawn dies")
    axis.legend()
    fig.tight_layout()
    fig.savefig(out / "hacbor_sweep.png", dpi=110)
    plt.close(fig)


def plot_ramp(run, out):
    plt = figure()
    fig, axis = plt.subplots(figsize=(6.4, 3.0))
    for corner in CORNERS:
        time, vcore, rst_n = read_columns(run / "ramp_fast" / corner / "ramp_fast_curves.txt",
                                          ("time", "v(vcore)", "v(rst_n)"))
        line, = axis.plot([t * 1e6 for t in time], rst_n, linewidth=0.9, label=f"RST_N, {corner}")
        axis.plot([t * 1e6 for t in time], vcore, linewidth=0.7, linestyle="--",
                  color=line.get_color(), label=f"VCORE, {corner}")
    axis.set_xlim(15, 35)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.set_title("0 to 1.8 V core-rail ramp in 10 us from 20 us")
    axis.legend(ncol=2, fontsize=7)
    fig.tight_layout()
    fig.savefig(out / "hacbor_ramp_10us.png", dpi=110)
    plt.close(fig)


def plot_follower(run, out):
    plt = figure()
    fig, (gain, phase) = plt.subplots(2, 1, figsize=(6.4, 4.0), sharex=True)
    for corner in CORNERS:
        frequency, loop_db, loop_deg = read_columns(
            run / "follower" / corner / "follower_curves.txt", ("frequency", "loop_db", "loop_deg"))
        gain.semilogx(frequency, loop_db, linewidth=0.9, label=corner)
        phase.semilogx(frequency, loop_deg, linewidth=0.9, label=corner)
    gain.axhline(0, color="k", linewidth=0.6)
    gain.set_ylabel("loop gain (dB)")
    gain.set_title("follower loop into 5 pF")
    gain.legend()
    phase.axhline(-180, color="k", linewidth=0.6)
    phase.set_ylabel("loop phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    fig.tight_layout()
    fig.savefig(out / "hacbor_follower_loop.png", dpi=110)
    plt.close(fig)


def plot_reference(run, out):
    plt = figure()
    fig, axis = plt.subplots(figsize=(6.4, 3.0))
    for corner in CORNERS:
        temp, vref = read_columns(run / "bgr_dc" / corner / "bgr_temp_curve.txt",
                                  ("temp-sweep", "v(vref_int)"))
        axis.plot(temp, [v * 1000 for v in vref], linewidth=0.9, label=corner)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("VREF_INT (mV)")
    axis.set_title("VREF_INT over temperature, nominal sample, corner supply")
    axis.legend()
    fig.tight_layout()
    fig.savefig(out / "hacbor_vref_int.png", dpi=110)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=pathlib.Path, default=RUN)
    parser.add_argument("--sweep", type=pathlib.Path, default=SWEEP)
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc")
    options = parser.parse_args(argv)
    try:
        plot_threshold(options.run, options.out)
        plot_sweep(options.sweep, options.out)
        plot_ramp(options.run, options.out)
        plot_follower(options.run, options.out)
        plot_reference(options.run, options.out)
    except PlotError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    for name in ("threshold", "sweep", "ramp_10us", "follower_loop", "vref_int"):
        print(f"plot_datasheet: doc/hacbor_{name}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
