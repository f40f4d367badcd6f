"""Small helpers shared by the tests."""
import subprocess
import sys


def run_cli(*args, timeout=600):
    """Run `dervish ARGS` in a subprocess, as a user would; returns CompletedProcess."""
    return subprocess.run([sys.executable, "-m", "dervish", *args], capture_output=True, text=True,
                          timeout=timeout)
