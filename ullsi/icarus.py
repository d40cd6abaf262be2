"""Icarus Verilog runs of the error-correction testbenches."""
import shutil
import subprocess


class IcarusError(RuntimeError):
    pass


def run(command, folder, log, timeout):
    """Runs a tool and keeps its output in a log in the run folder."""
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise IcarusError(f"cannot start {command[0]}: {error}") from error
    except subprocess.TimeoutExpired as error:
        raise IcarusError(f"{command[0]} timed out after {timeout} s") from error
    # kept out of the bench's output, where the testbench's lines would count as figures
    (folder / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise IcarusError(f"{command[0]} exited with {result.returncode}, see {folder / log}")
    return result.stdout


def simulate(sources, folder, name, plusargs=(), timeout=300):
    """Compiles the sources and runs them once; returns the simulator's output."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise IcarusError(f"missing tool: {tool}")
    for source in sources:
        if not source.is_file():
            raise IcarusError(f"missing file {source}")
    run(["iverilog", "-g2012", "-o", f"{name}.vvp", *map(str, sources)], folder, "iverilog.log", timeout)
    return run(["vvp", "-n", f"{name}.vvp", *plusargs], folder, "vvp.log", timeout)
