# ============================================================================
# test_rtl.py: the SAR's own testbench in Icarus
# ============================================================================
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_sar_testbench_passes(tmp_path):
    image = tmp_path / "slamixcal_cal_tb.vvp"
    sources = [ROOT / "rtl/tb/slamixcal_cal_tb.sv", ROOT / "rtl/slamixcal_cal.sv"]
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "rtl/tb"), "-o", str(image),
                    *map(str, sources)], check=True)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    print(run.stdout)
    assert run.returncode == 0
    assert "failures = 0" in run.stdout
    assert "unknown_outputs = 0" in run.stdout
