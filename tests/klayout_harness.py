import functools
import os
import subprocess

PYTHON = os.environ.get("PYTHON_EXE", "")


@functools.cache
def have_klayout():
    return bool(PYTHON) and subprocess.run([PYTHON, "-c", "import klayout.db"]).returncode == 0


def run(*args, check=False):
    """PYTHON_EXE on args; a test without the klayout module fails rather than skips."""
    assert have_klayout(), "PYTHON_EXE must name a Python with the klayout module"
    return subprocess.run([PYTHON] + [str(arg) for arg in args], capture_output=True, text=True,
                          check=check)
