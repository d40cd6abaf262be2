"""Stock OpenROAD flow on ullsi_ec at 40.96 MHz: violations, and derated slack at the slow and fast corners."""
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "ullsi_ec" / "config.mk"
SDC = ROOT / "flow" / "ullsi_ec" / "constraint.sdc"
DESIGN = "ullsi_ec"
PLATFORM = "ihp-sg13g2"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
DERATE_PCT = 5
FLOW_TIMEOUT_S = 3600
STA_TIMEOUT_S = 300

STA_SCRIPT = """\
read_liberty {liberty}
read_db {odb}
set ::clock_tree_built 1
read_sdc {sdc}
read_spef {spef}
set_timing_derate -early {early}
set_timing_derate -late {late}
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""


class FlowError(Exception):
    pass


def run(command, folder, log, timeout):
    with open(log, "w") as out:
        try:
            result = subprocess.run(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                    timeout=timeout)
        except FileNotFoundError as error:
            raise FlowError(f"cannot start {command[0]}: {error}") from error
        except subprocess.TimeoutExpired as error:
            raise FlowError(f"{command[0]} timed out after {timeout} s, see {log}") from error
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")
    return Path(log).read_text()


def existing(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path


def last_count(text, pattern, what):
    found = re.findall(pattern, text, flags=re.MULTILINE)
    if not found:
        raise FlowError(f"no line gives the {what}")
    return int(found[-1])


def routing_markers(report, log):
    """Markers in the detailed router's report, which must agree with its log."""
    markers = 0
    for number, line in enumerate(existing(report).read_text().splitlines(), start=1):
        if line.startswith("violation type:"):
            markers += 1
        elif not (line.startswith((" ", "\t")) and markers) and line.strip():
            raise FlowError(f"{report}:{number}: unparsed line {line!r}")
    logged = last_count(existing(log).read_text(), r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.",
                        "routing violations")
    if logged != markers:
        raise FlowError(f"{report} holds {markers} markers, the router's log says {logged}")
    return markers


def antenna_violations(report, log):
    """Nets that break the antenna rule in the last check after routing."""
    text = existing(log).read_text()
    nets = last_count(text, r"\[INFO ANT-0002\] Found (\d+) net violations\.", "antenna net violations")
    pins = last_count(text, r"\[INFO ANT-0001\] Found (\d+) pin violations\.", "antenna pin violations")
    if (nets == 0) != (pins == 0):
        raise FlowError(f"{log}: {nets} antenna nets against {pins} pins")
    if nets == 0 and existing(report).read_text().strip():
        raise FlowError(f"{report} is not empty although the log finds no antenna violation")
    return nets


def corner_slack(corner, liberty, results, folder):
    script = folder / f"sta_{corner}.tcl"
    script.write_text(STA_SCRIPT.format(
        liberty=liberty, odb=existing(results / "6_final.odb"), sdc=existing(SDC),
        spef=existing(results / "6_final.spef"),
        early=1 - DERATE_PCT / 100, late=1 + DERATE_PCT / 100))
    log = run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
              folder, folder / f"sta_{corner}.log", STA_TIMEOUT_S)
    setup = re.search(r"check_setup begin\n(.*?)check_setup end\n", log, flags=re.DOTALL)
    if setup is None or setup.group(1).strip():
        raise FlowError(f"check_setup at {corner} is not clean, see sta_{corner}.log")
    slack = {}
    for side in ("max", "min"):
        found = re.findall(rf"^worst slack {side} (-?\d+\.\d+)$", log, flags=re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"no {side} slack at {corner}, see sta_{corner}.log")
        slack[side] = float(found[0])
    return slack["max"], slack["min"]


def worst(slacks):
    """Least setup and least hold slack over the corners' (setup, hold) pairs."""
    if not slacks:
        raise FlowError("no corner was timed")
    return min(setup for setup, _ in slacks), min(hold for _, hold in slacks)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    flow_home = os.environ.get("FLOW_HOME")
    try:
        if not folder or not Path(folder).is_dir():
            raise FlowError("SIGNOFF_DIR is not set to a folder")
        if not flow_home or not (Path(flow_home) / "Makefile").is_file():
            raise FlowError("FLOW_HOME does not hold the flow's Makefile")
        for tool in ("make", "yosys", "openroad", "klayout"):
            if shutil.which(tool) is None:
                raise FlowError(f"missing tool: {tool}")
        existing(CONFIG)
        platform = Path(flow_home) / "platforms" / PLATFORM

        # flow, from an empty work folder
        work = Path(folder) / "ec_flow"
        shutil.rmtree(work, ignore_errors=True)
        work.mkdir()
        wall = time.monotonic()
        cpu = os.times()
        run(["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
             f"WORK_HOME={work}", f"FLOW_HOME={flow_home}", "NUM_CORES=1", "finish"],
            work, work / "flow.log", FLOW_TIMEOUT_S)
        wall = time.monotonic() - wall
        done = os.times()
        cpu = done.children_user + done.children_system - cpu.children_user - cpu.children_system

        tail = Path(PLATFORM) / DESIGN / "base"
        results, reports, logs = (work / kind / tail for kind in ("results", "reports", "logs"))
        violations = (routing_markers(reports / "5_route_drc.rpt", logs / "5_2_route.log")
                      + antenna_violations(reports / "drt_antennas.log", logs / "5_2_route.log"))

        # each corner alone
        setup, hold = worst([corner_slack(corner, existing(platform / "lib" / liberty), results, work)
                             for corner, liberty in CORNERS.items()])
    except FlowError as error:
        print(f"ec_flow: {error}", file=sys.stderr)
        return 1

    print(f"flow time: {wall:.0f} s wall, {cpu:.0f} s CPU")
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"derate_pct = {DERATE_PCT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
