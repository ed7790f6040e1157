# ============================================================================
#  __init__.py    dynamic stability margin of the bitcell
# ============================================================================

from .reader import OutputError, read_columns, read_sweep
from .ncurve import Peak, CriticalCurrent, branch_peak, critical_current
from .separatrix import NoCrossing, trace_separatrix, fit_cubic, crossing_time

__all__ = [
    "OutputError", "read_columns", "read_sweep",
    "Peak", "CriticalCurrent", "branch_peak", "critical_current",
    "NoCrossing", "trace_separatrix", "fit_cubic", "crossing_time",
]
