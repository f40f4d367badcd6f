"""The period-jitter row from runs already made, with whatever `dervish` is on the path: run by tests/test_jitter.py
in a copy of the project that carries a deliberate test bug, on this checkout's runs (the bug is in the figure's
arithmetic, not in the decks, so the runs are the same). Argument: a JSON file with, per condition, the condition,
its .noise data and the run folders spec.check.gather uses. Prints the row as spec.check.table gives it (JSON)."""
import json
import sys
from pathlib import Path

from dervish import blocks
from dervish.benches.conditions import Condition
from dervish.spec import check

a = json.loads(Path(sys.argv[1]).read_text())
p = blocks.load(a["block"]).params
per, det, invalid = [], [], []
for c in a["conditions"]:
    cond = Condition(**c["cond"])
    data, line = check.jitter_at(p, cond, c["nd"], [Path(d) for d in c["dirs"]], [Path(d) for d in c["isf_dirs"]], c["tstop"])
    per.append((cond.label, data["noise"]["jitter_rms_s"]))
    det.append(line)
    invalid += [f"{cond.label}: {b}" for b in data["gates_failed"]]
fig = check.jitter_figure(per, det, invalid)
rows, ok = check.table(a["block"], {"period_jitter": fig})
print(json.dumps({"pass": ok, "value": fig.value, "invalid": fig.invalid, "detail": fig.detail}))
