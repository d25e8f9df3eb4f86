"""Planted sequencer bugs must be caught by the logic bench"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_planted_sequencer_bugs_are_caught():
    done = subprocess.run([sys.executable, str(ROOT / "tests" / "logic" / "run_faults.py")],
                          capture_output=True, text=True, timeout=600)
    print(done.stdout + done.stderr)
    assert done.returncode == 0
    assert "0 failed" in done.stdout
