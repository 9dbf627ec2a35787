import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT))


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def command():
    def run(module, *args):
        return subprocess.run([sys.executable, "-m", module, *map(str, args)],
                              cwd=ROOT, capture_output=True, text=True)
    return run
