# ------------------------------------------------------------------
# noise.py    input-referred noise current and a poly resistor check
# ------------------------------------------------------------------

import math
import os

import numpy as np

from lestia import read_raw
from lestia.measure import MeasureError, value_at
from lestia.post import run_dir
from lestia.report import emit

BOLTZMANN = 1.380649e-23
DENSITY = "Noise Spectral Density Curves"


def main():
    plots = read_raw(run_dir() / "noise.raw")
    names = [plot.name for plot in plots]
    if names != [DENSITY, DENSITY, "AC Analysis"]:
        raise MeasureError(f"noise.raw holds plots {names}, expected two noise "
                           f"densities and one AC plot")
    amplifier, resistor, impedance = plots

    # amplifier, photocurrent source ipd as the input, A/rtHz
    freq = amplifier.scale.real
    inoise = amplifier.vector("inoise_spectrum").real
    emit("in_pa", value_at(freq, inoise, 500e6) * 1e12)
    emit("in_100_pa", value_at(freq, inoise, 100e6) * 1e12)
    emit("in_870_pa", value_at(freq, inoise, 870e6) * 1e12)

    # resistor: output density against sqrt(4kT Re Z) at 500 MHz
    if "SIGNOFF_TEMP" not in os.environ:
        raise MeasureError("SIGNOFF_TEMP is not set, so the resistor check has no temperature")
    temp = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    onoise = value_at(resistor.scale.real, resistor.vector("onoise_spectrum").real, 500e6)
    z = value_at(impedance.scale.real, impedance.vector("v(rside)"), 500e6)
    if not z.real > 0.0:
        raise MeasureError(f"resistor impedance {z} has no positive real part")
    emit("rnoise_ohm", z.real)
    emit("rnoise_ratio", onoise / math.sqrt(4 * BOLTZMANN * temp * z.real))


if __name__ == "__main__":
    main()
