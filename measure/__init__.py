from .figures import ac, codes, deviation, latch, noise, overshoot, settle, thd
from .table import MeasureError, read_table, write_table
