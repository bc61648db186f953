"""Measurements on ngspice results."""


class MeasurementError(Exception):
    """A figure that cannot be measured from its inputs."""
