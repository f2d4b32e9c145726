import subprocess
import sys
from pathlib import Path

import pytest

from yolt import flip

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests/cases/th22_hold.spice"
EXTRACTED = ROOT / "build/extracted/yolt_th22_1.spice"
SECOND = "X10 n2 y z vnb sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15\n"


def names(text):
    return [line.split()[0] for line in text.splitlines() if line[:1] in ("M", "X", "C")]


# cut

def test_cut_removes_hold_data_only():
    text = CASE.read_text()
    result = flip.cut(text)
    assert names(result) == [name for name in names(text) if name != "MN3"]
    assert "+ w=0.42 l=0.15" not in result
    assert result.count("\n") == text.count("\n") - 2


def test_cut_keeps_hold_null_and_inverter():
    result = flip.cut(CASE.read_text())
    assert "MP3 Z Y p2" in result
    assert "MN0 Y Z VGND" in result


def test_cut_reads_extracted_order():
    text = CASE.read_text().replace("MN3 Z Y n2 VNB sky130_fd_pr__nfet_01v8_lvt\n+ w=0.42 l=0.15\n", SECOND)
    result = flip.cut(text)
    assert "X10" not in result
    assert len(names(result)) == len(names(text)) - 1


def test_cut_rejects_none():
    with pytest.raises(ValueError, match="found 0"):
        flip.cut(flip.cut(CASE.read_text()))


def test_cut_rejects_two():
    text = CASE.read_text().replace(".ends", SECOND + ".ends")
    with pytest.raises(ValueError, match="found 2: MN3, X10"):
        flip.cut(text)


# command line

def test_missing_netlist_fails(tmp_path):
    absent = tmp_path / "absent.spice"
    result = subprocess.run([sys.executable, "-m", "yolt.flip", "yolt_th22_1", "--netlist", str(absent)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "absent.spice" in result.stderr


# ngspice at 125 C

def test_cut_cell_flips_at_125c(tmp_path):
    result = flip.measure(EXTRACTED, "yolt_th22_1", temp=125.0, window_us=5.0, folder=tmp_path)
    assert result["intact_held"]
    assert result["flip_us"] is not None and 0 < result["flip_us"] < 5.0
