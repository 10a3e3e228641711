# ------------------------------------------------------------------
# headroom.py    supply margin of the 10 MHz DM loop gain, code 7
# ------------------------------------------------------------------

import numpy as np

from lestia import read_raw
from lestia.measure import MeasureError, gain_at_db
from lestia.post import probe_loop_gain, run_dir
from lestia.report import emit

STEPS = 41          # corner supply, then 40 steps of 10 mV down
STEP_V = 0.01
DROP_DB = 1.0


def scalar(plot, name: str) -> float:
    values = plot.vector(name)
    if values.size != 1:
        raise MeasureError(f"{name} in {plot.name!r} has {values.size} points, expected 1")
    return float(np.real(values[0]))


def main():
    plots = read_raw(run_dir() / "headroom.raw")
    if len(plots) != 3 * STEPS:
        raise MeasureError(f"headroom.raw holds {len(plots)} plots, expected {3 * STEPS}")

    supply, gain = [], []
    for step in range(STEPS):
        op, run1, run2 = plots[3 * step:3 * step + 3]
        if not op.name.lower().startswith("operating point") or \
                run1.name != "AC Analysis" or run2.name != "AC Analysis":
            raise MeasureError(f"step {step} holds plots {op.name!r}, {run1.name!r}, "
                               f"{run2.name!r}")
        supply.append(scalar(op, "v(vdd)"))
        gain.append(gain_at_db(*probe_loop_gain(run1, run2, -1), 10e6))

    # the supply must really have moved by 10 mV a step
    supply = np.array(supply)
    expected = supply[0] - STEP_V * np.arange(STEPS)
    if np.max(np.abs(supply - expected)) > 1e-6:
        raise MeasureError(f"supply did not follow the steps: {supply.tolist()}")

    # first step whose loop gain is 1 dB under the corner value, interpolated
    gain = np.array(gain)
    drop = gain[0] - gain
    below = np.flatnonzero(drop >= DROP_DB)
    if below.size == 0:
        raise MeasureError(f"10 MHz loop gain stays within {DROP_DB} dB of "
                           f"{gain[0]:.2f} dB down to {supply[-1]:.3f} V "
                           f"(largest drop {drop.max():.2f} dB)")
    index = below[0]
    fraction = (DROP_DB - drop[index - 1]) / (drop[index] - drop[index - 1])
    margin = STEP_V * (index - 1 + fraction)
    emit("vdd_margin_mv", margin * 1e3)
    emit("t10_dm_db", gain[0])

    # common mode at the corner supply
    op = plots[0]
    outcm = (scalar(op, "v(outp)") + scalar(op, "v(outn)")) / 2
    vcm = scalar(op, "v(vcm)")
    cmctl = scalar(op, "v(cmctl)")
    emit("vcm_v", vcm)
    emit("outcm_v", outcm)
    emit("cmctl_v", cmctl)
    emit("vcm_err_mv", (outcm - vcm) * 1e3)
    emit("cmctl_rail_mv", min(cmctl, supply[0] - cmctl) * 1e3)


if __name__ == "__main__":
    main()
