from .figures import ac, codes, deviation, extremes, headroom, latch, noise, noise_devices, overshoot, settle, thd
from .table import MeasureError, read_raw, read_show, read_table, write_raw, write_table
