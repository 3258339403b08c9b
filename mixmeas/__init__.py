# ------------------------------------------------------------------------------
# __init__.py: waveform measurements of the mixer benches
# ------------------------------------------------------------------------------
from .errors import MeasurementError, WaveFileError
from .iip3 import IIP3_COLUMNS, Level, available_power_dbm, iip3_figures, intercepts, measure_level
from .netlist import core_devices, read_core_devices
from .mix import (
    LOAD_COLUMNS,
    MIX_COLUMNS,
    check_gate,
    gate_mean,
    if_gain_db,
    if_purity_db,
    lo_leakage_dbv,
    load_figures,
    load_ripple_mv,
    mix_figures,
)
from .noise import (
    NoiseFigure,
    flicker_density,
    group_devices,
    noise_figure_dsb,
    refer_sidebands,
    referral_factor,
    source_density,
)
from .post import report
from .rawfile import NoiseRun, element_path, read_noise_run
from .spectrum import amplitudes, band_peak, bin_index, decibels, tone
from .wakeup import Settling, moving_mean, read_wakeup, rising_edge, settling, wakeup_figures, wakeup_settlings
from .wavefile import Wave, read_wave, run_folder

__all__ = [
    "IIP3_COLUMNS",
    "LOAD_COLUMNS",
    "MIX_COLUMNS",
    "Level",
    "MeasurementError",
    "NoiseFigure",
    "NoiseRun",
    "Settling",
    "Wave",
    "WaveFileError",
    "amplitudes",
    "available_power_dbm",
    "band_peak",
    "bin_index",
    "check_gate",
    "core_devices",
    "decibels",
    "element_path",
    "flicker_density",
    "gate_mean",
    "group_devices",
    "if_gain_db",
    "if_purity_db",
    "iip3_figures",
    "intercepts",
    "lo_leakage_dbv",
    "load_figures",
    "load_ripple_mv",
    "measure_level",
    "mix_figures",
    "moving_mean",
    "noise_figure_dsb",
    "read_core_devices",
    "read_noise_run",
    "read_wakeup",
    "read_wave",
    "refer_sidebands",
    "report",
    "referral_factor",
    "rising_edge",
    "run_folder",
    "settling",
    "source_density",
    "tone",
    "wakeup_figures",
    "wakeup_settlings",
]
