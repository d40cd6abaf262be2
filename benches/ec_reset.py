"""Reset of the error-correction RTL in Icarus: output bits that are unknown in and after reset."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "benches" / "ec" / "ec_reset_tb.sv", ROOT / "rtl" / "ullsi_ec.sv"]
CHECKS = 102
TIMEOUT_S = 120


def run(command, folder, log):
    """Runs a tool and keeps its output in a log in the run folder."""
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError as error:
        raise RuntimeError(f"cannot start {command[0]}: {error}") from error
    except subprocess.TimeoutExpired as error:
        raise RuntimeError(f"{command[0]} timed out after {TIMEOUT_S} s") from error
    # kept out of the bench's output, where the testbench's lines would count as figures
    (folder / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"{command[0]} exited with {result.returncode}, see {folder / log}")
    return result.stdout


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
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise RuntimeError(f"missing tool: {tool}")
        for source in SOURCES:
            if not source.is_file():
                raise RuntimeError(f"missing file {source}")
        run(["iverilog", "-g2012", "-o", "ec_reset.vvp", *map(str, SOURCES)], Path(folder), "iverilog.log")
        log = run(["vvp", "-n", "ec_reset.vvp"], Path(folder), "vvp.log")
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
