# ------------------------------------------------------------------------------
# test_wakeup.py: wake-up time of the en step
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from conftest import figures_of, write_columns
from mixmeas import (MeasurementError, WaveFileError, moving_mean, read_wakeup, rising_edge, wakeup_figures,
                     wakeup_settlings)
from mixmeas.wakeup import CURRENT_BAND, GAIN_BAND_DB, IF_PERIOD, LEVEL_BAND, LO_PERIOD, channels

STEP        = 50e-12        # s
END         = 4.6e-6        # s
EDGE        = 0.6e-6        # s, start of the 1 ns en ramp
EDGE_MIDDLE = EDGE + 0.5e-9
LAG         = LO_PERIOD / 2  # of a one-period moving mean against a slow signal
SLEEP       = 10e-6         # A
RUNNING     = 285e-6        # A
ASLEEP      = 1.75          # V
LEVEL       = 0.642         # V
BIAS_LEVELS = {"bias_rf": 1.05, "bias_lo": 1.29}  # V, from 1.8 V in power-down
EMF         = 4.472e-3      # V, RF amplitude
GAIN        = 2.2           # IF amplitude over EMF
IF_ON       = 0.1e-6        # s after the edge, when the IF steps on
TOLERANCE   = 3e-9          # s

OUTPUTS    = ("out_p", "out_n")
IQ_OUTPUTS = ("out_i_p", "out_i_n", "out_q_p", "out_q_n")


# ------------------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------------------
def timeline(end=END):
    return STEP * np.arange(int(round(end / STEP)) + 1)


def enable(time, edge=EDGE, high=1.8):
    return high * np.clip((time - edge) / 1e-9, 0.0, 1.0)


def approach(time, start, final, tau, delay=0.0):
    """start until the en edge plus delay, then an exponential to final."""
    elapsed = np.maximum(time - EDGE_MIDDLE - delay, 0.0)
    return final + (start - final) * np.exp(-elapsed / tau)


def current_time(tau, start=SLEEP, final=RUNNING):
    return tau * math.log(abs(start - final) / (CURRENT_BAND * final)) + LAG


def level_time(tau, start=ASLEEP, final=LEVEL):
    """Settling of an exponential averaged over one IF period, once the window is past the edge."""
    spread = tau / IF_PERIOD * (math.exp(IF_PERIOD / tau) - 1)
    return tau * math.log(abs(start - final) * spread / LEVEL_BAND)


def bias_time(tau, name):
    return tau * math.log(abs(1.8 - BIAS_LEVELS[name]) / LEVEL_BAND) + LAG


def intermediate(time, quadrature=False, on=IF_ON, gain=GAIN):
    """Half the differential IF of one side, stepping on after the edge."""
    phase = 2 * np.pi * 2e6 * time + (np.pi / 2) * quadrature
    return np.where(time >= EDGE_MIDDLE + on, gain * EMF / 2 * np.sin(phase), 0.0)


def run(current_tau=0.3e-6, output_taus=(0.25e-6, 0.25e-6), outputs=OUTPUTS, end=END, bias_tau=0.1e-6):
    time = timeline(end)
    columns = {"time": time, "en": enable(time), "idd": approach(time, SLEEP, RUNNING, current_tau),
               "emf": EMF * np.sin(2 * np.pi * 403e6 * time)}
    for name, level in BIAS_LEVELS.items():
        columns[name] = approach(time, 1.8, level, bias_tau)
    for name, tau in zip(outputs, output_taus):
        sign = 1 if name.endswith("_p") else -1
        columns[name] = approach(time, ASLEEP, LEVEL, tau) + sign * intermediate(time, "_q_" in name)
    return columns


def lo_ripple(time, amplitude):
    """LO-rate ripple with its second harmonic, as the quad's switching leaves it."""
    phase = 2 * np.pi * 401e6 * time
    return amplitude * (np.sin(phase) + 0.5 * np.cos(2 * phase + 0.3))


