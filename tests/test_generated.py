import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

print("generated-file tests: committed outputs equal their generators' outputs")


def test_junction_printout_is_current(tmp_path):
    output = tmp_path / "junctions.inc"
    subprocess.run([sys.executable, str(ROOT / "benches" / "junctions.py"), str(output)], check=True)
    assert output.read_text() == (ROOT / "benches" / "junctions.inc").read_text()


def test_dac_stimuli_are_current(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "benches" / "stimulus.py"), str(tmp_path)], check=True)
    for name in ("dac_937m.inc", "dac_14g.inc"):
        assert (tmp_path / name).read_text() == (ROOT / "benches" / "stim" / name).read_text()
