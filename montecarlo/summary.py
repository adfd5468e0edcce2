#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# summary.py : statistics and histograms of the mismatch run
# ------------------------------------------------------------------------------
import argparse
import csv
import math
import os
import re
import sys
import tomllib

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ["tt", "ss_cold", "ff_hot"]
SAMPLE = re.compile(r"^(\w+?) sample (\d+)$")
FIGURE = re.compile(r"^(\w+) = (\S+)$")


# ==============================================================================
# Reading the run
# ==============================================================================
def read_rows(config):
    with open(config, "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    return {row["name"]: row for row in rows}


def read_values(run, rows):
    """Row values of every sample, by row and corner."""
    samples = {}
    path = os.path.join(run, "spec", "values.csv")
    if not os.path.isfile(path):
        raise SystemExit(f"summary: {path} is missing; run signoff on the mismatch configuration first")
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            if record["row"] not in rows:
                continue
            value = float(record["value"])
            match = SAMPLE.match(record["where"])
            if match:
                samples.setdefault((record["row"], match.group(1)), {})[int(match.group(2))] = value
            else:
                raise SystemExit(f"summary: unread place {record['where']!r} in {path}")
    return samples


def printed(folder, name):
    """One printed figure of a run, or None while the run has not printed it."""
    for log in ("command.log", "run.log"):
        path = os.path.join(folder, log)
        if not os.path.isfile(path):
            continue
        with open(path) as handle:
            for line in handle:
                match = FIGURE.match(line.strip())
                if match and match.group(1) == name:
                    return float(match.group(2))
    return None


def read_figure(folder, name):
    value = printed(folder, name)
    if value is None:
        raise SystemExit(f"summary: {name} is missing from {folder}")
    return value


def read_logs(run, rows, count):
    """Row values read from each sample's own log, for a run that has not finished.

    Returns the values and the runs that have not printed their figure yet."""
    samples = {}
    unfinished = []
    for name, row in rows.items():
        bench, figure = row["figure"].split(".")
        for corner in CORNERS:
            for index in range(1, count + 1):
                value = printed(os.path.join(run, "spec", bench, f"{corner}_sample_{index}"), figure)
                if value is None:
                    unfinished.append((name, corner, index))
                else:
                    samples.setdefault((name, corner), {})[index] = value
    return samples, unfinished


def signed_offsets(run, corner, indices):
    folder = os.path.join(run, "spec", "startup")
    return [read_figure(os.path.join(folder, f"{corner}_sample_{index}"), "offset_signed_uv") for index in indices]


# ==============================================================================
# Statistics
# ==============================================================================
def within(row, value):
    if "max" in row and value > row["max"]:
        return False
    if "min" in row and value < row["min"]:
        return False
    return True


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return ", ".join(parts)


def worst(row, values):
    """Sample furthest past (or nearest to) its limit."""
    if "max" in row:
        return max(values.items(), key=lambda item: item[1])
    return min(values.items(), key=lambda item: item[1])


def statistics(rows, samples, partial=False, expected=None):
    table = []
    for name, row in rows.items():
        for corner in CORNERS:
            values = samples.get((name, corner))
            if not values and partial:
                table.append({"row": name, "figure": row["figure"], "corner": corner, "unit": row.get("unit", ""),
                              "limit": limit_text(row), "samples": 0, "mean": math.nan, "sigma": math.nan,
                              "worst": math.nan, "worst_sample": "-", "within": 0})
                continue
            if not values:
                raise SystemExit(f"summary: no samples of {name} at {corner}")
            data = np.array(list(values.values()))
            index, value = worst(row, values)
            table.append({
                "row": name, "figure": row["figure"], "corner": corner, "unit": row.get("unit", ""),
                "limit": limit_text(row),
                "samples": expected or len(data), "mean": float(np.mean(data)), "sigma": float(np.std(data, ddof=1)) if len(data) > 1 else math.nan,
                "worst": value, "worst_sample": index,
                "within": sum(within(row, item) for item in data),
            })
    return table


def misses(rows, samples):
    """Every sample outside a limit, with all its row figures."""
    listed = []
    for name, row in rows.items():
        for corner in CORNERS:
            for index, value in sorted(samples.get((name, corner), {}).items()):
                if within(row, value):
                    continue
                others = {other: samples.get((other, corner), {}).get(index, math.nan) for other in rows}
                listed.append({"row": name, "corner": corner, "sample": index, "value": value, "others": others})
    return listed


# ==============================================================================
# Output
# ==============================================================================
def number(value):
    if math.isnan(value):
        return "n/a"
    return f"{value:.4g}"


def write_csv(table, path, command):
    with open(path, "w", newline="") as handle:
        handle.write(f"# made by: {command}\n")
        writer = csv.DictWriter(handle, fieldnames=list(table[0]))
        writer.writeheader()
        writer.writerows(table)
    print(f"wrote {path}")


def print_table(table):
    heads = ["Row", "Corner", "Limit", "Mean", "Sigma", "Worst (sample)", "Within limit"]
    lines = [[f"{line['row']} ({line['unit']})", line["corner"], line["limit"], number(line["mean"]),
              number(line["sigma"]), f"{number(line['worst'])} ({line['worst_sample']})",
              f"{line['within']} of {line['samples']}"] for line in table]
    widths = [max(len(text) for text in column) for column in zip(heads, *lines)]
    rule = "  ".join("=" * width for width in widths)
    print(rule)
    print("  ".join(text.ljust(width) for text, width in zip(heads, widths)).rstrip())
    print(rule)
    for cells in lines:
        print("  ".join(text.ljust(width) for text, width in zip(cells, widths)).rstrip())
    print(rule)
    print()


def print_misses(listed, rows):
    if not listed:
        print("No sample is outside a limit.")
        return
    names = list(rows)
    print("Samples outside a limit, with every row figure of the same run:")
    print()
    for miss in listed:
        figures = ", ".join(f"{name} {number(miss['others'][name])}" for name in names)
        print(f"- {miss['row']} {number(miss['value'])} at {miss['corner']} sample {miss['sample']}: {figures}")
    print()


def histogram(series, label, path, run, limit=None):
    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    axes.grid(True, alpha=0.3)
    everything = np.concatenate([np.asarray(values) for values in series.values()])
    edges = np.histogram_bin_edges(everything, bins=15)
    for corner, values in series.items():
        axes.hist(values, bins=edges, histtype="step", lw=1.5, label=f"{corner} ({len(values)})")
    for value in limit or []:
        axes.axvline(value, color="0.3", ls="--", lw=1)
    axes.set_xlabel(label)
    axes.set_ylabel("samples")
    axes.legend(fontsize=8)
    figure.text(0.99, 0.01, run, ha="right", va="bottom", fontsize=6, color="0.4")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path}")


