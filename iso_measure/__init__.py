from .wrdata import MeasureError

__all__ = ["MeasureError"]
