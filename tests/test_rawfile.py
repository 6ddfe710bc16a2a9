import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure.rawfile import read_raw, read_raw_plots

CASES = Path(__file__).parent / "cases"
R_OHM = 1e3
C_F = 1e-12


def test_ngspice_is_installed():
    # the tests below need ngspice; a missing simulator must fail, never skip
    assert shutil.which("ngspice"), "ngspice is not on PATH"


def simulate(deck, folder, filetype):
    env = dict(os.environ)
    env.pop("SPICE_ASCIIRAWFILE", None)
    if filetype == "ascii":
        env["SPICE_ASCIIRAWFILE"] = "1"
    raw = folder / f"{Path(deck).stem}_{filetype}.raw"
    subprocess.run(
        ["ngspice", "-b", "-r", str(raw), str(CASES / deck)],
        cwd=folder, env=env, check=True, capture_output=True, timeout=60,
    )
    return raw


@pytest.fixture(scope="module", params=["binary", "ascii"])
def raws(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp(request.param)
    decks = ["rc_step.sp", "rc_ac.sp", "divider_op_dc.sp"]
    return {deck: simulate(deck, folder, request.param) for deck in decks}


# known answers

def test_rc_step_follows_its_time_constant(raws):
    vectors = read_raw(raws["rc_step.sp"])
    time_s, v_out = vectors["time"], vectors["v(out)"]
    assert set(vectors) == {"time", "v(in)", "v(out)", "i(v1)"}

    after = time_s > 1.1e-9
    expected = 1 - np.exp(-(time_s[after] - 1.0005e-9) / (R_OHM * C_F))
    assert np.max(np.abs(v_out[after] - expected)) < 2e-3

    t_63_s = np.interp(1 - np.exp(-1), v_out[after], time_s[after])
    assert t_63_s == pytest.approx(2.0e-9, abs=5e-12)


def test_source_current_is_negative_when_delivering(raws):
    vectors = read_raw(raws["rc_step.sp"])
    expected_a = -(vectors["v(in)"] - vectors["v(out)"]) / R_OHM
    assert np.allclose(vectors["i(v1)"], expected_a, atol=1e-7)
    assert vectors["i(v1)"][np.searchsorted(vectors["time"], 1.5e-9)] < -1e-4


def test_rc_ac_matches_first_order_low_pass(raws):
    vectors = read_raw(raws["rc_ac.sp"])
    frequency_hz = vectors["frequency"]
    assert frequency_hz.dtype == float
    assert frequency_hz[0] == pytest.approx(1e6)

    expected = 1 / (1 + 2j * np.pi * frequency_hz * R_OHM * C_F)
    assert np.allclose(vectors["v(out)"], expected, rtol=1e-6)

    magnitude_db = 20 * np.log10(np.abs(vectors["v(out)"]))
    corner_hz = 10 ** np.interp(3.0103, -magnitude_db, np.log10(frequency_hz))
    assert corner_hz == pytest.approx(1 / (2 * np.pi * R_OHM * C_F), rel=0.01)


def test_plots_by_index_and_name(raws):
    plots = read_raw_plots(raws["divider_op_dc.sp"])
    assert sorted(p["plotname"] for p in plots) == ["dc transfer characteristic", "operating point"]

    op = read_raw(raws["divider_op_dc.sp"], plot="Operating Point")
    assert op["v(out)"] == pytest.approx([1.2])
    sweep = read_raw(raws["divider_op_dc.sp"], plot="dc transfer characteristic")
    assert np.allclose(sweep["v(out)"], sweep["v(v-sweep)"] * 2 / 3)
    assert read_raw(raws["divider_op_dc.sp"])["v(out)"].size == plots[-1]["vectors"]["v(out)"].size

    with pytest.raises(ValueError, match="no plot named"):
        read_raw(raws["divider_op_dc.sp"], plot="transient analysis")
    with pytest.raises(ValueError):
        read_raw(raws["divider_op_dc.sp"], plot=2)


# damaged files

def damaged_copy(raw, tmp_path, data):
    path = tmp_path / ("damaged_" + raw.name)
    path.write_bytes(data)
    return path


@pytest.mark.parametrize("fraction", [0.01, 0.2, 0.5, 0.9])
def test_truncated_file_fails(raws, tmp_path, fraction):
    data = raws["rc_step.sp"].read_bytes()
    path = damaged_copy(raws["rc_step.sp"], tmp_path, data[: int(len(data) * fraction)])
    with pytest.raises(ValueError, match="truncated"):
        read_raw(path)


def test_one_byte_short_fails(raws, tmp_path):
    data = raws["rc_ac.sp"].read_bytes()
    with pytest.raises(ValueError, match="truncated"):
        read_raw(damaged_copy(raws["rc_ac.sp"], tmp_path, data[:-1]))


@pytest.mark.parametrize("old, new", [
    (b"No. Variables: 4", b"No. Variables: x"),
    (b"Flags: real", b"Flags: rexl"),
    (b"\t2\tv(out)", b"\t5\tv(out)"),
    (b"Title:", b"Tidle:"),
])
def test_garbled_header_fails(raws, tmp_path, old, new):
    data = raws["rc_step.sp"].read_bytes()
    assert old in data
    with pytest.raises(ValueError):
        read_raw(damaged_copy(raws["rc_step.sp"], tmp_path, data.replace(old, new, 1)))


def test_garbled_data_fails(raws, tmp_path):
    raw = raws["rc_step.sp"]
    data = bytearray(raw.read_bytes())
    start = data.find(b"Binary:\n") + 8 if b"Binary:" in data else data.find(b"Values:\n") + 8
    middle = (start + len(data)) // 2
    if b"Binary:" in data:
        data[middle:middle + 64] = b"\xff" * 64
    else:
        data[middle:middle + 16] = b"1.0e+00garbage\n\t"
    with pytest.raises(ValueError, match="garbled"):
        read_raw(damaged_copy(raw, tmp_path, bytes(data)))


def test_empty_random_and_missing_files_fail(tmp_path):
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    noise = tmp_path / "noise.raw"
    noise.write_bytes(np.random.default_rng(7).integers(0, 256, 4096, dtype=np.uint8).tobytes())
    for path in (empty, noise):
        with pytest.raises(ValueError):
            read_raw(path)
    with pytest.raises(FileNotFoundError):
        read_raw(tmp_path / "missing.raw")


@pytest.mark.xfail(strict=True, reason="a cut exactly between two plots leaves a valid file of one plot")
def test_cut_between_plots_fails(raws, tmp_path):
    data = raws["divider_op_dc.sp"].read_bytes()
    second_title = data.index(b"Title:", 1)
    path = damaged_copy(raws["divider_op_dc.sp"], tmp_path, data[:second_title])
    with pytest.raises(ValueError):
        read_raw(path)
