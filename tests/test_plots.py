# ---------------------------------------------------------------------------
# test_plots.py  readers of the model run's curve files
# ---------------------------------------------------------------------------
import pytest

from measure import plots
from measure.errors import MeasureError


def test_enob_table_rows(tmp_path):
    path = tmp_path / "enob_vs_frequency.txt"
    path.write_text("# model ENOB\n# cycles  f_MHz  enob_bits  sinad_db\n41 3.0029 3.9012 25.24\n2047 149.9268 4.0031 25.86\n")
    assert plots.read_enob_table(path) == [(3.0029, 3.9012), (149.9268, 4.0031)]


@pytest.mark.parametrize("text", ["# only a comment\n", "41 3.0 x 25\n", "41\n"])
def test_enob_table_garbled(tmp_path, text):
    path = tmp_path / "enob_vs_frequency.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        plots.read_enob_table(path)


def test_enob_table_missing(tmp_path):
    with pytest.raises(MeasureError):
        plots.read_enob_table(tmp_path / "absent.txt")


def test_hits_line(tmp_path):
    path = tmp_path / "command.log"
    hits = [300] + [80] * 14 + [290]
    path.write_text("lsb_mv = 50\n# hits a code: " + " ".join(map(str, hits)) + "\nmodel_dnl_max_lsb = 0\n")
    assert plots.read_hits(path) == hits


@pytest.mark.parametrize("text", ["lsb_mv = 50\n", "# hits a code: 1 2 3\n", "# hits a code: " + "80 " * 15 + "x\n",
                                  "# hits a code: " + "80 " * 16 + "\n# hits a code: " + "80 " * 16 + "\n"])
def test_hits_garbled(tmp_path, text):
    path = tmp_path / "command.log"
    path.write_text(text)
    with pytest.raises(MeasureError):
        plots.read_hits(path)
