"""Small helpers shared by the tests."""
import os
import subprocess
import sys


def run_cli(*args, timeout=600, env=None):
    """Run `dervish ARGS` in a subprocess, as a user would; returns CompletedProcess. `env`: variables
    set on top of this process's environment."""
    return subprocess.run([sys.executable, "-m", "dervish", *args], capture_output=True, text=True,
                          timeout=timeout, env=None if env is None else os.environ | env)


REPO = __import__("pathlib").Path(__file__).resolve().parents[1]


def project_copy(root):
    """The project's sources, templates, blocks, Makefile and pyproject under `root` (its own build/), this
    checkout's venvs linked in: where a deliberate test bug is planted (never in the product)."""
    import shutil
    from pathlib import Path
    root = Path(root)
    shutil.rmtree(root, ignore_errors=True)
    root.mkdir(parents=True)
    for d in ("src", "templates", "blocks"):
        shutil.copytree(REPO / d, root / d, ignore=shutil.ignore_patterns("__pycache__"))
    for f in ("Makefile", "pyproject.toml", "requirements.txt", "requirements-hdl21.txt"):
        shutil.copy2(REPO / f, root / f)
    for v in (".venv", ".venv-hdl21"):
        (root / v).symlink_to(REPO / v)
    return root


def plant_test_bug(root, patch):
    """Apply a deliberate test bug (a unified diff in tests/cases/ whose first line says so) to a copy made by
    project_copy; a patch that does not apply fails the test."""
    from pathlib import Path
    text = Path(patch).read_text()
    assert text.startswith("deliberate test bug"), f"{patch}: its first line must say it is a deliberate test bug"
    p = subprocess.run(["git", "apply", "--verbose", str(Path(patch).resolve())], cwd=root, capture_output=True, text=True)
    assert p.returncode == 0, f"{patch} does not apply: {p.stderr}"


def run_in_copy(root, argv, timeout=1800):
    """`argv` run in the copy with the copy's sources first on the path."""
    env = os.environ | {"PYTHONPATH": str(root / "src")}
    return subprocess.run(argv, cwd=root, capture_output=True, text=True, timeout=timeout, env=env)
