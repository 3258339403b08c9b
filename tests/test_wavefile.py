# ------------------------------------------------------------------------------
# test_wavefile.py: waveform reader and post-script refusals
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from conftest import STEP, cosines, figure_lines, grid, two_tone, write_columns
from mixmeas import MeasurementError, WaveFileError, read_wave, run_folder

COLUMNS = ("out", "emf", "gate")


def good_columns(time):
    return {
        "out":  cosines(time, [(0.02, 2e6)]),
        "emf":  cosines(time, [(0.01, 403e6)]),
        "gate": cosines(time, [(0.4, 401e6)]),
    }


def write_good(path, time=None):
    time = grid() if time is None else time
    return write_columns(path, time, good_columns(time))


def replace_line(path, number, text):
    lines = path.read_text().splitlines()
    lines[number] = text
    path.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Good files
# ------------------------------------------------------------------------------
def test_reads_named_columns_and_drops_closing_sample(tmp_path):
    wave = read_wave(write_good(tmp_path / "mix.dat"), COLUMNS)

    assert len(wave.time) == 20000
    assert wave.step == pytest.approx(STEP, rel=1e-9)
    assert wave.period == pytest.approx(1e-6, rel=1e-9)
    assert wave.time[0] == pytest.approx(0.5e-6, rel=1e-9)
    assert wave.time[-1] == pytest.approx(1.5e-6 - STEP, rel=1e-9)
    assert set(wave.columns) == {"time", *COLUMNS}
    assert wave["out"][1] == pytest.approx(0.02 * np.cos(2 * np.pi * 2e6 * (0.5e-6 + STEP)), rel=1e-7)
    assert len(wave["gate"]) == 20000


def test_keeps_every_sample_without_closing_sample(tmp_path):
    time = grid()[:-1]
    wave = read_wave(write_good(tmp_path / "open.dat", time), COLUMNS)
    assert len(wave.time) == 20000
    assert wave.period == pytest.approx(1e-6, rel=1e-9)


def test_step_is_read_from_file(tmp_path):
    wave = read_wave(write_good(tmp_path / "coarse.dat", grid(step=100e-12, steps=10000)), COLUMNS)
    assert wave.step == pytest.approx(100e-12, rel=1e-9)
    assert len(wave.time) == 10000


def test_unknown_column_lookup_fails(tmp_path):
    wave = read_wave(write_good(tmp_path / "mix.dat"))
    with pytest.raises(WaveFileError, match="no column 'lo'"):
        wave["lo"]


# ------------------------------------------------------------------------------
# Bad files
# ------------------------------------------------------------------------------
def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveFileError, match="not found"):
        read_wave(tmp_path / "absent.dat", COLUMNS)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.dat"
    path.write_text("")
    with pytest.raises(WaveFileError, match="empty"):
        read_wave(path, COLUMNS)


def test_header_only_fails(tmp_path):
    path = tmp_path / "header.dat"
    path.write_text("time out emf gate\n")
    with pytest.raises(WaveFileError, match="too few"):
        read_wave(path, COLUMNS)


def test_header_must_start_with_time(tmp_path):
    path = write_good(tmp_path / "mix.dat")
    replace_line(path, 0, "out time emf gate")
    with pytest.raises(WaveFileError, match="start with 'time'"):
        read_wave(path, COLUMNS)


def test_repeated_column_fails(tmp_path):
    path = write_good(tmp_path / "mix.dat")
    replace_line(path, 0, "time out out gate")
    with pytest.raises(WaveFileError, match="repeated"):
        read_wave(path)


def test_missing_column_fails(tmp_path):
    time = grid()
    path = write_columns(tmp_path / "mix.dat", time, {"out": time * 0, "emf": time * 0})
    with pytest.raises(WaveFileError, match="missing column gate"):
        read_wave(path, COLUMNS)


def test_garbled_number_fails(tmp_path):
    path = write_good(tmp_path / "mix.dat")
    replace_line(path, 500, " 5.24950000e-07  1.2e-3x  0.0  0.0")
    with pytest.raises(WaveFileError, match=r"mix.dat:501: non-numeric"):
        read_wave(path, COLUMNS)


def test_short_row_fails(tmp_path):
    path = write_good(tmp_path / "mix.dat")
    replace_line(path, 7, " 5.00300000e-07  0.0  0.0")
    with pytest.raises(WaveFileError, match="3 values for 4 columns"):
        read_wave(path, COLUMNS)