def main():
    parser = argparse.ArgumentParser(description="Statistics and histograms of the mismatch run")
    parser.add_argument("--config", default="montecarlo/maziq.toml")
    parser.add_argument("--run", default="build/signoff/maziq_montecarlo")
    parser.add_argument("--output", default="doc")
    parser.add_argument("--label", required=True, help="run named on the plots, e.g. its commit")
    parser.add_argument("--rows", nargs="+", help="rows of the configuration to summarise, when only some benches ran")
    parser.add_argument("--unfinished", type=int, metavar="SAMPLES",
                        help="read each run's own log, for a run of SAMPLES samples a corner that has not finished")
    arguments = parser.parse_args()
    command = "python montecarlo/summary.py " + " ".join(sys.argv[1:])

    rows = read_rows(arguments.config)
    if arguments.rows:
        unknown = set(arguments.rows) - set(rows)
        if unknown:
            raise SystemExit(f"summary: no row {', '.join(sorted(unknown))} in {arguments.config}")
        rows = {name: rows[name] for name in arguments.rows}
    if arguments.unfinished:
        samples, unfinished = read_logs(arguments.run, rows, arguments.unfinished)
        print(f"{len(unfinished)} sample runs of {len(rows) * len(CORNERS) * arguments.unfinished} had not printed their figure:")
        for name, corner, index in unfinished:
            print(f"- {name} at {corner} sample {index}")
        print()
    else:
        samples = read_values(arguments.run, rows)
    table = statistics(rows, samples, partial=bool(arguments.unfinished), expected=arguments.unfinished)
    write_csv(table, os.path.join(arguments.output, "montecarlo.csv"), command)
    print_table(table)
    print_misses(misses(rows, samples), rows)

    offsets = {corner: signed_offsets(arguments.run, corner, sorted(samples[("offset", corner)])) for corner in CORNERS}
    histogram(offsets, "start-up offset, signed (uV), extracted comparator and pumps",
              os.path.join(arguments.output, "montecarlo_offset.png"), arguments.label,
              [-rows["offset"]["max"], rows["offset"]["max"]])
    if "resolution_step" not in rows:
        return 0
    steps = {corner: list(samples.get(("resolution_step", corner), {}).values()) for corner in CORNERS}
    histogram(steps, "step resolution, 3 sigma (uV), model",
              os.path.join(arguments.output, "montecarlo_step.png"), arguments.label,
              [rows["resolution_step"]["max"]])
    return 0


if __name__ == "__main__":
    sys.exit(main())
