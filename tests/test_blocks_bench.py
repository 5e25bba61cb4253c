import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_bench_outside_signoff_exits_with_its_reason(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "benches/blocks_model.py")], cwd=tmp_path, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "model bench: SIGNOFF_HEADER" in done.stderr