def write_run(folder, columns, name="wakeup.dat"):
    body = {key: value for key, value in columns.items() if key != "time"}
    return write_columns(folder / name, columns["time"], body)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_moving_mean_of_ramp_lags_half_a_window():
    time = timeline(20e-9)
    averaged_time, averaged = moving_mean(time, 3.0 * time / 1e-9)
    assert averaged_time[0] == pytest.approx(LO_PERIOD, abs=STEP)
    assert averaged == pytest.approx(3.0 * (averaged_time - LO_PERIOD / 2) / 1e-9, rel=1e-9)


def test_moving_mean_removes_lo_ripple():
    time = timeline(50e-9)
    _, averaged = moving_mean(time, 0.2 + lo_ripple(time, 0.1))
    assert np.max(np.abs(averaged - 0.2)) < 1e-3 * 0.1


def test_rising_edge_at_middle_of_step():
    time = timeline(1e-6)
    assert rising_edge(time, enable(time)) == pytest.approx(EDGE_MIDDLE, abs=1e-12)


def test_exponential_current_sets_the_time():
    figures = wakeup_figures(run(current_tau=0.3e-6, output_taus=(0.1e-6, 0.1e-6)))
    assert figures["wakeup_us"] == pytest.approx(1e6 * current_time(0.3e-6), abs=1e6 * TOLERANCE)
    assert figures["current_us"] == pytest.approx(1e6 * current_time(0.3e-6), abs=1e6 * TOLERANCE)
    assert figures["output_us"] == pytest.approx(1e6 * level_time(0.1e-6), abs=1e6 * TOLERANCE)
    assert figures["idd_ua"] == pytest.approx(285.0, rel=1e-5)
    assert figures["out_p_mv"] == pytest.approx(642.0, abs=1e-3)
    assert figures["out_n_mv"] == pytest.approx(642.0, abs=1e-3)
    assert figures["bias_lo_mv"] == pytest.approx(1290.0, abs=1e-3)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(GAIN), abs=1e-3)


def test_exponential_output_sets_the_time():
    figures = wakeup_figures(run(current_tau=0.1e-6, output_taus=(0.3e-6, 0.3e-6)))
    # 1.75 V down to 0.642 V leaves 1.108 V to settle into 5 mV, and the IF
    # period's mean spreads the exponential by 2.58
    assert figures["wakeup_us"] == pytest.approx(0.3 * math.log(1.108 * 2.5767 / 5e-3), abs=1e6 * TOLERANCE)
    assert figures["current_us"] == pytest.approx(1e6 * current_time(0.1e-6), abs=1e6 * TOLERANCE)


def test_current_band_is_relative_to_settled_current():
    # 1 % of 285 uA is 2.85 uA, so a 10 uA start leaves 275 uA to settle
    figures = wakeup_figures(run(current_tau=0.3e-6, output_taus=(0.05e-6, 0.05e-6)))
    assert figures["current_us"] == pytest.approx(0.3 * math.log(275 / 2.85) + 1e6 * LAG, abs=1e6 * TOLERANCE)


@pytest.mark.parametrize("taus", [(0.15e-6, 0.3e-6), (0.3e-6, 0.15e-6)])
def test_slowest_output_in_either_order(taus):
    edge, found = wakeup_settlings(run(current_tau=0.05e-6, output_taus=taus))
    times = {item.name: item.time for item in found}
    assert edge == pytest.approx(EDGE_MIDDLE, abs=1e-12)
    assert times["out_p"] == pytest.approx(level_time(taus[0]), abs=TOLERANCE)
    assert times["out_n"] == pytest.approx(level_time(taus[1]), abs=TOLERANCE)
    assert wakeup_figures(run(current_tau=0.05e-6, output_taus=taus))["output_us"] == pytest.approx(
        1e6 * level_time(0.3e-6), abs=1e6 * TOLERANCE)


