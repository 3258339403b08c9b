# ------------------------------------------------------------------------------
# test_rawfile.py: reader of ngspice noise raw files
# ------------------------------------------------------------------------------
import pytest

from mixmeas import MeasurementError, element_path, read_noise_run


# ------------------------------------------------------------------------------
# Synthetic ngspice noise files
# ------------------------------------------------------------------------------
def raw_text(frequency, vectors, kind="voltage^2-density", points=1):
    """An ASCII raw file laid out as ngspice writes a one-point noise run."""
    names = ["frequency", "inoise_spectrum", *vectors, "onoise_spectrum"]
    total = sum(value for name, value in vectors.items() if _is_total(name, vectors))
    values = [frequency, 1e-18, *vectors.values(), total]
    lines = [
        "Title: * noise",
        "Date: Thu Jan  1 00:00:00  2026",
        "Command: ngspice-45",
        "Plotname: Noise Spectral Density Curves - (V^2 or A^2)/Hz",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    lines += [f"\t{index}\t{name}\t{'frequency' if index == 0 else kind}" for index, name in enumerate(names)]
    lines.append("Values:")
    lines.append(f" 0\t{values[0]:.15e}")
    lines += [f"\t{value:.15e}" if isinstance(value, float) else f"\t{value}" for value in values[1:]]
    return "\n".join(lines) + "\n"


def _is_total(name, vectors):
    return not any(name[:index] in vectors and name[index] in "._" for index in range(7, len(name)))


def mos(path, thermal, flicker):
    """Vectors of one kit MOSFET: its total and two generators."""
    name = f"onoise.m.{path}.msky130_fd_pr__nfet_01v8"
    return {name: thermal + flicker, f"{name}.1overf": flicker, f"{name}.id": thermal}


def poly(path, thermal):
    """Vectors of one kit resistor body."""
    name = f"onoise_r.{path}.rbody"
    return {name: thermal, f"{name}_1overf": 0.0, f"{name}_thermal": thermal}


def plain(name, thermal):
    """Vectors of a top-level resistor."""
    return {f"onoise_{name}": thermal, f"onoise_{name}_1overf": 0.0, f"onoise_{name}_thermal": thermal}


def write_raw(path, frequency, vectors, **options):
    path.write_text(raw_text(frequency, vectors, **options))
    return path


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def good_vectors():
    return {
        **mos("xdut.xcore.xm1", 1e-16, 7e-15),
        **poly("xdut.xload.xrlp", 6e-17),
        **plain("rrfp", 1.4e-18),
    }


def test_element_paths():
    assert element_path("onoise.m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8") == \
        "xdut.xcore.xm1.msky130_fd_pr__nfet_01v8"
    assert element_path("onoise_r.xdut.xload.xrlp.rbody") == "xdut.xload.xrlp.rbody"
    assert element_path("onoise_d.xdut.xfolp.xdw.dsky130_fd_pr__diode_pw2nd_05v5") == \
        "xdut.xfolp.xdw.dsky130_fd_pr__diode_pw2nd_05v5"
    assert element_path("onoise_rout") == "rout"


def test_reads_devices_and_generators(tmp_path):
    run = read_noise_run(write_raw(tmp_path / "if.raw", 2e6, good_vectors()), 2e6)

    assert run.frequency == 2e6
    assert run.total == pytest.approx(1e-16 + 7e-15 + 6e-17 + 1.4e-18, rel=1e-12, abs=0)
    assert run.devices == pytest.approx({
        "xdut.xcore.xm1.msky130_fd_pr__nfet_01v8": 7.1e-15,
        "xdut.xload.xrlp.rbody":                   6e-17,
        "rrfp":                                    1.4e-18,
    }, rel=1e-12, abs=0)
    assert run.generators["xdut.xcore.xm1.msky130_fd_pr__nfet_01v8"] == pytest.approx(
        {"1overf": 7e-15, "id": 1e-16}, rel=1e-12, abs=0)
    assert run.generators["rrfp"] == pytest.approx({"1overf": 0.0, "thermal": 1.4e-18}, rel=1e-12, abs=0)


def test_wrong_frequency_is_refused(tmp_path):
    path = write_raw(tmp_path / "port.raw", 399e6, good_vectors())
    with pytest.raises(MeasurementError, match="399 MHz, not 403 MHz"):
        read_noise_run(path, 403e6)


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(MeasurementError, match="file not found"):
        read_noise_run(tmp_path / "none.raw", 2e6)


def test_root_densities_are_refused(tmp_path):
    path = write_raw(tmp_path / "if.raw", 2e6, good_vectors(), kind="voltage-density")
    with pytest.raises(MeasurementError, match="set sqrnoise"):
        read_noise_run(path, 2e6)


def test_sweep_is_refused(tmp_path):
    path = write_raw(tmp_path / "if.raw", 2e6, good_vectors(), points=2)
    with pytest.raises(MeasurementError, match="2 points"):
        read_noise_run(path, 2e6)


def test_run_without_device_vectors_is_refused(tmp_path):
    path = write_raw(tmp_path / "if.raw", 2e6, {})
    with pytest.raises(MeasurementError, match="points-per-summary"):
        read_noise_run(path, 2e6)


@pytest.mark.parametrize("value, message", [("abc", "non-numeric"), ("-1.0e-18", "not finite and non-negative"),
                                            ("nan", "not finite and non-negative")])
def test_garbled_value_is_refused(tmp_path, value, message):
    marker = 1.234567e-19
    vectors = {**good_vectors(), **plain("rrfn", marker)}
    vectors["onoise_rrfn_thermal"] = 0.0
    vectors["onoise_rrfn_1overf"] = marker
    text = raw_text(2e6, vectors)
    assert text.count(f"{marker:.15e}") == 2
    path = tmp_path / "if.raw"
    path.write_text(text.replace(f"{marker:.15e}", value, 1))
    with pytest.raises(MeasurementError, match=message):
        read_noise_run(path, 2e6)


def test_totals_that_miss_the_spectrum_are_refused(tmp_path):
    path = write_raw(tmp_path / "if.raw", 2e6, good_vectors())
    text = path.read_text().splitlines()
    text[-1] = f"\t{2e-14:.15e}"
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(MeasurementError, match="device densities add to"):
        read_noise_run(path, 2e6)


def test_generators_that_miss_their_device_are_refused(tmp_path):
    vectors = good_vectors()
    vectors["onoise_r.xdut.xload.xrlp.rbody_thermal"] = 3e-17
    with pytest.raises(MeasurementError, match="generators of xdut.xload.xrlp.rbody"):
        read_noise_run(write_raw(tmp_path / "if.raw", 2e6, vectors), 2e6)


def test_truncated_file_is_refused(tmp_path):
    path = write_raw(tmp_path / "if.raw", 2e6, good_vectors())
    path.write_text("\n".join(path.read_text().splitlines()[:-2]) + "\n")
    with pytest.raises(MeasurementError, match="values for"):
        read_noise_run(path, 2e6)
