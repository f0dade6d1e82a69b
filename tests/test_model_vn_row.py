"""The model's Vn row against a model with one of its charge terms removed.

The case files model_tt_blocks.txt, model_tt_units.txt and model_tt_transistor_record.csv were
copied from the run folder of `signoff sim signoff/lifecapmonitor.toml model --corner tt
--samples 0` at commit 1b1062e (the model testbench, lifecap/model.py): the stage's block figures,
the read-back unit capacitances and the transistor field scan's record.
"""

import shutil
import subprocess
from pathlib import Path

import pytest

from lifecap import icarus, model, record, stage

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FAULTS = ROOT / "tests" / "faults"
LEVELS = {"vref1": 1.2, "vcm": 0.9}
# the project row model_vn_agreement
VN_LIMIT_UV = 30.0
SOURCES = ["rtl/lifecap_sequencer.sv", "model/lifecap_readout.sv", "model/lifecap_readout_tb.sv"]


def model_vn_error(folder, patch=None):
    for source in SOURCES:
        (folder / source).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / source, folder / source)
    if patch:
        subprocess.run(["patch", "-p1", "-s", "-i", str(FAULTS / patch)], cwd=folder, check=True)
    compiled = folder / "lifecap_readout_tb.vvp"
    icarus.compile_bench([folder / source for source in SOURCES], "lifecap_readout_tb", compiled)
    rows = stage.run_model(folder, compiled, CASES / "model_tt_units.txt", CASES / "model_tt_blocks.txt",
                           folder / "record.csv", LEVELS)
    transistor_rows = record.read_record(CASES / "model_tt_transistor_record.csv")
    transistors = {"truth": [1e-12] * 16, "vn": record.unit_vn(transistor_rows)[0], "rows": transistor_rows}
    return model.compare(transistors, record.unit_vn(rows)[0], rows)["vn_error_uv"]


def test_full_model_meets_the_vn_row(tmp_path):
    assert model_vn_error(tmp_path) < VN_LIMIT_UV


@pytest.mark.parametrize("patch", ["model_without_hold_charge.patch", "model_ideal_amplifier.patch"])
def test_model_without_a_charge_term_fails_the_vn_row(tmp_path, patch):
    assert model_vn_error(tmp_path, patch) > VN_LIMIT_UV