@pytest.mark.parametrize("slow", IQ_OUTPUTS)
def test_four_outputs_of_the_iq_pair(slow):
    taus = [0.3e-6 if name == slow else 0.15e-6 for name in IQ_OUTPUTS]
    figures = wakeup_figures(run(current_tau=0.1e-6, output_taus=taus, outputs=IQ_OUTPUTS))
    assert figures["output_us"] == pytest.approx(1e6 * level_time(0.3e-6), abs=1e6 * TOLERANCE)
    assert {f"{name}_mv" for name in IQ_OUTPUTS} <= set(figures)


@pytest.mark.parametrize("taus", [(0.2e-6, 0.35e-6), (0.35e-6, 0.2e-6)])
def test_slowest_bias_line_in_either_order(taus):
    columns = run(current_tau=0.05e-6, output_taus=(0.05e-6, 0.05e-6))
    for (name, level), tau in zip(BIAS_LEVELS.items(), taus):
        columns[name] = approach(columns["time"], 1.8, level, tau)
    figures = wakeup_figures(columns)
    slowest = max(bias_time(tau, name) for name, tau in zip(BIAS_LEVELS, taus))
    assert figures["bias_us"] == pytest.approx(1e6 * slowest, abs=1e6 * TOLERANCE)
    assert figures["wakeup_us"] == figures["bias_us"]


def test_gain_settles_once_the_window_holds_the_full_if():
    # 0.3 dB under the settled gain needs 96.6 % of the window past the IF step
    columns = run(current_tau=0.05e-6, output_taus=(0.05e-6, 0.05e-6), bias_tau=0.05e-6)
    for name in OUTPUTS:
        sign = 1 if name.endswith("_p") else -1
        columns[name] = columns[name] + sign * (intermediate(columns["time"], on=1.5e-6)
                                                - intermediate(columns["time"]))
    figures = wakeup_figures(columns)
    assert 1.5 + 0.9 * 0.5 < figures["gain_us"] < 1.5 + 0.5
    assert figures["wakeup_us"] == figures["gain_us"]
    assert figures["gain_db"] == pytest.approx(20 * math.log10(GAIN), abs=1e-3)


def test_gain_step_inside_the_band_takes_no_extra_time():
    # a 0.2 dB step at 2 us stays inside the 0.3 dB band
    columns = run(current_tau=0.05e-6, output_taus=(0.05e-6, 0.05e-6), bias_tau=0.05e-6)
    step = 10 ** (0.2 / 20) - 1
    for name in OUTPUTS:
        sign = 1 if name.endswith("_p") else -1
        columns[name] = columns[name] + sign * step * intermediate(columns["time"], on=2e-6)
    assert wakeup_figures(columns)["gain_us"] < 0.7
    assert GAIN_BAND_DB == 0.3


def test_gain_of_each_iq_channel():
    columns = run(current_tau=0.05e-6, output_taus=(0.05e-6,) * 4, outputs=IQ_OUTPUTS, bias_tau=0.05e-6)
    for name in ("out_q_p", "out_q_n"):
        sign = 1 if name.endswith("_p") else -1
        columns[name] = columns[name] + sign * (intermediate(columns["time"], True, on=1.5e-6)
                                                - intermediate(columns["time"], True))
    figures = wakeup_figures(columns)
    assert set(channels(columns)) == {"gain_i", "gain_q"}
    assert figures["gain_us"] > 1.9
    assert figures["gain_i_db"] == pytest.approx(figures["gain_q_db"], abs=1e-3)


def test_unpaired_output_fails():
    columns = run()
    del columns["out_n"]
    with pytest.raises(MeasurementError, match="no partner"):
        wakeup_figures(columns)


def test_quiet_rf_fails():
    columns = run()
    columns["emf"] = np.zeros_like(columns["time"])
    with pytest.raises(MeasurementError, match="RF EMF is zero"):
        wakeup_figures(columns)


