"""Small helpers shared by the tests."""
import os
import subprocess
import sys


def run_cli(*args, timeout=600, env=None):
    """Run `dervish ARGS` in a subprocess, as a user would; returns CompletedProcess. `env`: variables
    set on top of this process's environment."""
    return subprocess.run([sys.executable, "-m", "dervish", *args], capture_output=True, text=True,
                          timeout=timeout, env=None if env is None else os.environ | env)
