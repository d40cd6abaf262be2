import struct

import numpy as np
import pytest

from ullsi.rawfile import RawError, read_raw, transient

HEADER = ("Title: trial\nDate: none\nPlotname: Transient Analysis\nFlags: real\n"
          "No. Variables: 2\nNo. Points: 3\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n")


def binary(path, points, header=HEADER):
    path.write_bytes(header.encode() + b"Binary:\n" +
                     b"".join(struct.pack("<2d", *p) for p in points))


def test_binary_roundtrip(tmp_path):
    binary(tmp_path / "a.raw", [(0, 0.1), (1e-9, 0.2), (2e-9, -0.3)])
    v = transient(tmp_path / "a.raw")
    assert np.allclose(v["v(a)"], [0.1, 0.2, -0.3])
    assert np.allclose(v["time"], [0, 1e-9, 2e-9])


def test_ascii_roundtrip(tmp_path):
    body = "Values:\n 0\t0.0\n\t1.5\n 1\t1e-9\n\t2.5\n 2\t2e-9\n\t-3.5\n"
    (tmp_path / "a.raw").write_text(HEADER + body)
    name, v = read_raw(tmp_path / "a.raw")[0]
    assert name == "Transient Analysis"
    assert np.allclose(v["v(a)"], [1.5, 2.5, -3.5])


def test_truncated_binary_fails(tmp_path):
    binary(tmp_path / "a.raw", [(0, 0.1), (1e-9, 0.2)])
    with pytest.raises(RawError):
        read_raw(tmp_path / "a.raw")


def test_garbled_header_fails(tmp_path):
    binary(tmp_path / "a.raw", [(0, 0.1)] * 3, HEADER.replace("No. Points: 3", "No. Points: three"))
    with pytest.raises(RawError):
        read_raw(tmp_path / "a.raw")


def test_garbled_values_fail(tmp_path):
    (tmp_path / "a.raw").write_text(HEADER + "Values:\n 0\t0.0\n\t1.5\n 1\t1e-9\n\tx\n 2\t2e-9\n\t3\n")
    with pytest.raises((RawError, ValueError)):
        read_raw(tmp_path / "a.raw")


def test_time_running_back_fails(tmp_path):
    binary(tmp_path / "a.raw", [(0, 0.1), (2e-9, 0.2), (1e-9, 0.3)])
    with pytest.raises(RawError):
        transient(tmp_path / "a.raw")


def test_empty_file_fails(tmp_path):
    (tmp_path / "a.raw").write_bytes(b"")
    with pytest.raises(RawError):
        read_raw(tmp_path / "a.raw")
