class MeasureError(Exception):
    """A figure could not be measured from the simulation results."""


class DataError(MeasureError):
    """A result file is missing, garbled or lacks a vector."""


class WindowError(MeasureError):
    """A measurement window does not lie inside the record."""


class SettleError(MeasureError):
    """A node has not settled within the record."""


class CompressionError(MeasureError):
    """The sweep never reaches the compression point."""


class SimulationError(MeasureError):
    """An ngspice run failed."""


class FlowError(MeasureError):
    """The layout flow or a timing run failed, or a tool is missing."""


class FitError(MeasureError):
    """A model does not fit the simulated points."""
