"""Results table of the README from the sign-off's spec/values.csv: one line a row, one column a corner."""
import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

CORNERS = ["typ", "slow_hot", "slow_cold", "fast_cold"]
CONFIG = Path(__file__).resolve().parent.parent / "signoff" / "ullsi.toml"


def specs(config=CONFIG):
    settings = tomllib.loads(config.read_text())
    found = list(settings.get("spec", []))
    included = settings.get("include")
    if included:
        found += tomllib.loads((config.parent.parent / included).read_text()).get("spec", [])
    return found


def figures(config=CONFIG):
    return {spec["name"]: spec["figure"] for spec in specs(config)}


def drawn_benches(config=CONFIG):
    """Rows whose bench simulates a drawn cell's extracted netlist, with the drawn cells' names.

    The sign-off calls a mixed netlist a schematic, so the table names the extracted cells itself.
    """
    settings = tomllib.loads(config.read_text())
    drawn = [cell["name"] for cell in settings.get("cell", []) if cell.get("layout")]
    # deck benches list no cells, and of them only the power deck holds the whole modulator
    holds = {bench["name"]: bench.get("cell", []) for bench in settings.get("bench", [])}
    holds["power"] = settings["library"]["cells"]
    rows = {}
    for spec in specs(config):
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


# benches that judge no netlist of their own
SOURCES = {
    "model": "model, its parameters from block benches on {netlist}",
    "modulator_dc.model_diff_pct_fs": "model against transistors, {netlist}",
    "ec_bench": "RTL in Icarus",
    "ec_reset": "RTL in Icarus",
    "ec_flow": "RTL through the stock flow",
}


def netlist_label(row, netlists, extracted, figure=""):
    labels = sorted(netlists)
    if extracted.get(row) and labels == ["schematic"]:
        netlist = ", ".join(extracted[row]) + " extracted, the rest schematic"
    else:
        netlist = ", ".join(labels)
    for key in (figure, figure.split(".")[0]):
        if key in SOURCES:
            return SOURCES[key].format(netlist=netlist)
    return netlist


def table(path):
    extracted = drawn_benches()
    names = figures()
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
                     + f" | {spread} | {netlist_label(row, netlists[row], extracted, names.get(row, ''))} |")
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: results.py build/signoff/ullsi/spec/values.csv")
    print(table(sys.argv[1]))
