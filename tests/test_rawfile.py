import numpy as np
import pytest

from jacora.rawfile import RawFileError, read


def write_raw(path, names, table, points=None):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points or table.shape[0]}",
              "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())


def test_reads_each_vector(tmp_path):
    table = np.array([[0.0, 1.0, -2e-6], [1e-9, 0.5, -3e-6], [2e-9, 0.0, -4e-6]])
    write_raw(tmp_path / "a.raw", ["time", "v(Q0)", "i(vdd)"], table)
    vectors = read(tmp_path / "a.raw")
    assert list(vectors) == ["time", "v(q0)", "i(vdd)"]
    assert vectors["v(q0)"][1] == 0.5
    assert vectors["i(vdd)"][2] == -4e-6


def test_short_data_fails(tmp_path):
    table = np.zeros((3, 2))
    write_raw(tmp_path / "a.raw", ["time", "v(a)"], table, points=4)
    with pytest.raises(RawFileError):
        read(tmp_path / "a.raw")


def test_text_without_data_fails(tmp_path):
    (tmp_path / "a.raw").write_text("Title: nothing here\n")
    with pytest.raises(RawFileError):
        read(tmp_path / "a.raw")
    with pytest.raises(OSError):
        read(tmp_path / "missing.raw")
