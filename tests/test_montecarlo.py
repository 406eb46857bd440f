"""Monte Carlo of the lowest supply (issue 13): `make montecarlo` runs 50 samples of every clock
gate (not in CI); here its statistics, and that a draw is set by its seed alone: two samples of
one gate differ from each other and repeat exactly when drawn again."""
import pytest

from ovgate.char import margins, montecarlo as mc
from ovgate.tools import FlowError


def test_statistics_of_samples():
    st = mc.stats([0.2, 0.22, None, 0.24])
    assert st["n"] == 3 and st["mean"] == pytest.approx(0.22) and st["sigma"] == pytest.approx(0.02)
    assert st["high"] == pytest.approx(0.28) and st["low"] == pytest.approx(0.16) and st["worst"] == 0.24


def test_too_few_working_samples_refused():
    with pytest.raises(FlowError, match="1 of 3 samples work"):
        mc.stats([0.2, None, None])


def test_draws_differ_and_repeat(tmp_path):
    dut = margins.duts(["ovgate__icg_cfb_4"], kit=())[0]
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    first = mc.sample_cell(dut, tmp_path / "a", 2)
    again = mc.sample_cell(dut, tmp_path / "b", 2)
    assert first == again, "a sample is set by its seed"
    assert first[0] != first[1], "two seeds draw two different mismatch samples"
    assert all(margins.LOW < v < margins.START for v in first)
