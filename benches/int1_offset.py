"""Input offset of integrator1 with no input, fitted from its held state while the dac runs."""
import sys

import numpy as np

from ullsi import blocks, measure, modbench


def deck(header, netlist, vdd, saves):
    return blocks.loop_blocks_deck(header, netlist, vdd, blocks.PATTERN, saves, "int1_offset.raw",
                                   "int1_offset: integrator1 with its bias, clock generator, dac and integrator2 load")


def main():
    header, netlist, workdir, vdd = modbench.env_paths()
    path = workdir / "int1_offset.sp"
    integrators = modbench.integrators(netlist, ("xint1",))
    path.write_text(deck(header, netlist, vdd, modbench.memory_saves(integrators)))
    cpu = modbench.run_ngspice(path, workdir)
    v = modbench.load(workdir / "int1_offset.raw")
    held = modbench.held_state(v, integrators["xint1"], "xint1", "a", len(blocks.PATTERN))
    decision = 2.0 * np.array(blocks.PATTERN) - 1.0
    leak, offset, gain = measure.fit_leak(held[blocks.START:], decision[blocks.START:])
    offset_ua = offset * modbench.D_AMPS * 1e6
    print(f"offset_na = {1e3 * offset_ua:.2f}")
    print(f"offset_pct_fs = {100 * offset_ua / measure.FULL_SCALE_UA:.4f}")
    print(f"fit_leak_pct = {100 * leak:.3f}")
    print(f"fit_dac_gain = {gain:.4f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError, LookupError) as err:
        print(f"int1_offset failed: {err}", file=sys.stderr)
        sys.exit(1)
