class MeasurementError(Exception):
    """A measurement that cannot give a trustworthy figure."""


class WrdataError(MeasurementError):
    """An ngspice wrdata file that does not read as ngspice writes it."""
