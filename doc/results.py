"""Results table of the README from the sign-off's spec/values.csv: one line a row, one column a corner."""
import csv
import sys
from collections import defaultdict

CORNERS = ["typ", "slow_hot", "slow_cold", "fast_cold"]


def span(found):
    """One figure, or the least and greatest of several (a bench that prints one a loop)."""
    if not found:
        return ""
    if len(found) == 1:
        return f"{found[0]:.4g}"
    return f"{min(found):.4g} to {max(found):.4g}"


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
        cells = [span(values[row].get(c, [])) for c in CORNERS]
        spread = "; ".join(f"{where}: {span(found)}" for where, found in values[row].items() if where not in CORNERS)
        lines.append(f"| {row} | {units[row]} | " + " | ".join(cells)
                     + f" | {spread} | {', '.join(sorted(netlists[row]))} |")
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: results.py build/signoff/ullsi/spec/values.csv")
    print(table(sys.argv[1]))
