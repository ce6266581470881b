#!/usr/bin/env python3
import argparse
import csv
import json
import math
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

GENERATOR = "scripts/datasheet_plots.py"
CORNERS = ["tt", "ss_cold", "ff_hot", "sf_hot", "fs_cold"]
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
SAMPLE_FOLDER = re.compile(r"^(.+)_sample_([0-9]+)$")

# project limits
MARGIN_MIN_MV = 300.0
TRIP_MIN_KOHM = 30.0
TRIP_MAX_KOHM = 80.0

WAKEUP_SIGNALS = ["vdd", "pd", "en", "sel0", "sel15", "sae", "ready"]
WAKEUP_VECTORS = [f"v({name})" for name in WAKEUP_SIGNALS] + ["i(vs)"]
POR_VECTORS = ["v(vdd)", "v(por_n)"]

# picture size at 100 dpi, about 640 px wide
WIDTH_IN = 6.4
DPI = 100
STYLE = {
    "font.size": 8,
    "axes.grid": True,
    "grid.color": "0.88",
    "grid.linewidth": 0.5,
    "lines.linewidth": 0.9,
    "legend.frameon": False,
}


# reading

def read_text(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as failure:
        raise ValueError(f"{path}: cannot read ({failure})") from None


def read_wrdata(path, vectors):
    # wrdata writes a time column before every vector
    columns = 2 * len(vectors)
    rows = []
    for number, line in enumerate(read_text(path).splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise ValueError(f"{path}:{number}: {len(fields)} columns, expected {columns} for {' '.join(vectors)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} data rows, too few for a waveform")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: holds a value that is not finite")
    time = data[:, 0]
    for index in range(1, len(vectors)):
        if not np.array_equal(data[:, 2 * index], time):
            raise ValueError(f"{path}: the time column before {vectors[index]} differs from the first")
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise ValueError(f"{path}: time does not increase")

    waves = {"time": time}
    for index, vector in enumerate(vectors):
        waves[vector] = data[:, 2 * index + 1]
    return waves


def read_figures(path, names):
    found = {}
    for line in read_text(path).splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        if name in found:
            raise ValueError(f"{path}: {name} is printed more than once")
        try:
            value = float(match.group(2))
        except ValueError:
            raise ValueError(f"{path}: {name} = {match.group(2)} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}: {name} is {match.group(2)}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{path}: no value for {', '.join(missing)}")
    return found


def locate(runs, relative):
    for run in runs:
        path = Path(run) / relative
        if path.exists():
            return path
    raise ValueError(f"{relative} is in none of {', '.join(str(run) for run in runs)}")


def crossing(time, wave, level, rising, after=None):
    above = wave >= level
    if rising:
        edges = np.flatnonzero(~above[:-1] & above[1:])
    else:
        edges = np.flatnonzero(above[:-1] & ~above[1:])
    if after is not None:
        edges = edges[time[edges + 1] > after]
    if len(edges) == 0:
        return None
    index = edges[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def read_wakeup(path):
    waves = read_wrdata(path, WAKEUP_VECTORS)
    time = waves["time"]
    half = 0.5 * np.max(waves["v(vdd)"])
    pd_fall = crossing(time, waves["v(pd)"], half, rising=False)
    if pd_fall is None:
        raise ValueError(f"{path}: PD never falls through {half:.3g} V")
    ready_rise = crossing(time, waves["v(ready)"], half, rising=True, after=pd_fall)
    if ready_rise is None:
        raise ValueError(f"{path}: READY never rises after PD falls")

    wakeup = {"time_us": time * 1e6, "pd_fall_us": pd_fall * 1e6, "ready_rise_us": ready_rise * 1e6}
    for name in WAKEUP_SIGNALS:
        wakeup[name] = waves[f"v({name})"]

    # i(vs) is the current into the source's positive node, negative while the macro draws
    wakeup["supply_ua"] = -1e6 * waves["i(vs)"]
    wakeup["mean_ua"] = mean_between(wakeup["time_us"], wakeup["supply_ua"], wakeup["pd_fall_us"], wakeup["ready_rise_us"])
    return wakeup


def mean_between(time, wave, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"cannot average from {start:.6g} to {stop:.6g} over data from {time[0]:.6g} to {time[-1]:.6g}")
    inside = (time > start) & (time < stop)
    instants = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(instants, time, wave), instants) / (stop - start))


def read_por(path, scale):
    waves = read_wrdata(path, POR_VECTORS)
    return {"time": waves["time"] * scale, "vdd": waves["v(vdd)"], "por_n": waves["v(por_n)"]}


def sample_logs(folder, corners):
    found = {corner: [] for corner in corners}
    entries = sorted(Path(folder).iterdir()) if Path(folder).is_dir() else []
    for entry in entries:
        match = SAMPLE_FOLDER.match(entry.name)
        if match and match.group(1) in found:
            found[match.group(1)].append((int(match.group(2)), entry / "run.log"))
    for corner, samples in found.items():
        samples.sort()
        numbers = [number for number, _ in samples]
        if numbers and numbers != list(range(numbers[0], numbers[0] + len(numbers))):
            raise ValueError(f"{folder}: samples of {corner} are {numbers}, with a gap")
    return found


def read_values_csv(path, row):
    try:
        with open(path, newline="") as stream:
            records = list(csv.DictReader(stream))
    except (OSError, UnicodeDecodeError, csv.Error) as failure:
        raise ValueError(f"{path}: cannot read ({failure})") from None
    values = {}
    for record in records:
        if record.get("row") != row:
            continue
        try:
            values[record["where"]] = float(record["value"])
        except (KeyError, TypeError, ValueError):
            raise ValueError(f"{path}: garbled {row} row {record}") from None
    return values


def read_margin(runs, corners):
    margins = {}
    for corner in corners:
        for run in runs:
            logs = sample_logs(Path(run) / "spec" / "marginal", [corner])[corner]
            if logs:
                break
        else:
            raise ValueError(f"no marginal mismatch sample at {corner} in {', '.join(str(run) for run in runs)}")
        margins[corner] = [read_figures(log, ["margin_mv"])["margin_mv"] for _, log in logs]

        # values.csv rounds to seven digits, and must agree with the logs where it has the row
        table = Path(run) / "spec" / "values.csv"
        if table.exists():
            listed = {where: value for where, value in read_values_csv(table, "sense_margin").items()
                      if where.startswith(f"{corner} sample ")}
            expected = {f"{corner} sample {number}": value for (number, _), value in zip(logs, margins[corner])}
            if listed and listed.keys() != expected.keys():
                raise ValueError(f"{table}: sense_margin lists {len(listed)} samples at {corner}, the logs {len(expected)}")
            for where, value in listed.items():
                if not math.isclose(value, expected[where], rel_tol=1e-5, abs_tol=1e-3):
                    raise ValueError(f"{table}: sense_margin at {where} is {value}, its log says {expected[where]}")

    counts = {corner: len(values) for corner, values in margins.items()}
    if len(set(counts.values())) > 1:
        raise ValueError(f"unequal sample counts over corners: {counts}")
    return margins


def least_margin(margins):
    least = None
    for corner, values in margins.items():
        for number, value in enumerate(values, 1):
            if least is None or value < least[0]:
                least = (value, corner, number)
    if least is None:
        raise ValueError("no margin to judge")
    return least


def read_trip(runs, corners):
    names = ["trip_kohm", "transistor_trip_blank_kohm", "transistor_trip_programmed_kohm"]
    trips = {}
    for corner in corners:
        log = locate(runs, Path("spec") / "model" / corner / "command.log")
        figures = read_figures(log, names)
        trips[corner] = {"model": figures["trip_kohm"],
                         "blank": figures["transistor_trip_blank_kohm"],
                         "programmed": figures["transistor_trip_programmed_kohm"]}
    return trips


def read_verdict(run):
    path = Path(run) / "report.json"
    if not path.exists():
        return None
    try:
        verdict = json.loads(read_text(path))["verdict"]
    except (ValueError, KeyError, TypeError):
        raise ValueError(f"{path}: no verdict in it") from None
    if not isinstance(verdict, str) or not verdict:
        raise ValueError(f"{path}: verdict {verdict!r} is not a word")
    return f"SIGNOFF {verdict}"


def read_run(runs, corners):
    readers = {
        "wakeup": lambda: read_wakeup(locate(runs, "spec/wakeup/tt/wakeup_wave.txt")),
        "margin": lambda: read_margin(runs, corners),
        "trip": lambda: read_trip(runs, corners),
        "por": lambda: (read_por(locate(runs, "spec/por_slow/tt/por_slow_wave.txt"), 1e3),
                        read_por(locate(runs, "spec/por_fast/tt/por_fast_wave.txt"), 1e6)),
    }
    data = {}
    for name, reader in readers.items():
        try:
            data[name] = reader()
        except ValueError as failure:
            raise ValueError(f"{name}.png: {failure}") from None
    return data


# plotting

def save(figure, path, description):
    # no creation time, so that the same run gives the same bytes
    figure.savefig(path, format="png", dpi=DPI,
                   metadata={"Software": GENERATOR, "Description": description, "Creation Time": None})
    plt.close(figure)
    if not Path(path).is_file() or Path(path).stat().st_size == 0:
        raise ValueError(f"{path}: nothing was written")


def plot_wakeup(wakeup, path, description):
    border = max(0.1 * (wakeup["ready_rise_us"] - wakeup["pd_fall_us"]), 0.05)
    start = wakeup["pd_fall_us"] - border
    stop = wakeup["ready_rise_us"] + border
    shown = (wakeup["time_us"] >= start) & (wakeup["time_us"] <= stop)
    time = wakeup["time_us"][shown]

    figure, (logic, current) = plt.subplots(2, 1, sharex=True, figsize=(WIDTH_IN, 5.2),
                                            gridspec_kw={"height_ratios": [3, 1.2]})
    names = ["VDD", "PD", "EN", "SEL0", "SEL15", "SAE", "READY"]
    supply = float(np.max(wakeup["vdd"]))
    pitch = 1.5 * supply
    offsets = [(len(names) - 1 - lane) * pitch for lane in range(len(names))]
    for signal, offset in zip(WAKEUP_SIGNALS, offsets):
        logic.plot(time, wakeup[signal][shown] + offset, color="C0")
    logic.set_yticks([offset + 0.5 * supply for offset in offsets], names)
    logic.tick_params(axis="y", length=0)
    logic.grid(False, axis="y")
    logic.set_ylabel(f"level (0 V to {supply:.2f} V a trace)")
    logic.set_ylim(-0.25 * supply, offsets[0] + 1.25 * supply)

    average = wakeup["mean_ua"]
    current.plot(time, wakeup["supply_ua"][shown], color="C3")
    current.plot([wakeup["pd_fall_us"], wakeup["ready_rise_us"]], [average, average], color="k",
                 linestyle="--", linewidth=1.2, zorder=3, label=f"mean {average:.0f} uA")
    current.legend(loc="upper left")
    current.set_ylabel("supply current (uA)")
    current.set_xlabel("time (us)")
    current.set_xlim(start, stop)
    figure.tight_layout()
    save(figure, path, description)


def plot_margin(margins, path, description):
    figure, axes = plt.subplots(figsize=(WIDTH_IN, 3.4))
    spreads = {}
    for position, (corner, values) in enumerate(margins.items()):
        spreads[corner] = np.linspace(-0.18, 0.18, len(values)) if len(values) > 1 else np.zeros(1)
        axes.plot(position + spreads[corner], values, "o", markersize=3, color="C0",
                  label="mismatch sample" if position == 0 else None)
    axes.axhline(MARGIN_MIN_MV, color="C3", linestyle="--", label=f"limit, {MARGIN_MIN_MV:.0f} mV")

    least, corner, index = least_margin(margins)
    position = list(margins).index(corner) + spreads[corner][index - 1]
    axes.annotate(f"{least:.0f} mV", (position, least), xytext=(6, -12), textcoords="offset points")

    axes.set_xticks(range(len(margins)), list(margins))
    axes.set_xlim(-0.6, len(margins) - 0.4)
    highest = max(max(values) for values in margins.values())
    axes.set_ylim(0, 1.12 * max(highest, MARGIN_MIN_MV))
    axes.set_xlabel("corner")
    axes.set_ylabel("sense-node margin (mV)")
    axes.legend(loc="lower right")
    figure.tight_layout()
    save(figure, path, description)


def plot_trip(trips, path, description):
    figure, axes = plt.subplots(figsize=(WIDTH_IN, 3.4))
    positions = np.arange(len(trips))
    series = [("model", "real-number model", "o", -0.15),
              ("blank", "transistors, after a blank cell", "^", 0.0),
              ("programmed", "transistors, after a programmed cell", "v", 0.15)]
    for key, label, marker, shift in series:
        axes.plot(positions + shift, [trip[key] for trip in trips.values()], marker, markersize=5,
                  linestyle="none", label=label)
    for limit in (TRIP_MIN_KOHM, TRIP_MAX_KOHM):
        axes.axhline(limit, color="C3", linestyle="--")
    axes.text(len(trips) - 0.45, TRIP_MAX_KOHM, f"limits, {TRIP_MIN_KOHM:.0f} kOhm and {TRIP_MAX_KOHM:.0f} kOhm",
              ha="right", va="bottom", color="C3")

    axes.set_xticks(positions, list(trips))
    axes.set_xlim(-0.6, len(trips) - 0.4)
    highest = max(max(trip.values()) for trip in trips.values())
    axes.set_ylim(0, 1.15 * max(highest, TRIP_MAX_KOHM))
    axes.set_xlabel("corner")
    axes.set_ylabel("trip resistance (kOhm)")
    axes.legend(loc="lower right")
    figure.tight_layout()
    save(figure, path, description)


def plot_por(slow, fast, path, description):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(WIDTH_IN, 4.6))
    for axes, wave, unit in ((upper, slow, "ms"), (lower, fast, "us")):
        axes.plot(wave["time"], wave["vdd"], label="VDD", color="C0")
        axes.plot(wave["time"], wave["por_n"], label="POR_N", color="C1")
        axes.set_xlim(wave["time"][0], wave["time"][-1])
        axes.set_xlabel(f"time ({unit})")
        axes.set_ylabel("voltage (V)")
    upper.legend(loc="lower right")
    figure.tight_layout()
    save(figure, path, description)


