# ------------------------------------------------------------------
# __init__.py    lestia measurement library
# ------------------------------------------------------------------

from .raw import MissingNode, MissingPlot, Plot, RawError, find_plot, find_plots, read_raw
from .measure import MeasureError

__all__ = ["MeasureError", "MissingNode", "MissingPlot", "Plot", "RawError",
           "find_plot", "find_plots", "read_raw"]
