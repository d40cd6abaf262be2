"""Reset of the error-correction RTL in Icarus: output bits that are unknown in and after reset."""
import os
import re
import sys
from pathlib import Path

from ullsi import icarus

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "benches" / "ec" / "ec_reset_tb.sv", ROOT / "rtl" / "ullsi_ec.sv"]
CHECKS = 102
TIMEOUT_S = 120


def figure(log, name):
    found = re.findall(rf"^{name} = (\d+)$", log, flags=re.MULTILINE)
    if len(found) != 1:
        raise RuntimeError(f"the testbench printed {name} {len(found)} times")
    return int(found[0])


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        print("SIGNOFF_DIR is not set to a folder", file=sys.stderr)
        return 1
    try:
        log = icarus.simulate(SOURCES, Path(folder), "ec_reset", timeout=TIMEOUT_S)
        checks = figure(log, "checks")
        if checks != CHECKS:
            raise RuntimeError(f"the testbench made {checks} checks, expected {CHECKS}")
        unknown = figure(log, "unknown_outputs")
    except RuntimeError as error:
        print(f"ec_reset: {error}", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
