"""Every figure in a report traceable to a result file (issue 16): reports are published with their data
(dervish.views.trace); a hand-edited figure, in the text or in the data, no longer re-renders."""
from __future__ import annotations

import json
import re
import shutil
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest
from trace_cases import CASES

from dervish import REPO
from dervish.views import trace

IDS = [c.name for c in CASES]


def _publish(case, where: Path) -> Path:
    md = where / f"{case.name}.md"
    trace.publish(md, case.render, case.data())
    return md


def _copy(md: Path, dest: Path) -> Path:
    dest.mkdir(parents=True, exist_ok=True)
    shutil.copy(md, dest / md.name)
    shutil.copy(trace.data_path(md), dest / trace.data_path(md).name)
    return dest / md.name


FIGURE = re.compile(r"(?<![\w.])\d+\.\d+")


def plant_digit(text: str) -> tuple[str, str]:
    """Change the last digit of the first decimal figure on a table line (else on any line): the
    hand edit a reader could make. Returns (new text, the line as it now reads)."""
    lines = text.split("\n")
    order = [i for i, ln in enumerate(lines) if ln.startswith("| ")] + list(range(len(lines)))
    for i in order:
        m = FIGURE.search(lines[i])
        if m and not lines[i].startswith("<!--"):
            fig = m.group(0)
            planted = fig[:-1] + str((int(fig[-1]) + 1) % 10)
            lines[i] = lines[i][:m.start()] + planted + lines[i][m.end():]
            return "\n".join(lines), lines[i]
    raise AssertionError("no decimal figure in the report")


def _get(d, path):
    for k in path:
        d = d[k]
    return d


def _set(d, path, v):
    _get(d, path[:-1])[path[-1]] = v


# ------------------------------------------------------------------ the mechanism
def test_plain_data():
    d = trace.plain({"a": np.float64(1.5), "b": np.arange(3), "c": (np.int64(2), np.bool_(True)), 4: Path("x/y"),
                     "n": None, "nan": float("nan")})
    assert d == {"a": 1.5, "b": [0, 1, 2], "c": [2, True], "4": "x/y", "n": None, "nan": d["nan"]}
    assert type(d["a"]) is float and type(d["c"][0]) is int and type(d["c"][1]) is bool
    assert d["nan"] != d["nan"]

    @dataclass
    class Thing:
        x: int = 1
    with pytest.raises(TypeError, match="Thing"):
        trace.plain({"rows": [Thing()]})
    with pytest.raises(TypeError, match="key"):
        trace.plain({("layer", "area"): 1.0})
    with pytest.raises(TypeError, match="object"):
        trace.plain([object()])


def keys_seen(data) -> str:
    """A renderer that prints its data's keys and types (module level: publish records its name)."""
    return " ".join(f"{k}:{type(v).__name__}" for k, v in data.items()) + "\n"


def reads_a_file(data) -> str:
    """An impure renderer: it reads a file the data does not hold."""
    return Path(data["path"]).read_text()


def test_renderer_sees_the_data_as_json_gives_it(tmp_path):
    md = tmp_path / "r.md"
    text = trace.publish(md, keys_seen, {1: (1, 2), "f": np.float32(0.5)})
    assert text == "1:list f:float\n" == md.read_text()
    blob = json.loads(trace.data_path(md).read_text())
    assert blob == {"render": "test_trace:keys_seen", "data": {"1": [1, 2], "f": 0.5}}
    assert trace.data_path(md).name == "r.data.json"
    assert trace.check(md) == []


def test_impure_renderer_refused(tmp_path):
    (tmp_path / "other.txt").write_text("1.234 GHz\n")
    with pytest.raises(trace.ImpureRender, match="other.txt"):
        trace.publish(tmp_path / "r.md", reads_a_file, {"path": str(tmp_path / "other.txt")})
    assert not (tmp_path / "r.md").exists() and not (tmp_path / "r.data.json").exists()
    # file opening works again afterwards
    assert (tmp_path / "other.txt").read_text() == "1.234 GHz\n"


def test_render_must_be_a_module_function(tmp_path):
    with pytest.raises(ValueError, match="module-level"):
        trace.publish(tmp_path / "r.md", lambda d: "x\n", {})

    def inner(d):
        return "x\n"
    with pytest.raises(ValueError, match="module-level"):
        trace.publish(tmp_path / "r.md", inner, {})


