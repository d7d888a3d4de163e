# ------------------------------------------------------------------
# results_table.py   Types the datasheet's results table from a sign-off run
#
# Usage: python3 scripts/results_table.py build/signoff/coeda/spec/values.csv
#
# Reads the figures of a `signoff run signoff/coeda.toml` (its spec/values.csv)
# and the rows of signoff/coeda.limits.toml and signoff/coeda.toml, and prints
# an RST list-table: one line a row, the worst figure at each corner (over the
# mismatch samples where the row has them), the limit and the unit. A row with
# no figure is printed as not measured. The output is pasted into section 5 of
# doc/datasheet.rst.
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


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: results_table.py VALUES.csv")
    found = figures(argv[1])
    print(".. list-table::")
    print("   :header-rows: 1")
    print("   :widths: 40 12 12 12 14 10")
    print()
    print("   * - Row")
    for head in (*CORNERS, "Limit", "Unit"):
        print(f"     - {head}")
    for name, bound, larger_is_worse, unit, about in rows():
        per = found.get(name, {})
        pick = max if larger_is_worse else min
        cells = [f"{pick(per[c]):.3g}" if c in per else "" for c in CORNERS]
        if not per:
            cells[0] = "not measured"
        print(f"   * - {about} ({name})")
        for cell in (*cells, bound, unit):
            print(f"     - {cell}".rstrip())


if __name__ == "__main__":
    main(sys.argv)
