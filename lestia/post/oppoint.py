# ------------------------------------------------------------------
# oppoint.py    saturation margin of tail, mirror and stacked devices
# ------------------------------------------------------------------

import re

from lestia import find_plot, read_raw
from lestia.measure import MeasureError
from lestia.post import run_dir
from lestia.report import emit

DEVICE = re.compile(r"^v\((@m\.xdut\.((?:x\w+\.)+)msky130_fd_pr__\w+)\[vds\]\)$")


def main():
    point = find_plot(read_raw(run_dir() / "oppoint.raw"), "Operating Point")

    def value(name):
        return float(point.vector(name).real[0])

    # VDS - VDSAT, magnitudes, so NMOS and PMOS read alike
    margins = {}
    for name in point.names:
        match = DEVICE.match(name)
        if not match:
            continue
        stem = match.group(1)
        label = "_".join(part[1:] for part in match.group(2).rstrip(".").split("."))
        margins[label] = abs(value(name)) - abs(value(f"v({stem}[vdsat])"))
    if not margins:
        raise MeasureError("oppoint.raw holds no device parameters; run with --schematic")
    for label, margin in margins.items():
        emit(f"sat_{label}_mv", margin * 1e3)
    emit("sat_min_mv", min(margins.values()) * 1e3)

    # stage-1 current, stage-2 drop and common mode
    stage1 = "i(@m.xdut.xcore.xs1.xm1a.msky130_fd_pr__nfet_01v8_lvt[id])"
    emit("i_stage1_ma", 2 * abs(value(stage1)) * 1e3)
    supply = value("v(vdd)")
    emit("drop2_v", supply - (value("v(xdut.o2p)") + value("v(xdut.o2n)")) / 2)
    emit("vcm_v", value("v(xdut.vcm)"))
    emit("cmctl_v", value("v(xdut.cmctl)"))

    # stage-1 tail and well bias
    tail = value("v(xdut.xcore.xs1.tail)")
    emit("tail_v", tail)
    emit("tail_source_v", value("v(xdut.xcore.xs1.ts)"))
    emit("well_bias_v", value("v(xdut.pwell)") - tail)
    emit("replica_well_bias_v", value("v(xdut.xbias.rw)") - value("v(xdut.xbias.rs)"))
    emit("replica_tail_v", value("v(xdut.xbias.rs)"))
    emit("follower_well_bias_v", value("v(xdut.xfol.wp)") - value("v(outp)"))

    # junction current of each forward-biased well: the 25 uA source less its resistor's share
    wells = {"pair": ("xbias.xm10", "xcore.xs1.xrw"), "replica": ("xbias.xm9", "xbias.xrw"),
             "follower": ("xfol.xm3a", "xfol.xrwa")}
    for label, (source, resistor) in wells.items():
        supplied = abs(value(f"i(@m.xdut.{source}.msky130_fd_pr__pfet_01v8[id])"))
        shunted = abs(value(f"i(@r.xdut.{resistor}.rbody[i])"))
        emit(f"well_junction_{label}_na", (supplied - shunted) * 1e9)


if __name__ == "__main__":
    main()
