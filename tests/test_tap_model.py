import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ROUTED = ROOT / "tests/cases/tap_routed.v"
MODELS = sorted((ROOT / "verilog").glob("yolt_*.v"))


def compile_routed(folder, models):
    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog is not on PATH"
    command = [iverilog, "-gspecify", "-o", str(folder / "routed.vvp"), "-s", "tap_routed", *map(str, models),
               str(ROUTED)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def test_tap_model_is_the_generated_one(tmp_path):
    command = [sys.executable, "-m", "yolt.verilog", "lib/yolt_tt_0p50v_25c.lib", str(tmp_path), "yolt_tap_1"]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    committed = (ROOT / "verilog/yolt_tap_1.v").read_text()
    assert (tmp_path / "yolt_tap_1.v").read_text() == committed
    assert "module yolt_tap_1 ();\nendmodule\n" in committed


def test_routed_netlist_with_taps_compiles(tmp_path):
    run = compile_routed(tmp_path, MODELS)
    assert run.returncode == 0, run.stdout + run.stderr
    assert (tmp_path / "routed.vvp").is_file()


def test_missing_tap_model_fails(tmp_path):
    run = compile_routed(tmp_path, [model for model in MODELS if model.name != "yolt_tap_1.v"])
    assert run.returncode != 0
    assert "Unknown module type: yolt_tap_1" in run.stdout + run.stderr
