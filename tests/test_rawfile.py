# ----------------------------------------------------------------------------
# test_rawfile.py  --  ngspice ASCII raw files
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from melsi import rawfile

GOOD = """Title: noise
Date: now
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_spectrum\tvoltage-density
\t2\t"onoise.m.x1.xm1.msky130_fd_pr__nfet_01v8"\tvoltage-density
Values:
 0\t1.0e+02
\t3.0e-06
\t2.0e-06

 1\t1.0e+03
\t1.5e-06
\t1.0e-06
"""


def write(tmp_path, text):
    path = tmp_path / "plot.raw"
    path.write_text(text)
    return path


def test_reads_named_vectors(tmp_path):
    plot = rawfile.read(write(tmp_path, GOOD))
    assert np.allclose(plot["frequency"], [100, 1000])
    assert np.allclose(plot["onoise_spectrum"], [3e-6, 1.5e-6])
    assert np.allclose(plot["onoise.m.x1.xm1.msky130_fd_pr__nfet_01v8"], [2e-6, 1e-6])


def test_truncated_file_fails(tmp_path):
    with pytest.raises(rawfile.RawError):
        rawfile.read(write(tmp_path, GOOD.rsplit("\t1.0e-06", 1)[0]))


def test_garbled_value_fails(tmp_path):
    with pytest.raises(rawfile.RawError):
        rawfile.read(write(tmp_path, GOOD.replace("1.5e-06", "1.5e-0x6")))


def test_missing_counts_fail(tmp_path):
    with pytest.raises(rawfile.RawError):
        rawfile.read(write(tmp_path, GOOD.replace("No. Points: 2\n", "")))


def test_complex_plot_fails(tmp_path):
    with pytest.raises(rawfile.RawError):
        rawfile.read(write(tmp_path, GOOD.replace("Flags: real", "Flags: complex")))


def test_missing_file_fails(tmp_path):
    with pytest.raises(rawfile.RawError):
        rawfile.read(tmp_path / "none.raw")