def test_lo_ripple_is_averaged_out():
    clean = wakeup_figures(run(current_tau=0.35e-6, output_taus=(0.3e-6, 0.3e-6)))
    columns = run(current_tau=0.35e-6, output_taus=(0.3e-6, 0.3e-6))
    time = columns["time"]
    columns["idd"] = columns["idd"] + lo_ripple(time, 40e-6)
    columns["out_p"] = columns["out_p"] + lo_ripple(time, 20e-3)
    columns["out_n"] = columns["out_n"] - lo_ripple(time, 20e-3)

    # The ripple alone is many bands wide
    assert np.ptp(lo_ripple(time, 40e-6)) > 10 * CURRENT_BAND * RUNNING
    rippled = wakeup_figures(columns)
    assert rippled["current_us"] == pytest.approx(clean["current_us"], abs=1e6 * 0.5e-9)
    assert rippled["output_us"] == pytest.approx(clean["output_us"], abs=1e6 * 2e-9)
    assert rippled["idd_ua"] == pytest.approx(clean["idd_ua"], rel=1e-3)


def test_late_excursion_restarts_the_time():
    columns = run(current_tau=0.1e-6, output_taus=(0.1e-6, 0.1e-6))
    time = columns["time"]
    start, stop = EDGE_MIDDLE + 2.0e-6, EDGE_MIDDLE + 2.3e-6
    columns["out_n"] = columns["out_n"] + np.where((time >= start) & (time < stop), 15e-3, 0.0)

    edge, found = wakeup_settlings(columns)
    times = {item.name: item.time for item in found}
    assert times["out_p"] == pytest.approx(level_time(0.1e-6), abs=TOLERANCE)
    # The mean stays over 5 mV until less than a third of the window covers the step
    assert times["out_n"] == pytest.approx(2.3e-6 + 2 * IF_PERIOD / 3, abs=2 * STEP)


def test_signal_already_settled_takes_no_time():
    columns = run(current_tau=0.2e-6)
    columns["out_p"] = np.full_like(columns["time"], LEVEL)
    _, found = wakeup_settlings(columns)
    assert {item.name: item.time for item in found}["out_p"] == 0.0


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------
def test_output_never_settles_fails():
    columns = run()
    time = columns["time"]
    columns["out_p"] = columns["out_p"] + 50e-3 * np.maximum(time - 3e-6, 0.0) / 1e-6
    with pytest.raises(MeasurementError, match="out_p: never settles"):
        wakeup_figures(columns)


def test_current_at_if_rate_never_settles():
    columns = run()
    columns["idd"] = columns["idd"] + 10e-6 * np.sin(2 * np.pi * 2e6 * columns["time"])
    with pytest.raises(MeasurementError, match="idd: never settles"):
        wakeup_figures(columns)


def test_level_creeping_at_the_end_fails():
    columns = run()
    time = columns["time"]
    columns["out_n"] = columns["out_n"] + 8e-3 * np.maximum(time - 4.1e-6, 0.0) / 0.5e-6
    with pytest.raises(MeasurementError, match="out_n: still drifting"):
        wakeup_figures(columns)


def test_slow_tail_well_inside_the_band_passes():
    columns = run()
    time = columns["time"]
    # on both outputs, because a differential ramp would reach the IF bin
    for name in OUTPUTS:
        columns[name] = columns[name] + 1e-3 * np.maximum(time - 4.1e-6, 0.0) / 0.5e-6
    # the IF period's mean of the ramp rises as the square, a third of 0.5 mV on average
    assert wakeup_figures(columns)["out_n_mv"] == pytest.approx(1e3 * LEVEL + 0.5 / 3, abs=0.02)


def test_too_short_run_fails():
    with pytest.raises(MeasurementError, match="run ends"):
        wakeup_figures(run(end=EDGE + 0.8e-6))


def test_edge_too_close_to_start_fails():
    columns = run()
    columns["en"] = enable(columns["time"], edge=0.4e-6)
    with pytest.raises(MeasurementError, match="IF period of power-down"):
        wakeup_figures(columns)


def test_falling_edge_fails():
    columns = run()
    columns["en"] = 1.8 - columns["en"]
    with pytest.raises(MeasurementError, match="starts high"):
        wakeup_figures(columns)


