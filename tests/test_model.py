import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_model_smoke_bench_passes_with_the_default_parameters(tmp_path):
    shutil.copy(ROOT / "model" / "rf16x16_params_tt.svh", tmp_path / "rf16x16_params.svh")
    sources = sorted(str(path) for path in (ROOT / "model").glob("*.sv")) + [str(ROOT / "rtl" / "rf_ctrl.sv")]
    subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-o", str(tmp_path / "smoke.vvp"),
                    str(ROOT / "model" / "tb" / "smoke_tb.sv"), *sources], check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(tmp_path / "smoke.vvp")], capture_output=True, text=True, timeout=60)
    assert "model smoke: 0 failures" in result.stdout, result.stdout
