import numpy as np
import pytest

from osatune import rawfile


def write_raw(path, names, table, points=None):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
              f"No. Points: {points if points is not None else len(table)}", "Variables:"]
    header += [f"\t{n}\t{name}\tvoltage" for n, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.asarray(table, "<f8").tobytes())


def test_reads_columns_by_name(tmp_path):
    table = np.array([[0.0, 1.0, 2.0], [1e-9, 3.0, 4.0]])
    write_raw(tmp_path / "a.raw", ["time", "V(CLKOUT)", "v(pd)"], table)
    vectors = rawfile.read(tmp_path / "a.raw")
    assert np.array_equal(vectors["v(clkout)"], [1.0, 3.0])
    assert np.array_equal(vectors["v(pd)"], [2.0, 4.0])


def test_short_data_fails(tmp_path):
    write_raw(tmp_path / "a.raw", ["time", "v(a)"], np.zeros((2, 2)), points=5)
    with pytest.raises(rawfile.RawError):
        rawfile.read(tmp_path / "a.raw")


def test_missing_or_text_file_fails(tmp_path):
    with pytest.raises(rawfile.RawError):
        rawfile.read(tmp_path / "none.raw")
    (tmp_path / "t.raw").write_text("Title: x\nValues:\n0 1\n")
    with pytest.raises(rawfile.RawError):
        rawfile.read(tmp_path / "t.raw")
