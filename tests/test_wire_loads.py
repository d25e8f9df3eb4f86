"""Wire-load estimates against the extracted macro"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["culfuse", "ota", "clamp_pair", "mirror", "ref_res", "mux", "latch", "limit"]


def run(command):
    print("running " + " ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(done.stdout + done.stderr, flush=True)
    return done


def test_estimates_cover_the_extracted_wiring():
    """Every estimate in the benches' copy of the macro is at least its net's wiring."""
    signoff = shutil.which("signoff")
    if signoff is None:
        pytest.fail("signoff is not on PATH")
    for cell in CELLS:
        if not (ROOT / "build" / "gds" / f"{cell}.gds").is_file():
            pytest.fail(f"build/gds/{cell}.gds is missing; run make layout first")

    # Extract the macro and each block alone
    extracted = run([signoff, "extract", "signoff/core.toml"] + CELLS)
    assert extracted.returncode == 0, "signoff extract failed"

    # Compare each estimated net
    compared = run([sys.executable, "scripts/wire_loads.py"])
    assert "| bl |" in compared.stdout, "the comparison printed no table"
    assert compared.returncode == 0, "an estimate is below its extracted wiring"
