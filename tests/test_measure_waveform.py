# ============================================================================
# test_measure_waveform.py    wrdata reader and crossings
# ============================================================================

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from pocsteer.measure import MeasureError, read
from pocsteer.measure.waveform import crossings, integral, mean

CASES = Path(__file__).parent / "cases"


# ---------------------------------------------------------------------------
# Files that ngspice writes
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def probe(tmp_path_factory):
    folder = tmp_path_factory.mktemp("probe")
    shutil.copy(CASES / "wrdata_probe.sp", folder)
    done = subprocess.run(["ngspice", "-b", "wrdata_probe.sp"], cwd=folder,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder


def test_named_vectors_from_ngspice(probe):
    wave = read(probe / "named.dat")
    assert wave.names == ["time", "v(a)", "v(Y)"]
    assert wave.time[0] == 0 and wave.time[-1] == pytest.approx(4e-9)

    # The source ramps 0 to 1.2 V from 1 ns to 2 ns
    [rising], [sense] = crossings(wave.time, wave["v(a)"], 0.6)
    assert rising == pytest.approx(1.5e-9, rel=1e-6) and sense == 1
    assert wave["v(y)"].max() < 1.2


def test_every_vector_from_ngspice(probe):
    # wrdata of all repeats time and names nodes without v()
    wave = read(probe / "every.dat")
    named = read(probe / "named.dat")
    assert wave.names.count("time") == 2
    assert np.array_equal(wave["v(a)"], named["v(a)"])
    assert np.array_equal(wave["y"], named["V(Y)"])
    assert wave.has("va#branch")


def test_small_case():
    wave = read(CASES / "wrdata_small.dat")
    assert wave.data.shape == (3, 3)
    assert wave["V(B)"][-1] == pytest.approx(-0.01)
    assert wave["a"][1] == pytest.approx(0.6)


# ---------------------------------------------------------------------------
# Lookups
# ---------------------------------------------------------------------------

def test_unknown_vector_fails():
    wave = read(CASES / "wrdata_small.dat")
    assert not wave.has("v(c)")
    with pytest.raises(MeasureError, match=r"wrdata_small.dat: no vector v\(c\)"):
        wave["v(c)"]


def test_vector_written_twice_must_agree(tmp_path):
    path = tmp_path / "twice.dat"
    path.write_text(" time v(a) a\n 0 0 0\n 1e-9 1 1\n")
    assert read(path)["a"][-1] == 1
    path.write_text(" time v(a) a\n 0 0 0\n 1e-9 1 0.5\n")
    with pytest.raises(MeasureError, match="twice"):
        read(path)["a"]


# ---------------------------------------------------------------------------
# Crossings
# ---------------------------------------------------------------------------

def test_crossings_both_senses():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    times, sense = crossings(time, values, 0.25)
    assert times == pytest.approx([0.25, 2.75])
    assert list(sense) == [1, -1]


def test_crossing_follows_a_moving_level():
    time = np.array([0.0, 1.0])
    [moment], _ = crossings(time, np.array([0.0, 1.0]), np.array([0.5, 0.3]))
    # v = t meets 0.5 - 0.2 t at t = 0.5 / 1.2
    assert moment == pytest.approx(0.5 / 1.2)


def test_no_crossing_is_empty():
    times, sense = crossings(np.array([0.0, 1.0]), np.array([0.0, 0.4]), 0.5)
    assert len(times) == 0 and len(sense) == 0


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name, problem", [
    ("absent.dat", "no such file"),
    ("wrdata_header_only.dat", "0 data rows"),
    ("wrdata_no_header.dat", "no header"),
    ("wrdata_text.dat", "6.0000000O0e-01"),
    ("wrdata_short_row.dat", "number of columns"),
    ("wrdata_nan.dat", "v\\(a\\) is nan on line 3"),
    ("wrdata_backwards.dat", "time runs backwards on line 4"),
    ("wrdata_time_second.dat", "not time"),
    ("wrdata_extra_column.dat", "3 vector names but 4 columns"),
])
def test_bad_files_fail(name, problem):
    with pytest.raises(MeasureError, match=rf"^{CASES / name}: .*{problem}"):
        read(CASES / name)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.dat"
    path.write_text("\n\n")
    with pytest.raises(MeasureError, match="empty file"):
        read(path)


def test_one_row_fails(tmp_path):
    path = tmp_path / "one.dat"
    path.write_text(" time v(a)\n 0 1\n")
    with pytest.raises(MeasureError, match="1 data rows"):
        read(path)


def test_binary_file_fails(tmp_path):
    path = tmp_path / "binary.dat"
    path.write_bytes(b"\xff\xfe\x00\x01time")
    with pytest.raises(MeasureError, match="binary.dat: cannot read"):
        read(path)


# ---------------------------------------------------------------------------
# Integrals
# ---------------------------------------------------------------------------

def test_integral_interpolates_the_ends():
    # A ramp from 0 to 2 over 0 to 2, then 2 held with uneven samples. From
    # 0.5 to 3: (0.5 + 2) / 2 x 1.5 + 2 x 1 = 3.875.
    time = np.array([0.0, 2.0, 2.1, 2.2, 4.0])
    values = np.array([0.0, 2.0, 2.0, 2.0, 2.0])
    assert integral(time, values, 0.5, 3.0) == pytest.approx(3.875, rel=1e-12)
    assert mean(time, values, 0.5, 3.0) == pytest.approx(3.875 / 2.5, rel=1e-12)


def test_integral_within_one_step():
    time = np.array([0.0, 1.0])
    values = np.array([0.0, 1.0])
    assert integral(time, values, 0.25, 0.75) == pytest.approx(0.25, rel=1e-12)
