"""First-integrator state after the overload, against the fixed +0.5 FS envelope."""
import os
import sys
from pathlib import Path

import numpy as np

from ullsi import measure, modbench

# integrator2 cell a holds its state in phi1
INT2_A = ("i(@n.xdut.xint2.xmmap.nsg13_lv_nmos[ids])", "i(@n.xdut.xint2.xmman.nsg13_lv_nmos[ids])")
INT2_SIGN = 1.0
UNIT2 = 12.5e-6
ENVELOPE = (-1.2, 2.6)
BASELINE = (20, 60)
RETURN_PERIOD = 100
PERIODS = 140


def state(v, pair, instants, unit, sign):
    p, n = (np.interp(instants, v["time"], v[name.lower()]) for name in pair)
    return sign * (p - n) / 2 / unit


def main():
    raw = Path(os.environ.get("SIGNOFF_DIR", ".")) / "overload.raw"
    v = modbench.load(raw)
    k = np.arange(PERIODS)
    u1 = modbench.held_state(v, "xdut.xint1", "a", PERIODS)
    u2 = state(v, INT2_A, k * modbench.PERIOD + modbench.PERIOD / 2 - 1e-9, UNIT2, INT2_SIGN)
    # the limit cycle before the overload must itself lie in the bound, or the count says nothing
    baseline = u1[slice(*BASELINE)]
    print(f"baseline_low_d = {baseline.min():.4f}")
    print(f"baseline_high_d = {baseline.max():.4f}")
    if baseline.min() < ENVELOPE[0] or baseline.max() > ENVELOPE[1]:
        raise ValueError(f"state before the overload spans {baseline.min():.3f} D to {baseline.max():.3f} D, "
                         f"outside the bound {ENVELOPE[0]} D to {ENVELOPE[1]} D")
    periods, recovered = measure.recovery_periods(u1, RETURN_PERIOD, *ENVELOPE)
    print(f"recovery_cycles = {periods}")
    print(f"recovered = {int(recovered)}")
    print(f"u1_mean_before_d = {baseline.mean():.4f}")
    print(f"u1_peak_overload_d = {u1[60:RETURN_PERIOD].max():.4f}")
    print(f"u2_peak_d = {np.abs(u2).max():.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError, KeyError) as err:
        print(f"overload post failed: {err}", file=sys.stderr)
        sys.exit(1)
