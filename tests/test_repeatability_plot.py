import pytest

from lifecap import repeatability_plot

HEADER = "corner,unit,single_pair_pct,mean_of_64_pct\n"


def rows(skip=None, garble=None):
    lines = [HEADER]
    for corner in ("tt", "ss", "ff"):
        for unit in range(16):
            if (corner, unit) == skip:
                continue
            value = "x" if (corner, unit) == garble else "0.0012"
            lines.append(f"{corner},{unit},0.009,{value}\n")
    return "".join(lines)


def test_rows_read(tmp_path):
    path = tmp_path / "averaging.csv"
    path.write_text(rows())
    series = repeatability_plot.read_rows(path)
    assert series["ff"][15] == (0.009, 0.0012)


@pytest.mark.parametrize("text", [rows(skip=("ss", 4)), rows(garble=("tt", 0)), rows().replace(HEADER, "a,b\n"), ""])
def test_incomplete_or_garbled_rows_fail(tmp_path, text):
    path = tmp_path / "averaging.csv"
    path.write_text(text)
    with pytest.raises(repeatability_plot.PlotError):
        repeatability_plot.read_rows(path)
