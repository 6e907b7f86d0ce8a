# ----------------------------------------------------------------------------
# test_logic_smoke.py : sequencer in ngspice through d_cosim
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT  = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def test_logic_smoke(tmp_path):
    vvp = ROOT / "build" / "rtl" / "edelna_seq.vvp"
    assert vvp.is_file(), "build/rtl/edelna_seq.vvp is missing, run make rtl first"
    shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", tmp_path)
    environment = dict(os.environ, ROOT=str(ROOT), PDK="ihp-sg13g2",
                       PDK_ROOT=str(KIT.parent))

    result = subprocess.run(["ngspice", "-b", str(ROOT / "bench" / "logic_smoke.spice")],
                            cwd=tmp_path, env=environment, capture_output=True,
                            text=True, timeout=300)

    summary = re.search(r"logic_smoke: (\d+) passed, (\d+) failed", result.stdout)
    assert summary, result.stdout[-2000:] + result.stderr[-2000:]
    assert int(summary.group(2)) == 0 and int(summary.group(1)) > 0, summary.group(0)
    assert result.returncode == 0
