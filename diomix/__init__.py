from .mixer import (
    GATE_PINS,
    IF_PINS,
    LO_PINS,
    RF_PINS,
    Worst,
    conversion_gain_db,
    differential,
    if_frequency,
    isolation_db,
    worst_of,
)
from .tones import ToneFit, WindowError, fit_tones, window_mask, window_mean
from .wrdata import Waveform, WaveformError, read_wrdata

__all__ = [
    "GATE_PINS",
    "IF_PINS",
    "LO_PINS",
    "RF_PINS",
    "ToneFit",
    "Waveform",
    "WaveformError",
    "WindowError",
    "Worst",
    "conversion_gain_db",
    "differential",
    "fit_tones",
    "if_frequency",
    "isolation_db",
    "read_wrdata",
    "window_mask",
    "window_mean",
    "worst_of",
]
