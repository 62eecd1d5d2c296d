import numpy as np
import pytest

from crlpf_measure import blocks
from crlpf_measure.stages import MeasurementError
from tests.cases.block_records import write_table


def good_table(path, rows=20):
    time = np.arange(rows) * 1e-9
    write_table(path, {"time": time, "v(a)": 0.5 + time * 1e6, "v(b)": -time * 1e6})
    return time


def test_columns_by_name(tmp_path):
    path = tmp_path / "t.txt"
    time = good_table(path)
    table = blocks.read_table(path, min_rows=20)
    assert list(table) == ["time", "v(a)", "v(b)"]
    assert np.allclose(table["time"], time, rtol=1e-9, atol=0)
    assert table["v(a)"][3] == pytest.approx(0.503)
    assert table["v(b)"][3] == pytest.approx(-0.003)


def test_equal_repeated_scale_is_kept(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("frequency frequency v(a)\n1 1 2\n2 2 3\n")
    table = blocks.read_table(path)
    assert list(table["frequency"]) == [1.0, 2.0]


@pytest.mark.parametrize("content, message", [
    ("", "empty"),
    ("\n\n", "empty"),
    ("time v(a)\n", "0 rows"),
    ("0 1\n1 2\n", "numbers, not vector names"),
    ("time v(a)\n0 1\n1e-9 2\n2e-9\n", ":4: 1 columns for 2 names"),
    ("time v(a)\n0 1\n1e-9 2.0e-0x\n", ":3: not a number"),
    ("time v(a)\n0 1\n1e-9 nan\n", ":3: holds a non-finite"),
    ("time v(a)\n0 1\n1e-9 2 3\n", "3 columns for 2 names"),
    ("time v(a)\n0 1\n2e-9 2\n1e-9 3\n", "does not rise"),
    ("time v(a) v(a)\n0 1 1\n1e-9 2 5\n", "two different columns"),
])
def test_bad_tables_fail(tmp_path, content, message):
    path = tmp_path / "t.txt"
    path.write_text(content)
    with pytest.raises(MeasurementError, match=message.replace("(", r"\(")):
        blocks.read_table(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot be read"):
        blocks.read_table(tmp_path / "absent.txt")


def test_short_record_fails(tmp_path):
    path = tmp_path / "t.txt"
    good_table(path, rows=999)
    with pytest.raises(MeasurementError, match="999 rows, at least 1000"):
        blocks.read_table(path, min_rows=1000)


def test_record_cut_mid_line_fails(tmp_path):
    path = tmp_path / "t.txt"
    good_table(path, rows=50)
    content = path.read_text()
    path.write_text(content[: len(content) - 30])
    with pytest.raises(MeasurementError, match="columns for 3 names"):
        blocks.read_table(path)


def test_missing_vector_is_named():
    with pytest.raises(MeasurementError, match=r"no vector v\(ph9\)"):
        blocks.column({"time": np.zeros(3)}, "v(ph9)")
