# -----------------------------------------------------------------------------
# test_rawfile.py    ngspice binary raw reader
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from tahsel.rawfile import RawFileError, read_raw


def write_raw(path, names, rows, points=None, flags="real"):
    header = [
        "Title: test", "Date: today", "Plotname: Transient Analysis", f"Flags: {flags}",
        f"No. Variables: {len(names)}", f"No. Points: {len(rows) if points is None else points}", "Variables:",
    ]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    header.append("Binary:")
    path.write_bytes(("\n".join(header) + "\n").encode() + np.asarray(rows, dtype="<f8").tobytes())


def test_reads_vectors_by_name(tmp_path):
    path = tmp_path / "a.raw"
    write_raw(path, ["time", "v(clk)", "vsupply#branch"], [[0, 0.1, -1e-6], [1e-9, 1.7, -2e-6]])
    raw = read_raw(path)
    assert list(raw) == ["time", "v(clk)", "vsupply#branch"]
    assert raw["v(clk)"].tolist() == [0.1, 1.7]
    assert raw["vsupply#branch"].tolist() == [-1e-6, -2e-6]


def test_missing_file_fails(tmp_path):
    with pytest.raises(RawFileError, match="cannot read"):
        read_raw(tmp_path / "none.raw")


def test_cut_short_fails(tmp_path):
    path = tmp_path / "b.raw"
    write_raw(path, ["time", "v(a)"], [[0, 1], [1, 2]], points=3)
    with pytest.raises(RawFileError, match="expected"):
        read_raw(path)


def test_text_file_fails(tmp_path):
    path = tmp_path / "c.raw"
    path.write_text("Title: x\nValues:\n0 0\n")
    with pytest.raises(RawFileError, match="no binary"):
        read_raw(path)


def test_complex_plot_fails(tmp_path):
    path = tmp_path / "d.raw"
    write_raw(path, ["frequency", "v(a)"], [[1, 2]], flags="complex")
    with pytest.raises(RawFileError, match="complex"):
        read_raw(path)