def test_en_that_never_rises_fails():
    columns = run()
    columns["en"] = np.zeros_like(columns["time"])
    with pytest.raises(MeasurementError, match="no edge"):
        wakeup_figures(columns)


def test_glitch_on_en_fails():
    columns = run()
    time = columns["time"]
    columns["en"] = np.where((time > 3e-6) & (time < 3.01e-6), 0.0, columns["en"])
    with pytest.raises(MeasurementError, match="3 times"):
        wakeup_figures(columns)


def test_reads_file_and_finds_outputs(tmp_path):
    columns = read_wakeup(write_run(tmp_path, run(outputs=IQ_OUTPUTS, output_taus=(0.2e-6,) * 4)))
    assert list(columns) == ["time", "en", "idd", "emf", *BIAS_LEVELS, *IQ_OUTPUTS]
    assert columns["idd"][-1] == pytest.approx(RUNNING, rel=1e-5)


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveFileError, match="not found"):
        read_wakeup(tmp_path / "wakeup.dat")


def test_garbled_value_fails(tmp_path):
    path = write_run(tmp_path, run())
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveFileError, match=":501: non-numeric"):
        read_wakeup(path)


def test_short_row_fails(tmp_path):
    path = write_run(tmp_path, run())
    lines = path.read_text().splitlines()
    lines[20] = " ".join(lines[20].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveFileError, match=":21: 7 values for 8 columns"):
        read_wakeup(path)


@pytest.mark.parametrize("dropped, message", [("idd", "no column 'idd'"), ("en", "no column 'en'"),
                                              ("emf", "no column 'emf'")])
def test_missing_column_fails(tmp_path, dropped, message):
    columns = {key: value for key, value in run().items() if key != dropped}
    with pytest.raises(WaveFileError, match=message):
        read_wakeup(write_run(tmp_path, columns))


def test_file_without_outputs_fails(tmp_path):
    columns = {key: value for key, value in run().items() if not key.startswith("out_")}
    with pytest.raises(WaveFileError, match="no output column"):
        read_wakeup(write_run(tmp_path, columns))


def test_file_without_bias_lines_fails(tmp_path):
    columns = {key: value for key, value in run().items() if not key.startswith("bias_")}
    with pytest.raises(WaveFileError, match="no bias line column"):
        read_wakeup(write_run(tmp_path, columns))


def test_nan_fails(tmp_path):
    columns = run()
    columns["out_n"][1000] = np.nan
    with pytest.raises(WaveFileError, match="non-finite value in data row 1001"):
        read_wakeup(write_run(tmp_path, columns))


# ------------------------------------------------------------------------------
# Post script
# ------------------------------------------------------------------------------
def test_post_prints_figures(tmp_path, run_post):
    write_run(tmp_path, run(current_tau=0.3e-6, output_taus=(0.2e-6, 0.3e-6)))
    result = run_post("wakeup_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["output_us"] == pytest.approx(1e6 * level_time(0.3e-6), abs=1e6 * TOLERANCE)
    assert figures["wakeup_us"] >= figures["output_us"]
    assert figures["idd_ua"] == pytest.approx(285.0, rel=1e-5)
    assert set(figures) == {"wakeup_us", "current_us", "output_us", "bias_us", "gain_us", "idd_ua", "out_p_mv",
                            "out_n_mv", "bias_rf_mv", "bias_lo_mv", "gain_db"}


def test_post_fails_without_file(tmp_path, run_post):
    result = run_post("wakeup_post.py", tmp_path)
    assert result.returncode == 1
    assert "wakeup.dat: file not found" in result.stderr
    assert " = " not in result.stdout


def test_post_fails_on_run_that_never_settles(tmp_path, run_post):
    columns = run()
    columns["out_n"] = columns["out_n"] - 40e-3 * np.maximum(columns["time"] - 3.9e-6, 0.0) / 1e-6
    write_run(tmp_path, columns)
    result = run_post("wakeup_post.py", tmp_path)
    assert result.returncode == 1
    assert "never settles" in result.stderr
