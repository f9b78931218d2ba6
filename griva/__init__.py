"""Measurements and design records of the GRIVA ADC driver."""

from griva.rawfile import RawFileError, read_raw

__all__ = ["RawFileError", "read_raw"]
