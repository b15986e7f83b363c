import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
GENERATORS = sorted(path for path in (ROOT / "scripts" / "schematics").glob("*.py") if path.stem != "draw")


@pytest.mark.parametrize("generator", GENERATORS, ids=lambda path: path.stem)
def test_generator_reproduces_the_committed_schematic(generator, tmp_path):
    drawn = tmp_path / f"{generator.stem}.sch"
    subprocess.run([sys.executable, str(generator), "--output", str(drawn)], check=True, cwd=tmp_path)
    committed = ROOT / "analog" / "leaves" / f"{generator.stem}.sch"
    assert drawn.read_bytes() == committed.read_bytes(), f"rerun scripts/schematics/{generator.name}"
