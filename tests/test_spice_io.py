"""Tests of benches/spice.py's read_raw on raw files written here in ngspice's format.

ngspice's raw file: a text header (Title, Date, Command, Plotname, Flags, No. Variables,
No. Points, Variables: one line `<tab>index<tab>name<tab>type` each), then `Binary:` and
points x variables little-endian float64, or `Values:` and, for each point, its index then
one value a line.  One test runs ngspice itself on an RC deck (skipped only where ngspice is
not on PATH).  A cut-short or garbled file must raise SimError.
"""
import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import spice  # noqa: E402
from benches.spice import SimError, read_raw  # noqa: E402

NAMES = ["time", "V(A)", "v(out)", "i(vvdd)"]
TYPES = ["time", "voltage", "voltage", "current"]


def data(npts=7):
    t = np.linspace(0, 6e-9, npts)
    return np.column_stack([t, np.sin(t * 1e9), 1.2 - t * 1e8, -1e-3 * (1 + t * 1e8)])


def header(nvars, npts, names=NAMES, types=TYPES, flags="real"):
    lines = ["Title: * unit test deck", "Date: Sun Dec 20 07:01:32  2026",
             "Command: ngspice-45, Build Thu Jan  1 00:00:01 UTC 1970",
             "Plotname: Transient Analysis", f"Flags: {flags}",
             f"No. Variables: {nvars}", f"No. Points: {npts}", "Variables:"]
    lines += [f"\t{k}\t{n}\t{ty}" for k, (n, ty) in enumerate(zip(names, types))]
    return "\n".join(lines) + "\n"


def write_binary(path, arr, head=None):
    head = head if head is not None else header(arr.shape[1], arr.shape[0])
    path.write_bytes(head.encode() + b"Binary:\n" + arr.astype("<f8").tobytes())
    return path


def write_ascii(path, arr, head=None):
    head = head if head is not None else header(arr.shape[1], arr.shape[0])
    body = ["Values:"]
    for k, row in enumerate(arr):
        body.append(f" {k}\t{row[0]:.15e}")
        body += [f"\t{x:.15e}" for x in row[1:]]
        body.append("")
    path.write_text(head + "\n".join(body) + "\n")
    return path


# ---------------------------------------------------------------- files written here

def test_binary_names_lower_case_and_values_exact(tmp_path):
    arr = data()
    w = read_raw(write_binary(tmp_path / "a.raw", arr))
    assert list(w) == ["time", "v(a)", "v(out)", "i(vvdd)"]
    for k, n in enumerate(w):
        assert np.array_equal(w[n], arr[:, k])


def test_binary_data_holding_newline_bytes(tmp_path):
    arr = data()
    arr[3, 1] = np.frombuffer(b"\n" * 8, "<f8")[0]     # a value whose bytes are all 0x0a
    arr[4, 2] = np.frombuffer(b"\nBinary:", "<f8")[0]
    w = read_raw(write_binary(tmp_path / "nl.raw", arr))
    assert np.array_equal(w["v(a)"], arr[:, 1]) and np.array_equal(w["v(out)"], arr[:, 2])


def test_ascii_names_and_values(tmp_path):
    arr = data()
    w = read_raw(write_ascii(tmp_path / "a.raw", arr))
    assert list(w) == ["time", "v(a)", "v(out)", "i(vvdd)"]
    for k, n in enumerate(w):
        assert np.allclose(w[n], arr[:, k], rtol=1e-14, atol=0)


