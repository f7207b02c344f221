import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_committed_demux_deck_is_what_its_generator_writes(tmp_path):
    out = tmp_path / "demux.sp"
    subprocess.run([sys.executable, str(ROOT / "benches/demux_deck.py"), str(out)], check=True)
    assert out.read_text() == (ROOT / "benches/demux.sp").read_text()
