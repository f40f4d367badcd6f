"""Post-layout re-simulation in CI (issue 36, case tests/fixtures/c-full-rc): the spec's benches on the
RC-extracted netlist of octal-sampler, with every net's resistance (the supplies, trim lines and stack nodes
included, so source and drain contacts alike), at tt/27/1.8, ss/125/1.62 and ff/-40/1.98 (form "post", the
sign-off's post-layout form, the same checker as the schematic).

A row this form fails is a listed miss, not a CI failure: the test fails when a row is not measured, when
the frequency disagrees with the case's independent deck, or when a row that fails here is not listed by
`make unmet` (the RC full form's summary must fail it or not have measured it)."""
import re
from pathlib import Path

import pytest

from dervish import REPO
from dervish.signoff.extract import frozen_netlist
from dervish.spec import summary
from dervish.spec.check import gather, table
from dervish.spec.signoff import POST_ROWS
from dervish.spec.table import load

pytestmark = pytest.mark.sim

CASE = Path(__file__).parent / "fixtures" / "c-full-rc" / "README.md"


def _independent_ghz() -> float:
    """The case's independent figure on an every-net extraction ("Measured by an independent deck on it")."""
    text = " ".join(CASE.read_text().split())          # the README wraps its lines anywhere
    m = re.search(r"Measured by an independent deck on it: ([0-9.]+) GHz", text)
    assert m, f"{CASE}: no independent figure"
    return float(m.group(1))


@pytest.fixture(scope="module")
def post():
    # the frozen copy: the same file (hence the same cached runs) as the views' transistor-level runs
    net, _ = frozen_netlist("octal-sampler", rc=True)
    figs, _ = gather("octal-sampler", "post", netlist=net, only=POST_ROWS)
    rows, _ = table("octal-sampler", figs)
    return net, figs, rows


def test_the_rc_netlist_carries_the_supplies_resistance(post):
    net, _, _ = post
    nets = {n.split(".")[0] for ln in net.read_text().splitlines() if ln[:1] == "R" for n in ln.split()[1:3]}
    assert {"vdd", "vss", "trim0", "r0", "ph0"} <= nets, sorted(nets)[:20]


def test_post_layout_short_form_on_the_every_net_extraction(post):
    _, figs, rows = post
    assert [r["id"] for r in rows] == POST_ROWS
    unmeasured = [(r["id"], r["measured"]) for r in rows if r["error"] is not None or r["value"] is None]
    assert not unmeasured, unmeasured
    f = figs["frequency"].value
    assert f == pytest.approx(_independent_ghz() * 1e9, rel=0.01), f
    spec = {r.id: r for r in load("octal-sampler")}
    rc_full = {"netlist": "rc", "form": "full"}
    for r in rows:
        if not r["pass"]:
            st = summary.row_status("octal-sampler", spec[r["id"]], rc_full, REPO)
            assert st["status"] != "pass", (r["id"], r["measured"], "passes in the RC full form's summary", st)
