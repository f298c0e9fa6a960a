"""Bandpass channel measurements"""

from bandpass.rawfile import Plot, RawFileError, read
from bandpass.measure import (amplitude_vpp, centre_frequency, dynamic_range_db,
                              fundamental_vpp, gain_db_at, integrate_noise,
                              phase_margin_deg, thd_pct, worst)

__all__ = ["Plot", "RawFileError", "read", "amplitude_vpp", "centre_frequency",
           "dynamic_range_db", "fundamental_vpp", "gain_db_at", "integrate_noise",
           "phase_margin_deg", "thd_pct", "worst"]
