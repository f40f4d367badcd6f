import json

import pytest

from helpers import run_cli


def test_mode_json_shape():
    p = run_cli("mode", "--alpha", "1,0,0,0.46,0,1,0", "--json")
    assert p.returncode == 0, p.stderr
    d = json.loads(p.stdout)
    assert set(d) == {"dominant", "f_norm", "margin", "modes"}
    assert d["dominant"] == 3 and isinstance(d["f_norm"], float) and isinstance(d["margin"], float)
    assert [m["k"] for m in d["modes"]] == list(range(1, 8))
    assert all(set(m) == {"k", "gain", "gamma", "flag"} and m["flag"] in (-1, 0, 1) for m in d["modes"])


def test_mode_text_and_stages_ff():
    p = run_cli("mode", "--stages", "4", "--ff", "0.7")
    assert p.returncode == 0 and "dominant mode: 1" in p.stdout
    p = run_cli("mode", "--stages", "4", "--ff", "0.3", "--json")
    assert json.loads(p.stdout)["dominant"] == 2


def test_mode_any_length():
    p = run_cli("mode", "--alpha", "1,0,0,0.46", "--json")   # a five-stage MFRO
    assert p.returncode == 0 and len(__import__("json").loads(p.stdout)["modes"]) == 4


@pytest.mark.parametrize("args", [
    ["mode", "--alpha", "0.9,0,0,0.46,0,1,0"],      # a1 != 1
    ["mode", "--alpha", "1,0,0,-0.46,0,1,0"],       # negative ratio
    ["mode", "--alpha", "1"],                       # too short
    ["mode", "--alpha", "1,x,0"],                   # not a number
    ["mode", "--stages", "2", "--ff", "1"],
    ["modemap", "--alpha", "1,0,0,a4,0,a6,0", "--sweep", "a9=0:2:5"],     # unknown name
    ["modemap", "--alpha", "1,0,0,a4,0,a6,0", "--sweep", "b4=0:2:5"],
    ["modemap", "--alpha", "1,0,0,a4,0,a6,0", "--sweep", "a4=0:2"],
    ["bogus"],
])
def test_bad_input_exits_2_with_one_line(args):
    p = run_cli(*args)
    assert p.returncode == 2
    assert "Traceback" not in p.stderr
    assert len(p.stderr.strip().splitlines()) == 1 and p.stderr.startswith("dervish: error:")


def test_modemap_prints_and_draws(tmp_path):
    png = tmp_path / "map.png"
    p = run_cli("modemap", "--alpha", "1,0,0,a4,0,a6,0", "--sweep", "a4=0:2:41", "--sweep", "a6=0:2:41",
                "-o", str(png))
    assert p.returncode == 0, p.stderr
    assert "dominant mode" in p.stdout and "mode 3:" in p.stdout
    assert png.stat().st_size > 10_000
