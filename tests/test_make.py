import shutil
import subprocess

from conftest import ROOT


def test_signoff_missing_from_path_stops_with_a_clear_message(tmp_path):
    make = shutil.which("make")
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    (bin_dir / "make").symlink_to(make)
    result = subprocess.run([str(bin_dir / "make"), "-n", "signoff"], cwd=ROOT, capture_output=True, text=True,
                            env={"PATH": str(bin_dir)})
    assert result.returncode != 0
    assert "signoff is not on PATH" in result.stderr
