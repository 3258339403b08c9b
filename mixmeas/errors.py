# ------------------------------------------------------------------------------
# errors.py: exceptions raised by the measurements
# ------------------------------------------------------------------------------


class MeasurementError(Exception):
    """A figure cannot be measured honestly from the given input."""


class WaveFileError(MeasurementError):
    """A waveform file is missing, garbled or not on the expected window."""