def test_missing_and_empty_file(tmp_path):
    with pytest.raises(SimError, match="no waveform file"):
        read_raw(tmp_path / "none.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(SimError, match="no waveform file"):
        read_raw(tmp_path / "empty.raw")


@pytest.mark.parametrize("cut_bytes", [16, 12, 1])
def test_binary_data_cut_short(tmp_path, cut_bytes):
    # a run stopped while writing leaves the file cut at any byte, not only between values
    arr = data()
    p = write_binary(tmp_path / "cut.raw", arr)
    p.write_bytes(p.read_bytes()[:-cut_bytes])
    with pytest.raises(SimError, match="cut short"):
        read_raw(p)


def test_ascii_data_cut_short_or_garbled(tmp_path):
    arr = data()
    p = write_ascii(tmp_path / "cut.raw", arr)
    text = p.read_text()
    p.write_text(text[: len(text) // 2])
    with pytest.raises(SimError, match="garbled ASCII"):
        read_raw(p)
    p.write_text(text.replace("1.200000000000000e+00", "1.2e+0x", 1))
    with pytest.raises(SimError, match="garbled ASCII"):
        read_raw(p)


def test_header_cut_before_the_data(tmp_path):
    p = tmp_path / "h.raw"
    p.write_text(header(4, 7))                       # no Binary: or Values: line
    with pytest.raises(SimError):
        read_raw(p)
    p.write_text("\n".join(header(4, 7).splitlines()[:6]) + "\n")
    with pytest.raises(SimError):
        read_raw(p)
    p.write_bytes(b"\x00\x13\xff" * 40)              # not a raw file at all
    with pytest.raises(SimError):
        read_raw(p)


def test_header_cut_inside_the_variable_list(tmp_path):
    p = tmp_path / "v.raw"
    p.write_text("\n".join(header(4, 7).splitlines()[:10]))   # two of four variables, no end
    with pytest.raises(SimError):
        read_raw(p)


def test_header_with_a_garbled_count(tmp_path):
    arr = data()
    head = header(4, 7).replace("No. Points: 7", "No. Points: seven")
    with pytest.raises(SimError):
        read_raw(write_binary(tmp_path / "g.raw", arr, head))


def test_header_with_a_garbled_variable_line(tmp_path):
    arr = data()
    head = header(4, 7).replace("\t2\tv(out)\tvoltage", "v(out)")
    with pytest.raises(SimError):
        read_raw(write_binary(tmp_path / "g.raw", arr, head))


def test_header_with_fewer_variables_than_it_counts(tmp_path):
    arr = data()
    head = header(5, 7)                              # says five, lists four
    with pytest.raises(SimError):
        read_raw(write_binary(tmp_path / "g.raw", arr, head))


def test_complex_data_is_refused(tmp_path):
    arr = data()
    head = header(4, 7, flags="complex")
    with pytest.raises(SimError, match="complex"):
        read_raw(write_binary(tmp_path / "c.raw", arr, head))


# ---------------------------------------------------------------- a real ngspice raw file

RC_DECK = """* rc: 1 k, 1 pF, a 1 V step at 1 ns
V1 a 0 pulse(0 1 1n 1p 1p 100n 200n)
R1 a b 1k
C1 b 0 1p
.tran 5p 6n
.control
set num_threads=1
{ascii}run
write rc.raw v(a) v(b) i(v1)
.endc
.end
"""


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")
@pytest.mark.parametrize("fmt", ["binary", "ascii"])
def test_real_ngspice_rc_step(tmp_path, fmt):
    deck = tmp_path / "rc.sp"
    deck.write_text(RC_DECK.format(ascii="set filetype=ascii\n" if fmt == "ascii" else ""))
    spice.run(deck, tmp_path)
    w = read_raw(tmp_path / "rc.raw")
    assert list(w) == ["time", "v(a)", "v(b)", "i(v1)"]
    t = w["time"]
    assert t[0] == 0 and t[-1] == pytest.approx(6e-9, rel=1e-9)
    assert np.all(np.diff(t) > 0)
    for tq in (1.5e-9, 2e-9, 4e-9):                   # v(b) = 1 - exp(-(t - 1 ns)/1 ns)
        vb = np.interp(tq, t, w["v(b)"])
        assert vb == pytest.approx(1 - math.exp(-(tq - 1e-9) / 1e-9), abs=5e-3)
    # the step's current, 1 V / 1 k at its start, flows out of V1's + node: negative
    assert np.interp(1.01e-9, t, w["i(v1)"]) == pytest.approx(-1e-3, rel=0.03)
    assert np.interp(0.5e-9, t, w["v(a)"]) == 0.0
