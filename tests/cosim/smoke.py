"""Cosim smoke run: the loop's logic through ngspice's d_cosim, read back through kit buffers.

Runs tests/cosim/smoke.sp in the logic's run folder (build/logic/) through the project's
ngspice runner and prints its figures as `name = number`. The deck itself checks the codes it
reads back (dac_end = 306, band 16, tr all ones, LOCK 0, clean levels) and exits non-zero on a
miss, which the runner turns into a failure. Needs build/logic/logic_cosim.vvp (make logic-vvp).

    python3 tests/cosim/smoke.py [--corner tt|slow|fast]

The deck is written for the typical corner; --corner slow or fast runs a copy with its four
corner lines swapped for that corner's (run outside signoff, outside CI).
"""
import argparse
import re
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import spice  # noqa: E402  (the project's ngspice runner)

RUN = ROOT / "build" / "logic"
DECK = ROOT / "tests" / "cosim" / "smoke.sp"
VVP = RUN / "logic_cosim.vvp"

# The deck's typical-corner lines and what replaces each at the other corners: MOS and
# capacitor sections of the kit's corner libraries, vdd and temperature of the locked corners.
TT_LINES = (".lib cornerMOSlv.lib mos_tt", ".lib cornerCAP.lib cap_typ", ".param vdd=1.2",
            ".temp 27")
CORNER_LINES = {
    "slow": (".lib cornerMOSlv.lib mos_ss", ".lib cornerCAP.lib cap_wcs", ".param vdd=1.14",
             ".temp 125"),
    "fast": (".lib cornerMOSlv.lib mos_ff", ".lib cornerCAP.lib cap_bcs", ".param vdd=1.26",
             ".temp -40"),
}
FIGURES = ("dac_end", "band_end", "lock_end_v", "tr0_end_v", "tr15_end_v", "dac9_latency_ps",
           "levels_between_rails")


def corner_deck(corner):
    """The deck to run at this corner: the deck itself at tt, else a copy in the run folder
    with each typical-corner line replaced (a missing line fails)."""
    if corner == "tt":
        return DECK
    lines = DECK.read_text().splitlines()
    for old, new in zip(TT_LINES, CORNER_LINES[corner]):
        if lines.count(old) != 1:
            raise spice.SimError(f"smoke deck has no single line '{old}' to swap")
        lines[lines.index(old)] = new
    deck = RUN / f"smoke_{corner}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def figures_from_log(text):
    """The deck's echoed `name = number` lines, each required once."""
    found = {}
    for name in FIGURES:
        hits = re.findall(rf"^{name} = ([-+0-9.eE]+)\s*$", text, re.M)
        if len(hits) != 1:
            raise spice.SimError(f"figure {name} not printed once by the smoke deck")
        found[name] = float(hits[0])
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", choices=("tt", "slow", "fast"), default="tt")
    corner = parser.parse_args().corner
    if not VVP.exists():
        raise spice.SimError(f"no {VVP}: build it first (make logic-vvp)")
    RUN.mkdir(parents=True, exist_ok=True)
    shutil.copy(spice.KIT / "libs.tech" / "ngspice" / ".spiceinit", RUN / ".spiceinit")
    deck = corner_deck(corner)
    print(f"smoke at {corner}: {deck}", file=sys.stderr)
    text = spice.run(deck, RUN, log_name=f"smoke_{corner}.log")
    for name, value in figures_from_log(text).items():
        spice.figure(name, value)


if __name__ == "__main__":
    main()