def test_published_lists_reports_and_datasheets(tmp_path):
    for rel in ("reports/a.md", "reports/b.md", "reports/b.data.json", "reports/b.json", "blocks/x/datasheet.md",
                "blocks/x/notes.md", "docs/c.md"):
        (tmp_path / rel).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / rel).write_text("x\n")
    assert [p.relative_to(tmp_path).as_posix() for p in trace.published(tmp_path)] == \
        ["reports/a.md", "reports/b.md", "blocks/x/datasheet.md"]


# ------------------------------------------------------------------ (a) every renderer: publish, then check is clean
@pytest.mark.parametrize("case", CASES, ids=IDS)
def test_publish_then_check_is_clean(case, tmp_path):
    md = _publish(case, tmp_path)
    assert trace.check(md) == []
    blob = json.loads(trace.data_path(md).read_text())
    assert blob["render"] == trace.render_name(case.render)
    assert md.read_text() == trace.render_pure(case.render, blob["data"]) == trace.rerender(md)
    # the figure this case names is printed: changing it changes the text
    v = _get(blob["data"], case.figure)
    assert isinstance(v, (int, float)) and not isinstance(v, bool)


@pytest.mark.parametrize("case", [c for c in CASES if c.name.startswith("datasheet")], ids=lambda c: c.name)
def test_published_datasheet_keeps_its_figures_list(case, tmp_path):
    from dervish.views import datasheet
    md = _publish(case, tmp_path).read_text()
    assert datasheet.consistency(md) == []
    assert datasheet.read_figures(md)


# ------------------------------------------------------------------ (b) planted hand edits are found
@pytest.mark.parametrize("case", CASES, ids=IDS)
def test_planted_figure_in_the_text_is_found(case, tmp_path):
    md = _copy(_publish(case, tmp_path / "published"), tmp_path / "edited")
    assert trace.check(md) == []
    text, line = plant_digit(md.read_text())
    md.write_text(text)
    diffs = trace.check(md)
    assert diffs and "differs" in diffs[0]
    assert any(d.startswith("  +") and line in d for d in diffs), diffs


@pytest.mark.parametrize("case", CASES, ids=IDS)
def test_edited_data_no_longer_gives_the_text(case, tmp_path):
    md = _copy(_publish(case, tmp_path / "published"), tmp_path / "edited")
    dp = trace.data_path(md)
    blob = json.loads(dp.read_text())
    _set(blob["data"], case.figure, _get(blob["data"], case.figure) * 1.37)
    dp.write_text(json.dumps(blob))
    diffs = trace.check(md)
    assert diffs and "differs" in diffs[0], diffs
    # a data file that no longer renders at all, and a missing one
    del blob["data"][case.figure[0]]
    dp.write_text(json.dumps(blob))
    assert "does not render" in trace.check(md)[0]
    dp.unlink()
    assert "no data file" in trace.check(md)[0]


def test_committed_report_hand_edited_is_found(tmp_path):
    """The same plant on every committed report that has its data (copies in tmp_path)."""
    have = [md for md in trace.published() if trace.data_path(md).exists()]
    for md in have:
        copy = _copy(md, tmp_path / md.parent.name)
        text, line = plant_digit(copy.read_text())
        copy.write_text(text)
        diffs = trace.check(copy)
        assert diffs and any(line in d for d in diffs), (md, diffs)
    print(f"{len(have)} committed reports with data planted")


# ------------------------------------------------------------------ (c) the committed reports
def test_every_committed_report_is_traceable():
    reports = trace.published()
    assert any(p.name == "datasheet.md" for p in reports) and any(p.parent.name == "reports" for p in reports)
    bad = {md: trace.check(md) for md in reports}
    bad = {md: d for md, d in bad.items() if d}
    listing = "\n".join(f"  {md.relative_to(REPO).as_posix()}: {d[0].split(': ', 1)[1]}" for md, d in bad.items())
    print(f"{len(reports) - len(bad)} of {len(reports)} committed reports traceable" + ("; not yet:\n" + listing if bad else ""))
    assert len(bad) == 0, f"{len(bad)} of {len(reports)} committed reports not traceable (regenerate them):\n{listing}"
