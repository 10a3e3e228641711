# ------------------------------------------------------------------
# test_raw.py    raw file reader tests
# ------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import make_cases
from lestia.raw import MissingNode, MissingPlot, RawError, find_plot, read_raw

CASES = Path(__file__).resolve().parent / "cases"

RC_DECK = """\
tiny rc round trip
V1 in 0 dc 0.9 ac 1 pulse(0 0.9 1n 10p 10p 1 2)
R1 in out 1k
C1 out 0 1p
.control
set num_threads=1
{filetype}
op
write {raw}
set appendwrite
ac dec 5 1e6 1e9
write {raw} v(out) i(v1)
tran 10p 8n
write {raw} v(out)
.endc
.end
"""


# ------------------------------------------------------------------
# Generated cases
# ------------------------------------------------------------------

# numpy's last digit differs between CPUs, so the cases are compared as
# parsed values and not byte for byte
RTOL = 1e-9


def read_or_error(path):
    try:
        return read_raw(path), None
    except RawError as error:
        return None, (type(error).__name__, str(error).replace(str(path), path.name))


def case_differences(made, kept):
    """Differences between a regenerated case file and the kept one."""
    if made.suffix != ".raw":
        return [] if made.read_text() == kept.read_text() else ["text differs"]

    new_plots, new_error = read_or_error(made)
    old_plots, old_error = read_or_error(kept)
    if new_error or old_error:
        # a damaged case must fail the same way and keep its length
        same = new_error == old_error and made.stat().st_size == kept.stat().st_size
        return [] if same else [f"{new_error} against {old_error}"]

    if len(new_plots) != len(old_plots):
        return [f"{len(new_plots)} plots against {len(old_plots)}"]
    found = []
    for index, (new, old) in enumerate(zip(new_plots, old_plots)):
        for key in ("title", "name", "flags", "names", "types"):
            if getattr(new, key) != getattr(old, key):
                found.append(f"plot {index}: {key} differs")
        if new.data.shape != old.data.shape:
            found.append(f"plot {index}: shape {new.data.shape} against {old.data.shape}")
            continue
        scale = np.max(np.abs(old.data), axis=0)
        close = np.isclose(new.data, old.data, rtol=RTOL, atol=1e-12 * scale)
        if not np.all(close):
            found.append(f"plot {index}: {np.count_nonzero(~close)} values differ")
    return found


def test_cases_match_generator(tmp_path):
    make_cases.main(tmp_path)
    made = sorted(path.name for path in tmp_path.iterdir())
    assert made == sorted(path.name for path in CASES.iterdir())
    for name in made:
        assert case_differences(tmp_path / name, CASES / name) == [], name


def test_case_comparison_allows_last_digit_only(tmp_path):
    plots = make_cases.rc_plots()
    for plot in plots:
        data = plot["data"]
        plot["data"] = np.where(data != 0, data * (1 + 2 ** -52), data)
    (tmp_path / "rc_binary.raw").write_bytes(make_cases.encode(plots, binary=True))
    assert case_differences(tmp_path / "rc_binary.raw", CASES / "rc_binary.raw") == []

    plots[1]["data"][3, 1] *= 1.0 + 1e-6
    (tmp_path / "rc_binary.raw").write_bytes(make_cases.encode(plots, binary=True))
    assert case_differences(tmp_path / "rc_binary.raw", CASES / "rc_binary.raw")


@pytest.mark.parametrize("made, kept", [
    ("im3_upper_weak.raw", "im3_lower_weak.raw"),
    ("hd2_binary.raw", "im3_lower_weak.raw"),
    ("bad_truncated_binary.raw", "bad_truncated_ascii.raw"),
    ("bad_garbled_header.raw", "rc_ascii.raw"),
    ("rc_binary.raw", "tian_binary.raw"),
])
def test_case_comparison_catches_another_file(made, kept):
    assert case_differences(CASES / made, CASES / kept)


@pytest.mark.parametrize("name", ["rc_binary.raw", "rc_ascii.raw"])
def test_rc_case(name):
    plots = read_raw(CASES / name)
    assert [plot.name for plot in plots] == [
        "Operating Point", "AC Analysis", "Transient Analysis"]
    assert plots[0].vector("V(OUT)")[0] == pytest.approx(make_cases.RC_VDC)

    ac = find_plot(plots, "ac analysis")
    assert ac.is_complex
    freq = ac.scale
    assert freq.dtype == float
    expected = 1 / (1 + 2j * np.pi * freq * make_cases.RC_R * make_cases.RC_C)
    np.testing.assert_allclose(ac.vector("v(out)"), expected, rtol=1e-12)

    tran = find_plot(plots, "Transient Analysis")
    assert not tran.is_complex
    assert tran.vector("time")[-1] == pytest.approx(5e-9)


@pytest.mark.parametrize("name", [
    "bad_truncated_binary.raw",
    "bad_truncated_ascii.raw",
    "bad_garbled_header.raw",
    "bad_missing_points.raw",
    "bad_unknown_flag.raw",
])
def test_bad_file_raises(name):
    with pytest.raises(RawError):
        read_raw(CASES / name)


def test_missing_node_and_plot():
    plots = read_raw(CASES / "rc_binary.raw")
    with pytest.raises(MissingNode):
        plots[1].vector("v(nonexistent)")
    with pytest.raises(MissingPlot):
        find_plot(plots, "Noise Spectral Density Curves")
    assert issubclass(MissingNode, RawError)
    assert issubclass(RawError, ValueError)


def test_missing_file(tmp_path):
    with pytest.raises(RawError):
        read_raw(tmp_path / "absent.raw")


# ------------------------------------------------------------------
# ngspice round trip
# ------------------------------------------------------------------

@pytest.mark.parametrize("filetype", ["binary", "ascii"])
def test_ngspice_round_trip(tmp_path, filetype):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    raw = tmp_path / "rc.raw"
    deck = tmp_path / "rc.sp"
    deck.write_text(RC_DECK.format(filetype=f"set filetype={filetype}",
                                   raw=raw.name))
    run = subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    assert (b"Values:" in raw.read_bytes()) == (filetype == "ascii")

    plots = read_raw(raw)
    assert [plot.name for plot in plots] == [
        "Operating Point", "AC Analysis", "Transient Analysis"]

    op = plots[0]
    assert op.vector("v(out)")[0] == pytest.approx(0.9, abs=1e-9)
    assert op.vector("i(v1)")[0] == pytest.approx(0.0, abs=1e-12)

    ac = plots[1]
    assert ac.names == ["frequency", "v(out)", "i(v1)"]
    freq = ac.scale
    assert freq[0] == pytest.approx(1e6) and freq[-1] == pytest.approx(1e9)
    response = 1 / (1 + 2j * np.pi * freq * 1e3 * 1e-12)
    np.testing.assert_allclose(ac.vector("v(out)"), response, rtol=1e-9)
    np.testing.assert_allclose(ac.vector("i(v1)"), (response - 1) / 1e3,
                               rtol=1e-9)

    tran = plots[2]
    time = tran.scale
    out = tran.vector("v(out)")
    settled = 0.9 * (1 - np.exp(-(time - 1e-9) / 1e-9))
    late = time > 3e-9
    np.testing.assert_allclose(out[late], settled[late], atol=2e-3)
