# ------------------------------------------------------------------
# stab.py    differential and common-mode loop margins, every code
# ------------------------------------------------------------------

from lestia import find_plots, read_raw
from lestia.measure import (MeasureError, check_resolved, crossings, gain_at_db,
                            gain_margin)
from lestia.post import joined_plots, loop_margins, run_dir
from lestia.report import emit

CODES = 8
SEGMENTS = 2


def main():
    plots = find_plots(read_raw(run_dir() / "stab.raw"), "AC Analysis")
    if len(plots) != 4 * SEGMENTS * CODES:
        raise MeasureError(f"stab.raw holds {len(plots)} AC plots, "
                           f"expected {4 * SEGMENTS * CODES}")
    sweeps = joined_plots(plots, SEGMENTS)

    # worst margin over every crossing; every code is measured before a
    # loop with no crossing fails the run
    worst = {("pm", "dm"): [], ("pm", "cm"): [], ("gm", "dm"): [], ("gm", "cm"): []}
    missing = {"pm": [], "gm": []}
    for code in range(CODES):
        runs = sweeps[4 * code:4 * code + 4]
        for mode, freq, loop, pm, fc, error in loop_margins(runs):
            emit(f"t10_{mode}_c{code}_db", gain_at_db(freq, loop, 10e6))
            try:
                check_resolved(freq, loop)
            except MeasureError as reason:
                for kind in missing:
                    missing[kind].append((mode, f"{mode} code {code}: {reason}"))
                continue
            if error:
                missing["pm"].append((mode, f"{mode} code {code}: {error}"))
            else:
                emit(f"pm_{mode}_c{code}_deg", pm)
                emit(f"fc_{mode}_c{code}_mhz", fc / 1e6)
                emit(f"crossings_{mode}_c{code}", len(crossings(freq, loop)))
                worst["pm", mode].append(pm)

            try:
                gm, f180 = gain_margin(freq, loop)
            except MeasureError as reason:
                missing["gm"].append((mode, f"{mode} code {code}: {reason}"))
                continue
            emit(f"gm_{mode}_c{code}_db", gm)
            emit(f"f180_{mode}_c{code}_mhz", f180 / 1e6)
            worst["gm", mode].append(gm)

    # a loop measured at every code gets its worst margin even when another failed
    for (kind, mode), values in worst.items():
        if not any(failed == mode for failed, _ in missing[kind]):
            emit(f"{kind}_{mode}_{'deg' if kind == 'pm' else 'db'}", min(values))
    reasons = [f"no {'phase' if kind == 'pm' else 'gain'} margin for {text}"
               for kind in missing for _, text in missing[kind]]
    if reasons:
        raise MeasureError("; ".join(reasons))


if __name__ == "__main__":
    main()
