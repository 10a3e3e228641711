# ------------------------------------------------------------------
# startup.py    power-up settling and bias sequencing
# ------------------------------------------------------------------

import numpy as np

from lestia import find_plot, find_plots, read_raw
from lestia.measure import MeasureError, settle_time
from lestia.post import run_dir
from lestia.report import emit

NODES       = ["v(inp)", "v(inn)", "v(outp)", "v(outn)"]
RAMP_START  = 0.0
TOLERANCE   = 10e-3
DRIFT_SPAN  = 20e-6
DRIFT_MAX   = 1e-3
BIAS_LATE   = 300e-6
BIAS_EDGE   = 1e-6
LATCH_END   = 1e-6
DIP_END     = 17e-6


def core_node(run, net):
    """A stage-1 net inside the core, by its extracted or its schematic name."""
    for name in (f"v(xdut.xcore.xs1_{net})", f"v(xdut.xcore.xs1.{net})"):
        if name in run.names:
            return run.vector(name).real
    return run.vector(f"v(xdut.xcore.xs1_{net})").real


def main():
    plots = read_raw(run_dir() / "startup.raw")
    point = find_plot(plots, "Operating Point")
    runs = find_plots(plots, "Transient Analysis")
    if len(runs) != 7:
        raise MeasureError(f"startup.raw holds {len(runs)} transient plots, expected 7")
    power_up, late, off, slow_off, slow_late, latch, dip = runs
    reference = {node: float(point.vector(node).real[0]) for node in NODES}

    # The power-up runs must start from the supply's t = 0 value, not its dc value
    supply = point.vector("v(vdd)").real[0]
    for run in runs[:5]:
        if abs(run.vector("v(vdd)").real[0]) > 1e-3:
            raise MeasureError("a power-up transient starts with the supply up")

    # power-up settling, worst node
    time = power_up.scale.real
    settled = [settle_time(time, power_up.vector(node).real, reference[node],
                           TOLERANCE, DRIFT_SPAN, DRIFT_MAX) for node in NODES]
    emit("settle_us", (max(settled) - RAMP_START) * 1e6)

    # bias ramp after the supply
    time = late.scale.real
    after = time >= BIAS_LATE
    if not np.any(after) or abs(late.vector("v(vdd)").real[-1] - supply) > 1e-3:
        raise MeasureError("late-bias run does not reach the bias ramp at full supply")
    peak = max(np.max(np.abs(late.vector(node).real[after] - reference[node]))
               for node in ["v(inp)", "v(inn)"])
    emit("vin_late_peak_v", peak)
    step = worst_settle(late, reference, BIAS_LATE + BIAS_EDGE)
    emit("step_settle_us", step * 1e6)

    # bias ramps with the supply off, 1 us and 3.3 ms edges
    for run, label in ((off, "off"), (slow_off, "slow_off")):
        if np.max(np.abs(run.vector("v(vdd)").real)) > 1e-3:
            raise MeasureError(f"supply is not held at 0 V in the {label} run")
        inp, inn = run.vector("v(inp)").real, run.vector("v(inn)").real
        tail, drain_n, drain_p = (core_node(run, net) for net in ("tail", "dn", "dp"))
        emit(f"vin_{label}_peak_v", np.max(np.abs(inp)))
        stress = [inp - tail, inp - drain_n, inn - tail, inn - drain_p]
        emit(f"vox_{label}_peak_v", max(np.max(np.abs(v)) for v in stress))

    # forward bias of the input-pair well over the tail, worst of every transient
    forward = [np.max(run.vector("v(xdut.pwell)").real - core_node(run, "tail")) for run in runs]
    emit("well_forward_peak_v", max(forward))

    # 3.3 ms bias ramp after the supply
    time = slow_late.scale.real
    after = time >= BIAS_LATE
    if abs(slow_late.vector("v(vdd)").real[-1] - supply) > 1e-3:
        raise MeasureError("slow late-bias run does not end at full supply")
    emit("vin_slow_late_peak_v", max(
        np.max(np.abs(slow_late.vector(node).real[after] - reference[node]))
        for node in ["v(inp)", "v(inn)"]))

    # start from the high common-mode state, held by the bench clamp until 1 us
    time = latch.scale.real
    if abs(latch.vector("v(vdd)").real[0] - supply) > 1e-3:
        raise MeasureError("the latch run does not start at full supply")
    start = time <= 0.0
    for node in ("v(outp)", "v(xdut.o2p)", "v(inp)"):
        emit(f"latch_{node[2:-1].replace('xdut.', '')}_start_v", latch.vector(node).real[start][0])
    latch_time = worst_settle(latch, reference, LATCH_END)
    emit("latch_settle_us", latch_time * 1e6)

    # 10 us supply dip to 0 V
    if np.min(dip.vector("v(vdd)").real) > 1e-3:
        raise MeasureError("the dip run does not reach 0 V")
    dip_time = worst_settle(dip, reference, DIP_END)
    emit("dip_settle_us", dip_time * 1e6)

    emit("recover_us", max(step, latch_time, dip_time) * 1e6)


def worst_settle(run, reference, event):
    """Worst settling time of every node after an event, in seconds."""
    time = run.scale.real
    settled = [settle_time(time, run.vector(node).real, reference[node],
                           TOLERANCE, DRIFT_SPAN, DRIFT_MAX) for node in NODES]
    return max(settled) - event


if __name__ == "__main__":
    main()
