import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests/faults/rail_retry_count.patch"


def test_rail_retry_count_fault(tmp_path):
    tool = shutil.which("patch")
    assert tool, "patch is not installed"
    copy = tmp_path / "tree"
    for folder in ("rtl", "tb", "tanfrac"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    applied = subprocess.run([tool, "-p1", "-i", str(PATCH)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"), PYTHONPATH=str(copy))
    result = subprocess.run([sys.executable, "-m", "tanfrac.logic"], cwd=copy, capture_output=True, text=True,
                            env=environment, timeout=3600)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    found = re.findall(r"^failures = (\d+)$", result.stdout, re.MULTILINE)
    assert len(found) == 1, result.stdout[-3000:]
    assert int(found[0]) > 0, result.stdout[-3000:]
    assert "rail timer: two retries" in result.stdout, result.stdout[-3000:]
