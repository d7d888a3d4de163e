# ------------------------------------------------------------------
# results_table.py   Types the datasheet's results table from a sign-off run
#
# Usage: python3 scripts/results_table.py [--configs A,B] [--corners A,B] VALUES.csv...
#        python3 scripts/results_table.py [--configs A,B] --against SCHEMATIC.csv VALUES.csv
#
# Reads the figures of a `signoff run signoff/coeda.toml` (its spec/values.csv)
# and the rows of signoff/coeda.limits.toml and signoff/coeda.toml, and prints
# an RST list-table: one line a row, the worst figure at each corner (over the
# mismatch samples where the row has them), the limit and the unit. A row with
# no figure is printed as not measured. The output is pasted into section 5 of
# doc/datasheet.rst. With --corners and the values.csv of several runs of
# `signoff sim` (the crossings), only rows with a figure are printed. With
# --against, the worst figure of each row over every corner and sample is set
# beside the worst of a `signoff sim --schematic` run of the same benches;
# rows that only one of the two runs has are left out. --configs reads the
# rows of other configuration files, such as signoff/coeda12.limits.toml and
# signoff/coeda12.toml.
# ------------------------------------------------------------------

import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss", "ff")
CONFIGS = (Path("signoff/coeda.limits.toml"), Path("signoff/coeda.toml"))


def rows():
    """Spec rows in file order: name, bound text, worst-is-larger, unit, about."""
    out = []
    for path in CONFIGS:
        for spec in tomllib.loads(path.read_text()).get("spec", []):
            if "max" in spec:
                bound, larger_is_worse = f"at most {spec['max']:g}", True
            else:
                bound, larger_is_worse = f"at least {spec['min']:g}", False
            out.append((spec["name"], bound, larger_is_worse,
                        spec["unit"], spec.get("about", spec["name"])))
    return out


def figures(values_csv):
    """Worst value of each row at each corner, samples folded in."""
    table = {}
    with open(values_csv, newline="") as f:
        for rec in csv.DictReader(f):
            corner = rec["where"].split()[0]
            table.setdefault(rec["row"], {}).setdefault(corner, []).append(
                float(rec["value"]))
    return table


def worst(per, larger_is_worse):
    """Worst value over every corner and sample, with its corner."""
    pick = max if larger_is_worse else min
    return pick(((value, corner) for corner, values in per.items() for value in values),
                key=lambda pair: pair[0])


def against(schematic_csv, extracted_csv):
    drawn, plain = figures(extracted_csv), figures(schematic_csv)
    print(".. list-table::")
    print("   :header-rows: 1")
    print("   :widths: 44 14 14 14 8")
    print()
    for head in ("Row", "Extracted", "Schematic", "Limit", "Unit"):
        print(f"   {'*' if head == 'Row' else ' '} - {head}")
    for name, bound, larger_is_worse, unit, about in rows():
        if name not in drawn or name not in plain:
            continue
        cells = []
        for table in (drawn, plain):
            value, corner = worst(table[name], larger_is_worse)
            cells.append(f"{value:.3g} ({corner})")
        print(f"   * - {about} ({name})")
        for cell in (*cells, bound, unit):
            print(f"     - {cell}".rstrip())


def main(argv):
    global CONFIGS
    if argv[1:2] == ["--configs"]:
        if len(argv) < 4:
            sys.exit("usage: results_table.py --configs A.toml,B.toml ...")
        CONFIGS = tuple(Path(name) for name in argv[2].split(","))
        argv = argv[:1] + argv[3:]
    if argv[1:2] == ["--against"]:
        if len(argv) != 4:
            sys.exit("usage: results_table.py --against SCHEMATIC.csv VALUES.csv")
        against(argv[2], argv[3])
        return
    corners, files = CORNERS, argv[1:]
    if files[:1] == ["--corners"]:
        if len(files) < 2:
            sys.exit("usage: results_table.py [--corners A,B] VALUES.csv...")
        corners, files = tuple(files[1].split(",")), files[2:]
    if not files:
        sys.exit("usage: results_table.py [--corners A,B] VALUES.csv...")
    found = {}
    for path in files:
        for row, per in figures(path).items():
            for corner, values in per.items():
                found.setdefault(row, {}).setdefault(corner, []).extend(values)
    only_measured = corners != CORNERS
    print(".. list-table::")
    print("   :header-rows: 1")
    print("   :widths: " + " ".join(["40"] + ["12"] * len(corners) + ["14", "10"]))
    print()
    print("   * - Row")
    for head in (*corners, "Limit", "Unit"):
        print(f"     - {head}")
    for name, bound, larger_is_worse, unit, about in rows():
        per = {corner: values for corner, values in found.get(name, {}).items() if corner in corners}
        if only_measured and not per:
            continue
        pick = max if larger_is_worse else min
        cells = [f"{pick(per[c]):.3g}" if c in per else "" for c in corners]
        if not per:
            cells[0] = "not measured"
        print(f"   * - {about} ({name})")
        for cell in (*cells, bound, unit):
            print(f"     - {cell}".rstrip())


if __name__ == "__main__":
    main(sys.argv)
