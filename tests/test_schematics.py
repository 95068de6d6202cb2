import shutil
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPTS = {
    "slice_cells.py": ["tutrix_segment", "tutrix_preamp", "tutrix_latch", "tutrix_postamp"],
    "bias_cells.py": ["tutrix_bias", "tutrix_refswitch", "tutrix_clock"],
    "detector_cells.py": ["tutrix_divider"],
}


@pytest.mark.parametrize("script", sorted(SCRIPTS))
def test_committed_schematics_match_their_script(root, tmp_path, script):
    source = root / "xschem"
    for name in ("sheet.py", script):
        shutil.copy(source / name, tmp_path / name)
    subprocess.run([sys.executable, script], cwd=tmp_path, check=True, timeout=60)
    for cell in SCRIPTS[script]:
        written = (tmp_path / f"{cell}.sch").read_text()
        assert written == (source / f"{cell}.sch").read_text(), cell


def test_every_leaf_has_a_script(root):
    leaves = {path.stem for path in (root / "xschem").glob("*.sch")}
    assert leaves == {cell for cells in SCRIPTS.values() for cell in cells}
