# Logic under ngspice's d_cosim

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_smoke_deck():
    for tool in ("iverilog", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    vvp = ROOT / "build" / "cosim" / "smoke.vvp"
    vvp.parent.mkdir(parents=True, exist_ok=True)
    print("compiling the logic for d_cosim")
    subprocess.run(["iverilog", "-g2012", "-s", "ophid_cosim", "-P", "ophid_cosim.INTEG=1000",
                    "-P", "ophid_cosim.SYNC_CYCLES=4", "-o", str(vvp),
                    str(ROOT / "benches" / "cosim" / "ophid_cosim.sv"), str(ROOT / "rtl" / "ophid_logic.sv")],
                   check=True)
    print("running the smoke deck")
    result = subprocess.run(["ngspice", "-b", "benches/cosim/smoke.sp"], cwd=ROOT, capture_output=True,
                            text=True, timeout=120)
    print(result.stdout[-2000:])
    assert result.returncode == 0, result.stderr[-2000:]
    assert "smoke: pass" in result.stdout
