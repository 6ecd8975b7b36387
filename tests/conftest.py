# ============================================================================
#  conftest.py             test path set-up
# ============================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import os
import subprocess

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def run_post():
    """Run a post module as signoff does, with SIGNOFF_DIR set to a folder."""
    def run(module, folder):
        environment = dict(os.environ, SIGNOFF_DIR=str(folder))
        return subprocess.run([sys.executable, "-m", module], cwd=ROOT, env=environment,
                              capture_output=True, text=True, timeout=60)
    return run
