# ----------------------------------------------------------------------------
# test_touchstone.py    Touchstone reader and orientation check
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

from sorfeed import MeasurementError, check_orientation, max_db, read_network

CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(CASES))

import make_cases  # noqa: E402

# ---- Expected refusals -----------------------------------------------------

GARBLED = {
    "bad_token.s2p":      "is not a number",
    "bad_word.s2p":       "is not a number",
    "nan_value.s2p":      "not a finite number",
    "short_line.s2p":     "8 columns",
    "long_line.s2p":      "10 columns",
    "truncated.s2p":      "columns, a two-port line has 9",
    "no_option.s2p":      "no option line",
    "late_option.s2p":    "option line after the data",
    "two_options.s2p":    "second option line",
    "bad_unit.s2p":       "unknown option",
    "y_params.s2p":       "Y-parameters",
    "zero_ohm.s2p":       "reference resistance",
    "ref_75_ohm.s2p":     "reference resistance 75 ohm, expected 50",
    "negative_mag.s2p":   "negative magnitude",
    "backwards.s2p":      "does not increase",
    "repeated.s2p":       "does not increase",
    "single_point.s2p":   "1 frequency points",
    "comment_only.s2p":   "0 frequency points",
    "version_two.s2p":    "Touchstone 2.0",
    "one_port_data.s2p":  "3 columns",
    "one_port.s1p":       "1-port file",
    "four_port.s4p":      "4-port file",
    "four_port_data.s2p": "8 columns",
}


# ---- Good files ------------------------------------------------------------

def test_reads_model_amplifier():
    network = read_network(CASES / "amp.s2p")
    expected = make_cases.sparams(make_cases.grid())
    assert network.nports == 2
    assert np.allclose(network.f, make_cases.grid(), rtol=1e-9)
    assert np.allclose(network.s, expected, rtol=1e-8, atol=1e-12)
    assert np.allclose(network.z0, 50)


@pytest.mark.parametrize("name", ["amp_ma.s2p", "amp_db.s2p"])
def test_formats_and_units_agree(name):
    reference = read_network(CASES / "amp.s2p")
    other = read_network(CASES / name)
    assert np.allclose(other.f, reference.f, rtol=1e-9)
    assert np.allclose(other.s, reference.s, rtol=1e-8, atol=1e-10)


def test_string_path_accepted():
    assert read_network(str(CASES / "amp.s2p")).nports == 2


# ---- Orientation -----------------------------------------------------------

def test_swapped_file_refused():
    with pytest.raises(MeasurementError, match="not the amplifier input"):
        read_network(CASES / "amp_flipped.s2p")


def test_swapped_file_read_without_check():
    flipped = read_network(CASES / "amp_flipped.s2p", amplifier=False)
    with pytest.raises(MeasurementError, match="not the amplifier input"):
        check_orientation(flipped)


def test_swapped_network_swaps_match_figures():
    network = read_network(CASES / "amp.s2p")
    flipped = network.flipped()
    with pytest.raises(MeasurementError):
        check_orientation(flipped)

    s11 = max_db(network, 1, 1, 0.1e9, 6e9)
    s22 = max_db(network, 2, 2, 0.1e9, 6e9)
    assert s11 != pytest.approx(s22, abs=0.5)
    assert max_db(flipped, 1, 1, 0.1e9, 6e9) == pytest.approx(s22, abs=1e-12)
    assert max_db(flipped, 2, 2, 0.1e9, 6e9) == pytest.approx(s11, abs=1e-12)


def test_file_and_memory_flip_agree():
    from_file = read_network(CASES / "amp_flipped.s2p", amplifier=False)
    in_memory = read_network(CASES / "amp.s2p").flipped()
    assert np.allclose(from_file.s, in_memory.s, rtol=1e-8, atol=1e-12)


def test_orientation_needs_1ghz_on_grid():
    network = read_network(CASES / "amp.s2p")
    low_band = network[network.f < 0.5e9]
    with pytest.raises(MeasurementError, match="outside the grid"):
        check_orientation(low_band)


# ---- Refusals --------------------------------------------------------------

def test_every_garbled_case_is_listed():
    assert set(make_cases.garbled_cases()) == set(GARBLED)


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_garbled_file_refused(name):
    with pytest.raises(MeasurementError, match=GARBLED[name]):
        read_network(CASES / name)


def test_missing_file_refused(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        read_network(tmp_path / "sparam.s2p")


def test_folder_refused(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        read_network(tmp_path)


@pytest.mark.parametrize("text", ["", "\n", "   \n\t\n"])
def test_empty_file_refused(tmp_path, text):
    path = tmp_path / "sparam.s2p"
    path.write_text(text)
    with pytest.raises(MeasurementError, match="empty"):
        read_network(path)


def test_binary_file_refused(tmp_path):
    path = tmp_path / "sparam.s2p"
    path.write_bytes(bytes(range(256)))
    with pytest.raises(MeasurementError, match="ASCII"):
        read_network(path)


def test_error_is_a_value_error():
    assert issubclass(MeasurementError, ValueError)


# ---- Reference impedance ---------------------------------------------------

def test_copy_at_75_ohm_refused(tmp_path):
    text = (CASES / "amp.s2p").read_text().replace("# Hz S RI R 50", "# Hz S RI R 75")
    path = tmp_path / "sparam.s2p"
    path.write_text(text)
    with pytest.raises(MeasurementError, match="reference resistance 75 ohm"):
        read_network(path)


@pytest.mark.parametrize("option", ["# Hz S RI R 50.000", "# Hz S RI R 5e1", "# Hz S RI"])
def test_50_ohm_however_written(tmp_path, option):
    text = (CASES / "amp.s2p").read_text().replace("# Hz S RI R 50", option)
    path = tmp_path / "sparam.s2p"
    path.write_text(text)
    assert np.allclose(read_network(path).z0, 50)
