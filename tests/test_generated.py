import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_tap_array_matches_its_generator(tmp_path):
    committed = (ROOT / "cells" / "tap_array.sp").read_text()
    copy = tmp_path / "project"
    (copy / "cells").mkdir(parents=True)
    (copy / "tools").mkdir()
    (copy / "tools" / "tap_array.py").write_text((ROOT / "tools" / "tap_array.py").read_text())
    subprocess.run([sys.executable, str(copy / "tools" / "tap_array.py")], check=True)
    assert (copy / "cells" / "tap_array.sp").read_text() == committed


def test_tap_array_chains_every_slice():
    text = (ROOT / "cells" / "tap_array.sp").read_text()
    for k in range(1, 33):
        assert f" tap{k - 1} tap{k} " in text
    assert "xbref vdd vss tap0 ref tap_buffer" in text
    assert "xbfb vdd vss tap32 fb tap_buffer" in text
