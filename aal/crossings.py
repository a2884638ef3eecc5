"""Table of the crossing runs from the spec/values.csv that signoff sim leaves.

Each run folder holds one corner. A bench that ran there has its folder under
spec/BENCH/, and every row of the configuration that reads that bench is
expected in values.csv; a row with no value is a failed run and is shown as
such. A missing or unreadable values.csv stops the script, because then the
run itself did not finish.
"""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
COLUMNS = ["row", "where", "value", "unit", "netlist"]


def load_config(path, root=ROOT):
    """Corners and rows of a signoff configuration, includes resolved."""
    corners, rows = {}, {}
    pending = [Path(path)]
    seen = set()
    while pending:
        name = pending.pop()
        file = name if name.is_absolute() else root / name
        if file in seen:
            continue
        seen.add(file)
        with open(file, "rb") as handle:
            data = tomllib.load(handle)
        include = data.get("include", [])
        pending.extend(Path(item) for item in ([include] if isinstance(include, str) else include))
        for corner in data.get("corner", []):
            corners[corner["name"]] = corner
        for row in data.get("spec", []):
            if "samples" not in row:
                rows[row["name"]] = row
    return corners, rows


def read_values(folder):
    """Values of one run folder as {row: [(where, value, unit)]}."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no values.csv, the run did not finish")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != COLUMNS:
            raise ValueError(f"{path}: header {header} is not {COLUMNS}")
        for number, line in enumerate(reader, start=2):
            if len(line) != len(COLUMNS):
                raise ValueError(f"{path}:{number}: {len(line)} fields")
            row, where, value, unit, _ = line
            try:
                number_value = float(value)
            except ValueError:
                raise ValueError(f"{path}:{number}: value {value!r} is not a number") from None
            if not math.isfinite(number_value):
                raise ValueError(f"{path}:{number}: value {value!r} is not finite")
            values.setdefault(row, []).append((where, number_value, unit))
    return values


def benches_run(folder):
    """Benches and corners that have a run folder under spec/."""
    runs = {}
    spec = Path(folder) / "spec"
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs[bench.name] = sorted(path.name for path in bench.iterdir() if path.is_dir())
    return runs


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    else:
        text = f"at most {high:g}"
    return text + (" (stretch)" if row.get("stretch") else "")


def margin(row, value):
    """Distance inside the limits, negative outside."""
    low, high = row.get("min"), row.get("max")
    return min(math.inf if low is None else value - low, math.inf if high is None else high - value)


def corner_of(folder_name, corner_info):
    """Corner of a run folder; runs with parameters append them to its name."""
    if folder_name in corner_info:
        return folder_name
    matches = [name for name in corner_info if folder_name.startswith(name + "_")]
    return max(matches, key=len) if matches else folder_name


def collect(folders, rows, corner_info):
    """Cells of the table as {row: {corner: text}}, and the corners in order."""
    table, corners = {}, []
    for folder in folders:
        values = read_values(folder)
        for bench, bench_corners in benches_run(folder).items():
            for corner in (corner_of(name, corner_info) for name in bench_corners):
                if corner not in corners:
                    corners.append(corner)
                for name, row in rows.items():
                    if row["figure"].split(".")[0] != bench:
                        continue
                    found = [value for where, value, _ in values.get(name, [])
                             if where.split()[0] == corner]
                    if not found:
                        text = "failed"
                    else:
                        worst = min(found, key=lambda value: margin(row, value))
                        text = f"{worst:.4g}" + ("" if margin(row, worst) >= 0 else " (missed)")
                    table.setdefault(name, {})[corner] = text
    return table, corners


def corner_text(corner):
    parts = [corner.get("process", ""), f"{corner.get('vdd', '')} V", f"{corner.get('temp', '')} C"]
    if "res" in corner:
        parts.append(f"res {corner['res']}, cap {corner['cap']}")
    return ", ".join(parts)


def rst_table(header, lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    out = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    for line in lines:
        out.append("  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip())
    out.append(rule)
    return out


def render(table, corners, rows, corner_info, config):
    text = [f".. Generated by aal/crossings.py from the spec/values.csv of each run of {config};",
            "   make crossings writes it to build/crossings/crossings.rst.", ""]
    text += rst_table(["corner", "conditions"],
                      [[name, corner_text(corner_info.get(name, {}))] for name in corners])
    text.append("")
    lines = []
    for name in rows:
        if name not in table:
            continue
        row = rows[name]
        lines.append([name, limit_text(row)] + [table[name].get(corner, "not run") for corner in corners]
                     + [row.get("unit", "")])
    text += rst_table(["row", "limit"] + corners + ["unit"], lines)
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folders", nargs="+", type=Path, help="signoff sim --out folders, one corner each")
    parser.add_argument("--config", default="benches/crossings.toml")
    parser.add_argument("--out", type=Path, help="file for the table; standard output without it")
    args = parser.parse_args(argv)

    corner_info, rows = load_config(args.config)
    table, corners = collect(args.folders, rows, corner_info)
    if not table:
        raise SystemExit("no rows of the configuration were run in these folders")
    text = render(table, corners, rows, corner_info, args.config)
    if args.out:
        args.out.write_text(text)
    else:
        sys.stdout.write(text)


if __name__ == "__main__":
    main()
