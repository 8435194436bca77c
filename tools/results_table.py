#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# results_table.py    Results table from sign-off value files
# ----------------------------------------------------------------------------

import argparse
import csv
import math
import sys
import tomllib

CORNERS = ["tt", "ss_cold", "ff_hot"]


class TableError(Exception):
    pass


# ============================================================================
# Inputs
# ============================================================================

def read_rows(paths):
    """Rows of the configuration files, in order, with their limits."""
    rows = []
    for path in paths:
        try:
            with open(path, "rb") as handle:
                config = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TableError(f"{path}: {error}") from None
        for spec in config.get("spec", []):
            if "name" not in spec:
                raise TableError(f"{path}: a row without a name")
            rows.append({"name": spec["name"], "min": spec.get("min"), "max": spec.get("max"),
                         "unit": spec.get("unit", ""), "stretch": bool(spec.get("stretch", False))})
    return rows


def read_values(path):
    """Values of one run as {row: {corner: [(value, netlist), ...]}}."""
    values = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
                raise TableError(f"{path}: not a values file (header {reader.fieldnames})")
            for line, record in enumerate(reader, start=2):
                try:
                    value = float(record["value"])
                except (TypeError, ValueError):
                    raise TableError(f"{path}:{line}: value {record['value']!r} is not a number") from None
                if not math.isfinite(value):
                    raise TableError(f"{path}:{line}: value {value} is not finite")
                where = (record["where"] or "").split()
                if not where:
                    raise TableError(f"{path}:{line}: no corner")
                corner = where[0].rstrip(",")
                values.setdefault(record["row"], {}).setdefault(corner, []).append((value, record["netlist"]))
    except OSError as error:
        raise TableError(f"{path}: cannot read ({error.strerror})") from None
    return values


# ============================================================================
# Worst value
# ============================================================================

def worst(samples, low, high):
    """The value closest to failing its limits, or (first, last) of the range with no limit."""
    if not samples:
        return None
    if low is None and high is None:
        ordered = sorted(samples)
        return (ordered[0], ordered[-1]) if ordered[0] != ordered[-1] else ordered[0]

    def margin(value):
        margins = []
        if low is not None:
            margins.append(value - low)
        if high is not None:
            margins.append(high - value)
        return min(margins)

    return min(samples, key=margin)


def figure(value):
    if value is None:
        return "no value"
    if isinstance(value, tuple):
        return f"{figure(value[0])} to {figure(value[1])}"
    if value == 0:
        return "0"
    digits = min(4, max(1, 3 - int(math.floor(math.log10(abs(value))))))
    return f"{value:.{digits}f}"


def limit_text(row):
    unit = f" {row['unit']}" if row["unit"] else ""
    low, high = row["min"], row["max"]
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}{unit}"
    elif low is not None:
        text = f"at least {low:g}{unit}"
    elif high is not None:
        text = f"at most {high:g}{unit}"
    else:
        text = "reported"
    return text + (" (stretch)" if row["stretch"] and text != "reported" else "")


# ============================================================================
# Table
# ============================================================================

def table(rows, runs):
    """Lines of cells: row, limit, then each corner for each run."""
    lines = []
    for row in rows:
        cells = [row["name"], limit_text(row)]
        for corner in CORNERS:
            for values in runs:
                samples = [value for value, _ in values.get(row["name"], {}).get(corner, [])]
                cells.append(figure(worst(samples, row["min"], row["max"])))
        lines.append(cells)
    return lines


def markdown(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(cells) + " |" for cells in lines]
    return "\n".join(out) + "\n"


def rst(header, lines):
    out = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + lines:
        out.append(f"   * - {cells[0]}")
        out += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="results table from sign-off value files")
    parser.add_argument("--config", action="append", required=True, help="TOML file with [[spec]] rows")
    parser.add_argument("--run", action="append", required=True, metavar="LABEL=VALUES_CSV")
    parser.add_argument("--format", choices=["md", "rst"], default="md")
    options = parser.parse_args(argv)
    try:
        rows = read_rows(options.config)
        labels, runs = [], []
        for item in options.run:
            if "=" not in item:
                raise TableError(f"--run {item!r}: expected LABEL=FILE")
            label, path = item.split("=", 1)
            labels.append(label)
            runs.append(read_values(path))
        header = ["Row", "Limit"] + [f"{corner} {label}" for corner in CORNERS for label in labels]
        lines = table(rows, runs)
    except TableError as error:
        print(f"results_table.py: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(markdown(header, lines) if options.format == "md" else rst(header, lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
