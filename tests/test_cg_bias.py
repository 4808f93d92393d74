"""Tool tier: the common-gate bias of rrio_amp keeps both ends of its stack saturated. VCGP (set by
the triode nfet MRG) must rise with temperature: low when cold, where the stack above it is tall
and MG1 ran out of VDS with a poly resistor there (ss/sf -40 C/3.0 V), high when hot, where M25
needs VDS (fs/125 C/3.0 V). design.md, CG bias."""

import pytest

from urvik import BUILD, corners, ngspice
from urvik.bench import dut_of

pytestmark = pytest.mark.tools
COLD = ("ss_m40C_3v0", "sf_m40C_3v0")
HOT = ("fs_125C_3v0",)


def test_cg_bias_stack_saturated_at_both_temperature_ends(cases, tmp_path):
    dut = dut_of("rrio_amp", BUILD / "rrio_amp")
    jobs = [ngspice.Job(cases / "deck_cg_bias_op.spice", corners.parse(c), {"ibias": 10e-6}, dut=dut)
            for c in COLD + HOT]
    results, failures = ngspice.run_many(jobs, tmp_path, n_jobs=3, progress=False)
    assert not failures, failures
    op = {r.job.corner.name: r.first() for r in results}
    for c in COLD:
        assert op[c]["mg1_margin_v"] > 0.03, (c, op[c])      # a poly resistor gave -34 mV at ss
        assert op[c]["vcgp"] < 0.15, (c, op[c])
    for c in HOT:
        assert op[c]["m25_margin_v"] > 0.03, (c, op[c])      # the poly resistor left 30 mV here
    assert min(op[c]["vcgp"] for c in HOT) > max(op[c]["vcgp"] for c in COLD) + 0.1
