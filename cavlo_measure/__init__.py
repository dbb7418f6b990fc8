from .bench import print_runs, run, write_deck
from .errors import MeasureError
from .level import balance_swing
from .limits import worst
from .table import read_table
from .tank import Resonance, figure_of_merit, leeson, noise_factor, susceptance_zero, tank_resonance
from .waveform import (amplitude, check_antiphase, check_phase, drift_pct, envelope, moving_average, ripple_pct,
                       rising_edge, settle_time, settled_frequency, steady_frequency, t90, window_mean)

__all__ = [
    "MeasureError", "Resonance", "amplitude", "balance_swing", "check_antiphase", "check_phase", "drift_pct", "envelope",
    "figure_of_merit", "leeson", "moving_average", "noise_factor", "print_runs", "read_table", "ripple_pct",
    "rising_edge",
    "run", "settle_time", "settled_frequency", "steady_frequency",
    "susceptance_zero", "t90", "tank_resonance", "window_mean", "worst", "write_deck",
]
