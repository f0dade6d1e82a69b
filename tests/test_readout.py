import subprocess
import sys
from pathlib import Path

import pytest

from lifecap.deviations import SCRAMBLED_DEVIATIONS_PCT

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


def readout(*args):
    return subprocess.run(
        [sys.executable, "-m", "lifecap.readout", *map(str, args)],
        cwd=ROOT,
        capture_output=True,
        text=True,
        check=False,
    )


def table(stdout, columns):
    rows = {}
    for line in stdout.splitlines():
        fields = line.split()
        if len(fields) == columns and fields[0].isdigit():
            rows[int(fields[0])] = [float(field) for field in fields[1:]]
    return rows


def test_readout_prints_each_unit():
    result = readout(CASES / "record_known.csv")
    assert result.returncode == 0, result.stderr
    rows = table(result.stdout, 2)
    assert sorted(rows) == list(range(16))
    for unit, expected in enumerate(SCRAMBLED_DEVIATIONS_PCT):
        assert rows[unit][0] == pytest.approx(expected, abs=1e-5)
    # units 1 and 6 are both set 0.5 % away from the mean
    last = result.stdout.splitlines()[-1]
    assert last in ("largest deviation: scan 0 unit 1, 0.50000 %", "largest deviation: scan 0 unit 6, 0.50000 %")


def test_readout_against_truth():
    result = readout(CASES / "record_known.csv", "--truth", CASES / "caps_known.txt")
    assert result.returncode == 0, result.stderr
    rows = table(result.stdout, 4)
    assert sorted(rows) == list(range(16))
    for unit, (measured, truth, error) in rows.items():
        assert truth == pytest.approx(SCRAMBLED_DEVIATIONS_PCT[unit], abs=1e-4)
        assert error == pytest.approx(measured - truth, abs=2e-5)
        assert abs(error) < 1e-4
    assert "worst unit: scan 0 unit" in result.stdout


def test_readout_of_two_scans():
    result = readout(CASES / "record_two_scans.csv")
    assert result.returncode == 0, result.stderr
    assert result.stdout.count("scan 0") >= 1 and "scan 1" in result.stdout


@pytest.mark.parametrize(
    "name",
    [
        "record_truncated.csv",
        "record_garbled.csv",
        "record_slipped.csv",
        "record_swapped_sign.csv",
        "record_frame_misplaced.csv",
        "absent.csv",
    ],
)
def test_readout_refuses_a_bad_record(name):
    result = readout(CASES / name)
    assert result.returncode == 2
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
    assert "refused" in result.stderr


@pytest.mark.parametrize("name", ["caps_missing_unit.txt", "caps_garbled.txt", "absent.txt"])
def test_readout_refuses_a_bad_truth(name):
    result = readout(CASES / "record_known.csv", "--truth", CASES / name)
    assert result.returncode == 2
    assert len(result.stderr.strip().splitlines()) == 1
    assert "truth" in result.stderr
