"""Committed files"""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LARGEST_BYTES = 200_000


def tracked() -> list[str]:
    output = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    return output.splitlines()


def test_nothing_generated_in_bulk_is_committed():
    files = tracked()
    print(f"{len(files)} tracked files")
    assert files, "git lists no tracked file"
    assert not [name for name in files if name.startswith("build/")]
    large = [name for name in files if (ROOT / name).is_file() and (ROOT / name).stat().st_size > LARGEST_BYTES]
    assert not large, f"tracked files over {LARGEST_BYTES} bytes: {large}"
    assert not [name for name in files if name.endswith((".raw", ".ibs", ".npz", ".png"))]

