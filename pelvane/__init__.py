# Pelvane measurement package

from pelvane.measure import MeasurementError

__all__ = ["MeasurementError"]
