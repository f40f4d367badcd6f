"""Post-layout re-simulation: the spec's benches on the RC-extracted netlist of octal-sampler at
tt/27/1.8, ss/125/1.62 and ff/-40/1.98 (the same checker as the schematic). CI runs form "post"
the sign-off's form "post" less its random start and with 4 MC samples instead of 8 (time budget)."""
import pytest

from dervish.signoff.extract import frozen_netlist
from dervish.spec.check import gather, table
from dervish.spec.signoff import POST_ROWS

pytestmark = pytest.mark.sim


def test_extracted_netlist_meets_the_spec():
    # the frozen copy: the same file (hence the same cached runs) as the views' transistor-level runs
    net, _ = frozen_netlist("octal-sampler", rc=True)
    figs, _ = gather("octal-sampler", "post", netlist=net, only=POST_ROWS)
    rows, ok = table("octal-sampler", figs)
    assert [r["id"] for r in rows] == POST_ROWS
    failed = [(r["id"], r["measured"], r["limit"], r["condition"]) for r in rows if not r["pass"]]
    assert ok and not failed, failed
