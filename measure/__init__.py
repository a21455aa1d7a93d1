from .figures import ac, codes, deviation, headroom, latch, noise, overshoot, settle, thd
from .table import MeasureError, read_show, read_table, write_table
