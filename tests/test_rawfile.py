"""Raw file reader tests"""

import shutil
from pathlib import Path

import numpy as np
import pytest

from licpoly import ngspice, rawfile
from licpoly.rawfile import RawFileError

CASES = Path(__file__).parent / "cases"
R = 1e3
C = 10e-9


@pytest.fixture(scope="module")
def raw_files(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rawfile")
    shutil.copy(CASES / "rc_ladder.cir", folder)
    print("running ngspice on rc_ladder.cir")
    ngspice.run("rc_ladder.cir", folder, outputs=("rc_binary.raw", "rc_ascii.raw"))
    return folder / "rc_binary.raw", folder / "rc_ascii.raw"


def ladder_response(freq):
    s = 2j * np.pi * freq * R * C
    return 1 / (1 + 3 * s + s * s)


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_reads_every_plot_with_known_ac_answer(raw_files, kind):
    path = raw_files[0 if kind == "binary" else 1]
    plots = rawfile.read(path)
    print(f"{kind}: plots {[plot.name for plot in plots]}")
    assert [plot.name for plot in plots] == [
        "AC Analysis", "Transient Analysis", "Noise Spectral Density Curves"]

    # Compare the complex response with the ladder formula
    ac = rawfile.plot_named(plots, "ac analysis")
    assert ac.is_complex and ac.names == ["frequency", "v(out)", "v(mid)"]
    freq = ac["frequency"]
    assert freq.dtype == float and freq[0] == pytest.approx(1e3) and freq[-1] == pytest.approx(10e6)
    np.testing.assert_allclose(ac["V(OUT)"], ladder_response(freq), rtol=1e-6, atol=1e-12)

    # Check the real plots
    tran = rawfile.plot_named(plots, "Transient Analysis")
    assert not tran.is_complex and tran["time"][-1] == pytest.approx(200e-6)

    # Compare the noise with 4kT Re(Zout) at the 300.15 K that ngspice takes for 27 C
    noise = rawfile.plot_named(plots, "Noise Spectral Density Curves")
    s = 2j * np.pi * noise["frequency"]
    z_out = 1 / (s * C + 1 / (R + 1 / (1 / R + s * C)))
    johnson = np.sqrt(4 * 1.380649e-23 * 300.15 * z_out.real)
    np.testing.assert_allclose(noise["onoise_spectrum"], johnson, rtol=1e-5)


def test_binary_and_ascii_agree(raw_files):
    binary, ascii_plots = (rawfile.read(path) for path in raw_files)
    for left, right in zip(binary, ascii_plots):
        print(f"comparing {left.name}")
        assert left.names == right.names and left.points == right.points
        for name in left.names:
            np.testing.assert_allclose(left[name], right[name], rtol=1e-12)


def test_missing_variable_fails(raw_files):
    plot = rawfile.read(raw_files[0])[0]
    with pytest.raises(RawFileError, match="no variable"):
        plot["v(in)"]
    with pytest.raises(RawFileError, match="expected one plot"):
        rawfile.plot_named(rawfile.read(raw_files[0]), "Operating Point")


@pytest.mark.parametrize("kind", ["binary", "ascii"])
@pytest.mark.parametrize("fraction", [0.99, 0.5, 0.05])
def test_truncated_file_fails(raw_files, tmp_path, kind, fraction):
    content = raw_files[0 if kind == "binary" else 1].read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(content[:int(len(content) * fraction)])
    print(f"{kind} file cut to {fraction:.0%}")
    with pytest.raises(RawFileError):
        rawfile.read(cut)


@pytest.mark.parametrize("kind", ["binary", "ascii"])
@pytest.mark.parametrize("old, new", [
    (b"No. Points: 41", b"No. Points: 4x"),
    (b"No. Variables: 3", b"No. Variables three"),
    (b"Flags: complex", b"Flags: compressed"),
    (b"Variables:\n", b"Varables:\n"),
    (b"Plotname: AC Analysis", b"Plot name AC Analysis"),
])
def test_garbled_header_fails(raw_files, tmp_path, kind, old, new):
    content = raw_files[0 if kind == "binary" else 1].read_bytes()
    assert old in content
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(content.replace(old, new, 1))
    print(f"{kind} header with {new!r}")
    with pytest.raises(RawFileError):
        rawfile.read(garbled)


@pytest.mark.parametrize("kind", ["binary", "ascii"])
@pytest.mark.parametrize("declared", [b"No. Points: 40", b"No. Points: 42"])
def test_point_count_mismatch_fails(raw_files, tmp_path, kind, declared):
    content = raw_files[0 if kind == "binary" else 1].read_bytes()
    wrong = tmp_path / "wrong.raw"
    wrong.write_bytes(content.replace(b"No. Points: 41", declared, 1))
    print(f"{kind} file declaring {declared.decode()} of 41")
    with pytest.raises(RawFileError):
        rawfile.read(wrong)


def test_empty_or_absent_file_fails(tmp_path):
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        rawfile.read(empty)
    with pytest.raises(RawFileError, match="cannot read"):
        rawfile.read(tmp_path / "absent.raw")
