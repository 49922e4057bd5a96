from hulrx.errors import MeasurementError, WrdataError
from hulrx.wrdata import Table, read_wrdata

__all__ = ["MeasurementError", "WrdataError", "Table", "read_wrdata"]