@pytest.mark.parametrize("value", ["nan", "-nan", "inf"])
def test_nan_fails(tmp_path, value):
    path = write_good(tmp_path / "mix.dat")
    replace_line(path, 1000, f" 5.49950000e-07  {value}  0.0  0.0")
    with pytest.raises(WaveFileError, match="column 'out'"):
        read_wave(path, COLUMNS)


def test_jittered_sample_fails(tmp_path):
    time = grid()
    time[1234] += 0.05 * STEP
    with pytest.raises(WaveFileError, match="non-uniform"):
        read_wave(write_good(tmp_path / "mix.dat", time), COLUMNS)


def test_dropped_sample_fails(tmp_path):
    time = np.delete(grid(), 9000)
    with pytest.raises(WaveFileError, match="non-uniform"):
        read_wave(write_good(tmp_path / "mix.dat", time), COLUMNS)


def test_time_going_back_fails(tmp_path):
    time = grid()
    time[[100, 101]] = time[[101, 100]]
    with pytest.raises(WaveFileError, match="does not increase"):
        read_wave(write_good(tmp_path / "mix.dat", time), COLUMNS)


@pytest.mark.parametrize("steps", [18000, 19960, 20040, 40000])
def test_window_other_than_1_us_fails(tmp_path, steps):
    with pytest.raises(WaveFileError, match="window is"):
        read_wave(write_good(tmp_path / "mix.dat", grid(steps=steps)), COLUMNS)


def test_run_folder_must_be_set(tmp_path):
    with pytest.raises(MeasurementError, match="not set"):
        run_folder({})
    with pytest.raises(MeasurementError, match="not a folder"):
        run_folder({"SIGNOFF_DIR": str(tmp_path / "absent")})
    assert run_folder({"SIGNOFF_DIR": str(tmp_path)}) == tmp_path


# ------------------------------------------------------------------------------
# Post scripts refuse bad files
# ------------------------------------------------------------------------------
def fault_missing(path):
    path.unlink()


def fault_empty(path):
    path.write_text("")


def fault_garbled(path):
    lines = path.read_text().splitlines()
    fields = lines[300].split()
    fields[1] = "1.2e-3x"
    lines[300] = "  ".join(fields)
    path.write_text("\n".join(lines) + "\n")


def fault_missing_column(path):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:2]) for line in lines) + "\n")


def fault_non_uniform(path):
    lines = path.read_text().splitlines()
    del lines[4000]
    path.write_text("\n".join(lines) + "\n")


FAULTS = [fault_missing, fault_empty, fault_garbled, fault_missing_column, fault_non_uniform]


def write_iip3(folder):
    time = grid()
    for name, amplitude in (("iip3_low.dat", 0.02), ("iip3_high.dat", 0.04)):
        write_columns(folder / name, time, two_tone(time, amplitude, lambda x: 2 * x - 50 * x ** 3))


def test_post_scripts_pass_good_files(tmp_path, run_post):
    time = grid()
    loads = {name: cosines(time, [(0.01, 401e6)]) + 1.3 for name in ("load_p", "load_n")}
    write_columns(tmp_path / "mix.dat", time, {**good_columns(time), **loads})
    write_iip3(tmp_path)
    for script in ("mix_post.py", "iip3_post.py"):
        result = run_post(script, tmp_path)
        assert result.returncode == 0, result.stderr
        assert len(figure_lines(result.stdout)) >= 3


@pytest.mark.parametrize("fault", FAULTS, ids=lambda fault: fault.__name__)
def test_mix_post_refuses_bad_file(tmp_path, run_post, fault):
    fault(write_good(tmp_path / "mix.dat"))
    result = run_post("mix_post.py", tmp_path)
    assert result.returncode == 1
    assert figure_lines(result.stdout) == []
    assert "mix_post: " in result.stderr and "mix.dat" in result.stderr


@pytest.mark.parametrize("fault", FAULTS, ids=lambda fault: fault.__name__)
@pytest.mark.parametrize("name", ["iip3_low.dat", "iip3_high.dat"])
def test_iip3_post_refuses_bad_file(tmp_path, run_post, fault, name):
    write_iip3(tmp_path)
    fault(tmp_path / name)
    result = run_post("iip3_post.py", tmp_path)
    assert result.returncode == 1
    assert figure_lines(result.stdout) == []
    assert "iip3_post: " in result.stderr and name in result.stderr


@pytest.mark.parametrize("script", ["mix_post.py", "iip3_post.py"])
def test_post_needs_signoff_dir(run_post, script):
    result = run_post(script, None)
    assert result.returncode == 1
    assert figure_lines(result.stdout) == []
    assert "SIGNOFF_DIR" in result.stderr
