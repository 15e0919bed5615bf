"""Tests of the ngspice readers"""

import numpy as np
import pytest

from hemla.ngspice import MeasurementError, read_log, read_wrdata

SAMPLE = """\
 frequency       s_1_1           s_1_1           s_2_1           s_2_1          
 1.00000000e+09  3.19326122e-01 -6.68795066e-02  6.38652244e-01 -1.33759013e-01 
 2.00000000e+09  2.83577014e-01 -1.18784462e-01  5.67154029e-01 -2.37568924e-01 
"""


def write(tmp_path, text, name="data.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_pairs_complex_columns(tmp_path):
    data = read_wrdata(write(tmp_path, SAMPLE), ["s_2_1"])
    assert list(data) == ["frequency", "s_1_1", "s_2_1"]
    np.testing.assert_array_equal(data["frequency"], [1e9, 2e9])
    assert data["s_1_1"][0] == pytest.approx(0.319326122 - 0.0668795066j)
    assert data["s_2_1"][1] == pytest.approx(0.567154029 - 0.237568924j)


def test_reads_real_columns(tmp_path):
    text = " time            v(src)          v(out)\n 0.0 1.0 2.0 \n 1.0e-12 3.0 -4.0 \n"
    data = read_wrdata(write(tmp_path, text))
    assert not np.iscomplexobj(data["v(src)"])
    np.testing.assert_array_equal(data["v(out)"], [2.0, -4.0])


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (SAMPLE.split("\n")[0] + "\n", "header only"),
    (SAMPLE + " 3.00000000e+09  2.5e-01 -1.2e-01\n", "columns"),
    (SAMPLE + " 3.00000000e+09  2.5e-01 -1.2e-01  5.0e-01 -2.3", "cut short"),
    (SAMPLE.replace("6.38652244e-01", "6.38652244x-01"), "not a number"),
    (SAMPLE.replace("6.38652244e-01", "nan"), "nan or inf"),
    (SAMPLE.replace("6.38652244e-01", "inf"), "nan or inf"),
    (SAMPLE.replace("2.00000000e+09", "1.00000000e+09"), "does not increase"),
    (SAMPLE.replace("2.00000000e+09", "0.50000000e+09"), "does not increase"),
])
def test_garbled_file_fails(tmp_path, text, message):
    with pytest.raises(MeasurementError, match=message):
        read_wrdata(write(tmp_path, text))


def test_missing_file_and_vector_fail(tmp_path):
    with pytest.raises(MeasurementError, match="does not exist"):
        read_wrdata(tmp_path / "absent.txt")
    with pytest.raises(MeasurementError, match="no vector s_2_2"):
        read_wrdata(write(tmp_path, SAMPLE), ["s_2_1", "s_2_2"])


def with_quit(text):
    return text.replace(".endc", "quit\n.endc")


@pytest.mark.parametrize("deck, edit, last_line", [
    ("rc_measures.cir", None, "Note: Simulation executed from .control section"),
    ("rc_measures.cir", with_quit, "ngspice-45 done"),
    ("rc_batch.cir", None, "Library pages"),
])
def test_reads_measures_from_real_logs(ngspice, deck, edit, last_line):
    log = ngspice(deck, edit) / "run.log"
    assert log.read_text().strip().split("\n")[-1].startswith(last_line)

    values = read_log(log, ["low_gain"])
    assert values["low_gain"] == pytest.approx(1.0, abs=1e-3)

    # Ask for the measure that failed, and for one never made
    with pytest.raises(MeasurementError, match="above_gain failed"):
        read_log(log, ["low_gain", "above_gain"])
    with pytest.raises(MeasurementError, match="no value for high_gain"):
        read_log(log, ["high_gain"])


def test_cut_log_fails(ngspice, tmp_path):
    folder = ngspice("rc_measures.cir")
    lines = (folder / "run.log").read_text().split("\n")

    # Drop the last line that ngspice wrote
    ending = max(index for index, line in enumerate(lines) if line.strip())
    cut = write(tmp_path, "\n".join(lines[:ending]) + "\n", "cut.log")
    with pytest.raises(MeasurementError, match="stops before ngspice finished"):
        read_log(cut, ["low_gain"])

    with pytest.raises(MeasurementError, match="empty"):
        read_log(write(tmp_path, "", "empty.log"))
    with pytest.raises(MeasurementError, match="does not exist"):
        read_log(tmp_path / "absent.log")


def test_failed_value_line_fails(tmp_path):
    text = "gain = 1.5e+01\nnoise_db = failed\nNote: Simulation executed from .control section\n"
    log = write(tmp_path, text, "run.log")
    assert read_log(log, ["gain"]) == {"gain": 15.0}
    with pytest.raises(MeasurementError, match="noise_db failed"):
        read_log(log, ["noise_db"])
