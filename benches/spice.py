"""Running ngspice for the project's benches.

Under `signoff` a command bench gets the corner's model header ($SIGNOFF_HEADER) and the
cells' netlist ($SIGNOFF_NETLIST) and works in $SIGNOFF_DIR.  Outside it (a designer's own run)
`setup()` writes a typical-corner header of the same model libraries and a netlist of the
project's blocks, so a bench runs the same way from a shell.  Every failure raises: a bench
that cannot simulate exits non-zero.
"""
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELL = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
BLOCKS = ["bias", "dac", "dco", "div", "c2c", "counter", "residue", "ta"]

# Corner values when no signoff run sets them: the locked limits' corners, chosen by name with
# SKAQPLL_CORNER (default tt), for a designer's own runs.
_CORNERS = {
    "tt": {"CORNER": "tt", "PROCESS": "tt", "VDD": "1.2", "VCC": "2.5", "TEMP": "27",
           "RES": "typ", "CAP": "typ", "HBT": "typ", "SEED": ""},
    "slow": {"CORNER": "slow", "PROCESS": "ss", "VDD": "1.14", "VCC": "2.375", "TEMP": "125",
             "RES": "wcs", "CAP": "wcs", "HBT": "wcs", "SEED": ""},
    "fast": {"CORNER": "fast", "PROCESS": "ff", "VDD": "1.26", "VCC": "2.625", "TEMP": "-40",
             "RES": "bcs", "CAP": "bcs", "HBT": "bcs", "SEED": ""},
}


class SimError(RuntimeError):
    """A simulation that did not run to its end, or a figure that could not be measured."""


def corner():
    """The corner this run is at, as a dict of strings (name, process, vdd, vcc, temp...)."""
    base = _CORNERS.get(os.environ.get("SKAQPLL_CORNER", "tt"))
    if base is None:
        raise SimError(f"SKAQPLL_CORNER={os.environ['SKAQPLL_CORNER']} is not a corner of the "
                       f"locked limits ({', '.join(_CORNERS)})")
    return {k.lower(): os.environ.get("SIGNOFF_" + k, v) for k, v in base.items()}


def _own_header(path):
    c = corner()
    dio = {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff"}[c["process"]]
    lines = [f"* {c['corner']} corner, written by benches/spice.py outside signoff",
             f".lib {KIT}/libs.tech/ngspice/models/cornerMOSlv.lib mos_{c['process']}",
             f".lib {KIT}/libs.tech/ngspice/models/cornerMOShv.lib mos_{c['process']}",
             f".lib {KIT}/libs.tech/ngspice/models/cornerRES.lib res_{c['res']}",
             f".lib {KIT}/libs.tech/ngspice/models/cornerCAP.lib cap_{c['cap']}",
             f".lib {KIT}/libs.tech/ngspice/models/cornerHBT.lib hbt_{c['hbt']}",
             f".lib {KIT}/libs.tech/ngspice/models/cornerDIO.lib {dio}",
             f".include {KIT}/libs.tech/ngspice/models/sg13g2_bondpad.lib",
             f".temp {c['temp']}", f".param vdd={c['vdd']}", f".param vcc={c['vcc']}"]
    path.write_text("\n".join(lines) + "\n")


def _own_netlist(path, cells):
    text = ["* the project's blocks, written by benches/spice.py outside signoff"]
    for c in cells:
        f = ROOT / "blocks" / f"{c}.sp"
        if not f.exists():
            raise SimError(f"block {c} has no file {f}")
        text.append(f.read_text())
    path.write_text("\n".join(text) + "\n")


def setup(name, cells=BLOCKS):
    """Return (run folder, header path, netlist path) for this bench at this corner."""
    if os.environ.get("SIGNOFF_DIR"):
        run = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        for p in (header, netlist):
            if not p.exists():
                raise SimError(f"signoff gave no file {p}")
    else:
        run = ROOT / "build" / "bench" / name / corner()["corner"]
        run.mkdir(parents=True, exist_ok=True)
        header, netlist = run / "header.spice", run / "cells.spice"
        _own_header(header)
        _own_netlist(netlist, cells)
    shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", run / ".spiceinit")
    return run, header, netlist


_ERR = re.compile(r"^\s*(error|.*\berror\b:|.*fatal|.*failed|.*no convergence|.*singular matrix|"
                  r".*timestep too small|.*measure.*failed|.*could not)", re.I)


def run(deck, folder, log_name=None, timeout_s=None):
    """Run `ngspice -b deck` in folder with one thread; return the log text.

    Raises SimError on a non-zero exit or any error, failed measure or convergence line."""
    folder = Path(folder).resolve()
    deck = Path(deck).resolve()
    log = folder / (log_name or deck.stem + ".log")
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent), OMP_NUM_THREADS="1")
    with open(log, "w") as fh:
        p = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=fh,
                           stderr=subprocess.STDOUT, env=env, timeout=timeout_s)
    text = log.read_text(errors="replace")
    bad = [ln for ln in text.splitlines() if _ERR.match(ln)
           and "warning" not in ln.lower() and "no error" not in ln.lower()]
    if p.returncode != 0 or bad:
        raise SimError(f"ngspice failed on {deck} (exit {p.returncode}): "
                       + ("; ".join(bad[:3]) or "see " + str(log)))
    return text


