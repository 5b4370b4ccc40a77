import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "study"))

import enable_history  # noqa: E402
from studylib import CORNERS, StudyError  # noqa: E402


def test_deck_sleeps_each_length_and_reads_the_rise():
    text = enable_history.deck("cell", Path("cell.spice"), 2.5, (3.2, 10), 1.8, CORNERS["tt"])
    assert "alterparam tsleep=3.2n" in text and "alterparam tsleep=10n" in text
    # the pull lets Y go 0.1 ns before SLP starts to fall, which is 2.05 ns after entry plus the sleep
    assert "'1.9n+tsleep' 1 '1.95n+tsleep' 0" in text
    assert text.count("trig v(slp) val=0.9 fall=1 targ v(y) val=0.9 rise=1") == 2


def test_missing_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(enable_history, "ROOT", tmp_path)
    monkeypatch.setattr(sys, "argv", ["enable_history.py", "--cell", "nothing"])
    with pytest.raises(StudyError, match="nothing.spice is missing"):
        enable_history.main()
