"""cocotb module of the logic bench (benches/logic.py): skaqpll_logic in Icarus, its loops
closed around the phase-domain model, compared with its bit-exact reference at every CKR edge.

One test a case (LOGIC_BENCH_CASES, names of benches/logic.py's CASES). Each resets the logic
with the case's configuration and runs model.loop.run_loop in a bridge thread with
RtlController as the controller: every call of step() is one CKR edge of the simulation, given
the plant's words of the previous cycle, and returns what the RTL drives (band, dac, the trim
that its thermometer tr sets, and every status output), so the RTL's outputs retune the plant.
The reference model.controller.Controller steps on the same words; a difference on any output,
or an unknown bit, is a mismatch. The result (per-cycle outputs, residues, CKR times, mismatch
count, or the error that stopped the case) goes to LOGIC_BENCH_RESULTS/<case>.json.

One reference cycle in simulated time (10 ns): the words of the previous cycle and the
counter's MSB are set and REF rises; CKR rises 1 ns later; the outputs are read 1 ns after the
edge; REF and CKR fall at 5 ns. A dropped REF pulse (run_loop calls no step) is simply no cycle.
"""
import json
import os
import traceback
from pathlib import Path

import cocotb
from cocotb.task import bridge, resume
import numpy as np
from cocotb.triggers import Timer

import logic
from model.controller import Controller, gray_to_bin
from model.loop import run_loop
from model.plant import Plant

CASE_NAMES = [n for n in os.environ.get("LOGIC_BENCH_CASES", "").split(",") if n]
RESULTS = Path(os.environ.get("LOGIC_BENCH_RESULTS", "."))
MAX_REPORTED = 5

PINS = ("fcw", "kp", "ki", "force_band", "skip_search", "force_trim", "force_dac", "band_cfg",
        "trim_cfg", "dac_cfg", "f0_cfg")
READ = dict(band="band", dac="dac", tr="tr", trim="trim", f0="f0", lock="lock", lol="lol",
            cal_fail="cal_fail", band_err="band_err", state="state", e="e_out", valid="valid")


def _read(handle, signed=False):
    """A port's value, or None when any bit is unknown or floating."""
    v = handle.value
    if not hasattr(v, "to_unsigned"):          # a one-bit port reads as a Logic
        return int(v) if str(v) in ("0", "1") else None
    if not v.is_resolvable:
        return None
    return v.to_signed() if signed else v.to_unsigned()


class RtlController:
    """The RTL behind the controller interface of model.loop (reset(), step() -> dict),
    called from a bridge thread; each call runs the simulation through cocotb.resume."""

    def __init__(self, dut, config):
        self.dut = dut
        self.config = config
        self.ref = Controller(config)
        self.mismatches = 0
        self.first = []
        self.edge = 0

    async def _reset(self):
        d = self.dut
        for pin in PINS:
            getattr(d, pin).value = int(self.config[pin])
        d.ckr.value = 0
        d.ref_clk.value = 0
        d.cnt_msb.value = 0
        d.cnt_r.value = 0
        d.cnt_t.value = 0
        d.ovf.value = 0
        d.rstn.value = 0
        await Timer(5, unit="ns")
        d.rstn.value = 1
        await Timer(5, unit="ns")

    async def _edge(self, cnt_r_gray, cnt_t_gray, ovf):
        d = self.dut
        d.cnt_r.value = cnt_r_gray
        d.cnt_t.value = cnt_t_gray
        d.ovf.value = int(ovf)
        d.cnt_msb.value = (gray_to_bin(cnt_r_gray) >> 5) & 1
        d.ref_clk.value = 1
        await Timer(1, unit="ns")
        d.ckr.value = 1
        await Timer(1, unit="ns")
        out = {k: _read(getattr(d, port), signed=(k == "e")) for k, port in READ.items()}
        await Timer(3, unit="ns")
        d.ckr.value = 0
        d.ref_clk.value = 0
        await Timer(5, unit="ns")
        return out

    def reset(self):
        resume(self._reset)()
        self.ref.reset()
        self.edge = 0

    def step(self, cnt_r_gray, cnt_t_gray, ovf):
        rtl = resume(self._edge)(cnt_r_gray, cnt_t_gray, ovf)
        ref = self.ref.step(cnt_r_gray, cnt_t_gray, ovf)
        diff = logic.compare_outputs(rtl, ref)
        if diff:
            self.mismatches += 1
            if len(self.first) < MAX_REPORTED:
                self.first.append(f"edge {self.edge}: " + ", ".join(
                    f"{k} rtl {rtl[k]} ref {ref[k]}" for k in diff))
        self.edge += 1
        if any(rtl[k] is None for k in ("band", "dac", "tr")):
            raise logic.BenchError(f"edge {self.edge - 1}: unknown band, dac or tr from the RTL")
        out = dict(rtl)
        out["trim"] = bin(rtl["tr"]).count("1")    # the trim units that tr turns on in the TA
        out = {k: (-1 if v is None else v) for k, v in out.items()}
        return out


def run_case(case, ctl):
    """The case's plant and run_loop, blocking (in the bridge thread)."""
    law = case.make_law()
    tc_s = 2.0 / (case.fcw * logic.F_REF_HZ)
    plant = Plant(law, case.fcw, case.gain16, logic.crossing_offset_s(case.fcw, case.end_bin, tc_s),
                  latency_s=logic.LATENCY_S, ckr_delay_s=logic.CKR_DELAY_S)
    return run_loop(ctl, plant, case.cycles, dropped=case.dropped,
                    sample_errors=case.sample_errors, dco_steps_hz=case.dco_steps_hz)


def _jsonable(a):
    a = np.asarray(a)
    if a.dtype.kind == "f":
        return [None if not np.isfinite(x) else float(x) for x in a]
    return [int(x) for x in a]


@cocotb.test()
@cocotb.parametrize(name=CASE_NAMES or ["none"])
async def case(dut, name):
    """One case of benches/logic.py, its result written as JSON."""
    path = RESULTS / f"{name}.json"
    if name not in logic.CASES:
        path.write_text(json.dumps({"error": f"no case {name}"}))
        raise logic.BenchError(f"no case {name}")
    c = logic.CASES[name]
    ctl = RtlController(dut, c.logic_config())
    try:
        trace = await bridge(run_case)(c, ctl)
    except Exception as exc:   # the bench reads the error and exits non-zero
        path.write_text(json.dumps({"error": f"{type(exc).__name__}: {exc}",
                                    "traceback": traceback.format_exc()}))
        raise
    out = {k: _jsonable(trace.out[k]) for k in logic.OUTPUTS}
    path.write_text(json.dumps({
        "cycles": c.cycles, "mismatches": ctl.mismatches,
        "first_mismatch": "; ".join(ctl.first), "out": out,
        "residue_tc": _jsonable(trace.residue_tc), "count": _jsonable(trace.count),
        "t_ckr_s": _jsonable(trace.t_ckr_s),
        "t_ref_s": _jsonable(trace.t_ref_s)}))
