"""Exceptions raised when a measurement or a simulation cannot give a valid figure."""


class MeasurementError(ValueError):
    """A figure cannot be measured from the given data."""


class SimulationError(MeasurementError):
    """ngspice failed, reported an error, or ran past its time limit."""
