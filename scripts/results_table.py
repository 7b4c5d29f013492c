"""Markdown table of the rows of a sign-off run: worst value, its corner and the verdict against the limit."""
import csv
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def limits(paths):
    rows = {}
    for path in paths:
        with open(path, "rb") as file:
            for row in tomllib.load(file).get("spec", []):
                rows[row["name"]] = row
    return rows


def worst(row, values):
    if "min" in row and "max" not in row:
        return min(values)
    if "max" in row and "min" not in row:
        return max(values)
    return min(values, key=lambda pair: min(pair[0] - row["min"], row["max"] - pair[0]))


def read_values(path):
    if not path.is_file():
        raise SystemExit(f"{path}: missing file")
    measured = defaultdict(list)
    with open(path) as file:
        for entry in csv.DictReader(file):
            measured[entry["row"]].append((float(entry["value"]), entry["where"]))
    return measured


def run_figures(spec_folder, figure):
    """Values of a figure in every run folder of its bench, and the runs that printed none.

    values.csv leaves out a row when any of its runs printed no figure, so such rows are read
    back from the run logs themselves.
    """
    bench, name = figure.split(".", 1)
    found, missing = [], []
    folder = spec_folder / bench
    runs = sorted(path for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []
    for run in runs:
        values = []
        for log in ("run.log", "post.log", "command.log"):
            path = run / log
            if not path.is_file():
                continue
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE_LINE.match(line)
                if match and match.group(1) == name:
                    try:
                        values.append(float(match.group(2)))
                    except ValueError:
                        pass
        if values:
            found += [(value, run.name) for value in values]
        else:
            missing.append(run.name)
    return found, missing


def bound_text(row):
    bound = " to ".join(str(row[key]) for key in ("min", "max") if key in row)
    prefix = "at least " if "max" not in row else "at most " if "min" not in row else ""
    return f"{prefix}{bound} {row.get('unit', '')}".rstrip()


def results(run_folder, configs):
    """Each row with its figure, limit text, worst value, where it was and its status.

    value is None for a row that no run measured.
    """
    spec_folder = Path(run_folder) / "spec"
    rows = limits(configs)
    measured = read_values(spec_folder / "values.csv")
    for name, row in rows.items():
        missing = []
        values = measured.get(name)
        if not values:
            values, missing = run_figures(spec_folder, row["figure"])
        if not values:
            yield {"name": name, "row": row, "limit": bound_text(row), "value": None, "where": "", "status": ""}
            continue
        value, where = worst(row, values)
        inside = row.get("min", value) <= value <= row.get("max", value) and not missing
        status = "stretch, " if row.get("stretch") else ""
        status += "met" if inside else "not met"
        if missing:
            where += f" (no figure at {', '.join(missing)})"
        yield {"name": name, "row": row, "limit": bound_text(row), "value": value, "where": where, "status": status}


def table(run_folder, configs):
    lines = ["| Row | Figure | Limit | Worst | Where | Status |", "|---|---|---|---|---|---|"]
    for result in results(run_folder, configs):
        figure = result["row"]["figure"]
        if result["value"] is None:
            lines.append(f"| {result['name']} | {figure} | {result['limit']} | not measured | | |")
        else:
            lines.append(f"| {result['name']} | {figure} | {result['limit']} | {result['value']:.4g} | "
                         f"{result['where']} | {result['status']} |")
    return "\n".join(lines)


def main(run_folder, *configs):
    print(table(run_folder, configs))


if __name__ == "__main__":
    main(*sys.argv[1:])