def describe(runs):
    parts = []
    for run in runs:
        verdict = read_verdict(run)
        parts.append(f"{run}, {verdict}" if verdict else f"{run}, no report.json")
    return "from " + "; ".join(parts)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="datasheet plots from a sign-off run")
    parser.add_argument("folders", nargs="+", metavar="RUN_FOLDER ... OUT_FOLDER",
                        help="output folders of signoff run or signoff sim, then the folder for the plots")
    parser.add_argument("--corners", default=",".join(CORNERS),
                        help="corners of the margin and trip plots, with commas between them")
    options = parser.parse_args(arguments)
    if len(options.folders) < 2:
        parser.error("needs a run folder and an output folder")
    runs, out = options.folders[:-1], Path(options.folders[-1])
    corners = [corner for corner in options.corners.split(",") if corner]
    if not corners:
        parser.error("no corner")

    # every input is read before the first plot is drawn, and the plots replace the old ones
    # only once all of them are drawn, so a failure never leaves a mixed set
    drafts = {name: out / f".{name}.png.draft" for name in ["wakeup", "margin", "trip", "por"]}
    try:
        data = read_run(runs, corners)
        description = describe(runs)
        out.mkdir(parents=True, exist_ok=True)
        plt.rcParams.update(STYLE)
        plot_wakeup(data["wakeup"], drafts["wakeup"], description)
        plot_margin(data["margin"], drafts["margin"], description)
        plot_trip(data["trip"], drafts["trip"], description)
        plot_por(*data["por"], drafts["por"], description)
        for name, draft in drafts.items():
            draft.replace(out / f"{name}.png")
    except (ValueError, OSError) as failure:
        for draft in drafts.values():
            draft.unlink(missing_ok=True)
        print(f"datasheet_plots: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
