"""Results table of the README from the sign-off's spec/values.csv: one line a row, one column a corner."""
import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

CORNERS = ["typ", "slow_hot", "slow_cold", "fast_cold"]
CONFIG = Path(__file__).resolve().parent.parent / "signoff" / "ullsi.toml"


def drawn_benches(config=CONFIG):
    """Rows whose bench simulates a drawn cell's extracted netlist, with the drawn cells' names.

    The sign-off calls a mixed netlist a schematic, so the table names the extracted cells itself.
    """
    settings = tomllib.loads(config.read_text())
    specs = list(settings.get("spec", []))
    included = settings.get("include")
    if included:
        specs += tomllib.loads((config.parent.parent / included).read_text()).get("spec", [])
    drawn = [cell["name"] for cell in settings.get("cell", []) if cell.get("layout")]
    # deck benches list no cells, and of them only the power deck holds the whole modulator
    holds = {bench["name"]: bench.get("cell", []) for bench in settings.get("bench", [])}
    holds["power"] = settings["library"]["cells"]
    rows = {}
    for spec in specs:
        found = [name for name in drawn if name in holds.get(spec["figure"].split(".")[0], [])]
        if found:
            rows[spec["name"]] = found
    return rows


def span(found):
    """One figure, or the least and greatest of several (a bench that prints one a loop)."""
    if not found:
        return ""
    if len(found) == 1:
        return f"{found[0]:.4g}"
    return f"{min(found):.4g} to {max(found):.4g}"


def netlist_label(row, netlists, extracted):
    labels = sorted(netlists)
    if extracted.get(row) and labels == ["schematic"]:
        return ", ".join(extracted[row]) + " extracted, the rest schematic"
    return ", ".join(labels)


def table(path):
    extracted = drawn_benches()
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
                     + f" | {spread} | {netlist_label(row, netlists[row], extracted)} |")
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: results.py build/signoff/ullsi/spec/values.csv")
    print(table(sys.argv[1]))
