"""First-integrator state after the overload, against the fixed +0.5 FS envelope."""
import os
import sys
from pathlib import Path

import numpy as np

from ullsi import measure, modbench

# memory transistors of the A cells, which hold the state in phi2 (integrator1) and phi1 (integrator2)
INT1_A = ("i(@n.xdut.xint1.xmmap.nsg13_lv_nmos[ids])", "i(@n.xdut.xint1.xmman.nsg13_lv_nmos[ids])")
INT2_A = ("i(@n.xdut.xint2.xmmap.nsg13_lv_nmos[ids])", "i(@n.xdut.xint2.xmman.nsg13_lv_nmos[ids])")
INT1_SIGN = 1.0
INT2_SIGN = 1.0
UNIT1 = 25e-6
UNIT2 = 12.5e-6
ENVELOPE = (-1.2, 2.6)
RETURN_PERIOD = 100
PERIODS = 140


def state(v, pair, instants, unit, sign):
    p, n = (np.interp(instants, v["time"], v[name.lower()]) for name in pair)
    return sign * (p - n) / 2 / unit


def main():
    raw = Path(os.environ.get("SIGNOFF_DIR", ".")) / "overload.raw"
    v = modbench.load(raw)
    k = np.arange(PERIODS)
    u1 = state(v, INT1_A, (k + 1) * modbench.PERIOD - 1e-9, UNIT1, INT1_SIGN)
    u2 = state(v, INT2_A, k * modbench.PERIOD + modbench.PERIOD / 2 - 1e-9, UNIT2, INT2_SIGN)
    periods, recovered = measure.recovery_periods(u1, RETURN_PERIOD, *ENVELOPE)
    print(f"recovery_cycles = {periods}")
    print(f"recovered = {int(recovered)}")
    print(f"u1_mean_before_d = {u1[20:60].mean():.4f}")
    print(f"u1_peak_overload_d = {u1[60:RETURN_PERIOD].max():.4f}")
    print(f"u2_peak_d = {np.abs(u2).max():.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError, KeyError) as err:
        print(f"overload post failed: {err}", file=sys.stderr)
        sys.exit(1)
