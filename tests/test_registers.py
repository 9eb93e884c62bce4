import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "rtl" / "registers.rdl"


def generate(kind, out):
    peakrdl = shutil.which("peakrdl")
    if peakrdl is None:
        pytest.fail("peakrdl is not installed (requirements.txt)")
    subprocess.run([peakrdl, kind, str(SOURCE.relative_to(ROOT)), "-o", str(out)], check=True, cwd=ROOT,
                   capture_output=True, text=True)
    return out.read_text()


# the header carries one line of its own above the generator's output
@pytest.mark.parametrize("kind, committed, own_lines", [
    ("c-header", ROOT / "calibration" / "d2d_regs.h", 1),
    ("markdown", ROOT / "doc" / "registers.md", 0),
])
def test_generated_register_files_are_current(tmp_path, kind, committed, own_lines):
    assert committed.is_file(), f"{committed.relative_to(ROOT)} is missing (make registers)"
    fresh = generate(kind, tmp_path / committed.name)
    text = committed.read_text().split("\n", own_lines)[own_lines] if own_lines else committed.read_text()
    assert text == fresh, f"{committed.relative_to(ROOT)} is stale (make registers)"
