import subprocess
import sys

import pytest

from utpix.tech import GDS, ROOT


def ut(*args, env=None):
    """Run the `ut` command as a user would; returns the completed process."""
    return subprocess.run([sys.executable, "-m", "utpix.cli", *args], cwd=ROOT,
                          capture_output=True, text=True, env=env)


@pytest.fixture(scope="session")
def built():
    """Every cell built once per session by `ut build --all`."""
    p = ut("build", "--all")
    assert p.returncode == 0, p.stderr
    return GDS
