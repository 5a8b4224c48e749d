"""Measurement and procedure library for the Micora simulation benches."""

from micora.errors import MeasurementError, SimulationError

__all__ = ["MeasurementError", "SimulationError"]
