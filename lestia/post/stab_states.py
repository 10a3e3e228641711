# ------------------------------------------------------------------
# stab_states.py    phase margins with the gates driven apart
# ------------------------------------------------------------------

from lestia import find_plots, read_raw
from lestia.measure import MeasureError
from lestia.post import loop_margins, run_dir
from lestia.report import emit

BITS = 3


def gate_state(op):
    """(load code, switch code) from the gate levels; a set bit is off."""
    half = 0.5 * op.vector("v(vdd)").real[0]
    loads = sum(1 << bit for bit in range(BITS)
                if op.vector(f"v(ld{bit})").real[0] > half)
    switches = sum(1 << bit for bit in range(BITS)
                   if op.vector(f"v(fb{bit})").real[0] < half)
    return loads, switches


def group(loads, switches):
    if loads == switches:
        return "codes"
    if loads & ~switches:
        return "overlap"
    return "ordered"


def main():
    plots = read_raw(run_dir() / "stab_states.raw")
    points = find_plots(plots, "Operating Point")
    sweeps = find_plots(plots, "AC Analysis")
    if not points or len(sweeps) != 4 * len(points):
        raise MeasureError(f"stab_states.raw holds {len(points)} operating "
                           f"points and {len(sweeps)} AC plots")

    # codes, states the driver's order allows, and switches on over loads off
    worst = {}
    missing = []
    for index, op in enumerate(points):
        loads, switches = gate_state(op)
        runs = sweeps[4 * index:4 * index + 4]
        for mode, _, _, pm, fc, error in loop_margins(runs):
            if error:
                missing.append(f"{mode} loads {loads} switches {switches}: {error}")
                continue
            emit(f"pm_{mode}_l{loads}_s{switches}_deg", pm)
            emit(f"fc_{mode}_l{loads}_s{switches}_mhz", fc / 1e6)
            key = (mode, group(loads, switches))
            worst[key] = min(pm, worst.get(key, pm))

    for (mode, name), pm in sorted(worst.items()):
        emit(f"pm_{mode}_{name}_deg", pm)
    if missing:
        raise MeasureError("no phase margin for " + "; ".join(missing))


if __name__ == "__main__":
    main()
