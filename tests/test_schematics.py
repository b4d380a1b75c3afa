import subprocess
import sys
from pathlib import Path

XSCHEM = Path(__file__).resolve().parent.parent / "xschem"


def drawings(folder):
    return sorted(path.name for path in folder.iterdir() if path.suffix in (".sch", ".sym"))


def test_committed_schematics_are_the_generator_output(tmp_path):
    subprocess.run([sys.executable, str(XSCHEM / "scripts" / "generate.py"), str(tmp_path)], check=True)
    generated = drawings(tmp_path)
    assert generated == drawings(XSCHEM)
    for name in generated:
        assert (tmp_path / name).read_bytes() == (XSCHEM / name).read_bytes(), name