def _count(path, line):
    """The whole number after the colon of a header line, or SimError."""
    try:
        n = int(line.split(":")[1])
    except (IndexError, ValueError):
        raise SimError(f"{path}: garbled header line {line!r}") from None
    if n < 0:
        raise SimError(f"{path}: garbled header line {line!r}")
    return n


def read_raw(path):
    """Read an ngspice raw file (binary or ASCII, real transient data) into {name: array}."""
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise SimError(f"no waveform file {path}")
    data = path.read_bytes()
    names, npts, nvars, binary, pos = [], None, None, None, 0
    lines = iter(data.split(b"\n"))
    for raw in lines:
        pos += len(raw) + 1
        ln = raw.decode("latin-1").strip()
        low = ln.lower()
        if low.startswith("no. variables:"):
            nvars = _count(path, ln)
        elif low.startswith("no. points:"):
            npts = _count(path, ln)
        elif low.startswith("flags:") and "complex" in low:
            raise SimError(f"{path}: complex data is not read here")
        elif low.startswith("variables:"):
            if nvars is None:
                raise SimError(f"{path}: garbled header")
            for _ in range(nvars):
                v = next(lines, b"")
                pos += len(v) + 1
                parts = v.decode("latin-1").split()
                if len(parts) < 2 or parts[0] != str(len(names)):
                    raise SimError(f"{path}: garbled or cut-short variable list")
                names.append(parts[1].lower())
        elif low.startswith("binary:"):
            binary = True
            break
        elif low.startswith("values:"):
            binary = False
            break
    if binary is None or not names or npts is None:
        raise SimError(f"{path}: garbled or empty raw file")
    if binary:
        need = npts * nvars * 8
        if len(data) - pos < need:
            raise SimError(f"{path}: raw file cut short ({len(data) - pos} of {need} bytes)")
        arr = np.frombuffer(data[pos:pos + need], dtype="<f8")
        if arr.size != npts * nvars:
            raise SimError(f"{path}: raw file cut short ({arr.size} of {npts * nvars} values)")
        arr = arr.reshape(npts, nvars)
    else:
        tokens = data[pos:].split()
        vals = []
        i = 0
        try:
            while len(vals) < npts * nvars:
                tok = tokens[i].decode()
                i += 1
                if len(vals) % nvars == 0:
                    tok = tokens[i].decode()  # skip the point index
                    i += 1
                vals.append(float(tok))
        except (IndexError, ValueError) as exc:
            raise SimError(f"{path}: garbled ASCII data") from exc
        arr = np.array(vals).reshape(npts, nvars)
    return {n: arr[:, k].copy() for k, n in enumerate(names)}


def figure(name, value):
    """Print one figure as signoff reads it: `name = number`.  NaN or inf raises."""
    if value is None or not np.isfinite(value):
        raise SimError(f"figure {name} was not measured")
    print(f"{name} = {value:.6g}", flush=True)
