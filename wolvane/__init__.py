# ==============================================================================
# __init__.py    measurement package for the wolvane testbenches
# ==============================================================================

from wolvane.waveform import MeasurementError, Waveform, crossings, read

__all__ = ["MeasurementError", "Waveform", "crossings", "read"]
