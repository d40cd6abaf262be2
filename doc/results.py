"""Results table of the README from the sign-off's spec/values.csv: one line a row, one column a corner."""
import csv
import sys
from collections import defaultdict

CORNERS = ["typ", "slow_hot", "slow_cold", "fast_cold"]


def table(path):
    values = defaultdict(dict)
    units, netlists, order = {}, {}, []
    with open(path, newline="") as f:
        for record in csv.DictReader(f):
            row, where = record["row"], record["where"]
            if row not in values:
                order.append(row)
            values[row].setdefault(where, []).append(float(record["value"]))
            units[row] = record["unit"]
            netlists.setdefault(row, set()).add(record["netlist"])
    lines = ["| Row | Unit | " + " | ".join(CORNERS) + " | Mismatch | Netlist |",
             "|---" * (len(CORNERS) + 4) + "|"]
    for row in order:
        cells = [" to ".join(f"{v:.4g}" for v in values[row].get(c, [])) for c in CORNERS]
        spread = "; ".join(f"{where}: " + " to ".join(f"{v:.4g}" for v in found)
                           for where, found in values[row].items() if where not in CORNERS)
        lines.append(f"| {row} | {units[row]} | " + " | ".join(cells)
                     + f" | {spread} | {', '.join(sorted(netlists[row]))} |")
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: results.py build/signoff/ullsi/spec/values.csv")
    print(table(sys.argv[1]))
