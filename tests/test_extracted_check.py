import os
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "study" / "extracted_check.py"
sys.path.insert(0, str(SCRIPT.parent))

import extracted_check  # noqa: E402

GOOD_SRINV = {"ratio": 1.0, "retain1": 1.0, "retain0": 0.0}
GOOD_SLPINV = {"low": 0.2, "high": 0.7, "ratio": 1.0}


def test_levels_at_the_limits_pass():
    assert extracted_check.misses("slpinv_1", "ss", {"low": 0.25, "high": 0.65}) == []
    assert extracted_check.misses("slpinv_1", "tt", {"low": 0.25, "high": 0.65, "ratio": 1.0}) == []


@pytest.mark.parametrize("figures, word", [
    ({"low": 0.251, "high": 0.70, "ratio": 1.0}, "low"),
    ({"low": 0.20, "high": 0.649, "ratio": 1.0}, "high"),
])
def test_levels_just_past_fail(figures, word):
    found = extracted_check.misses("slpinv_1", "tt", figures)
    assert len(found) == 1 and word in found[0]


@pytest.mark.parametrize("ratio, missed", [(0.8, False), (0.799, True), (1.25, False), (1.251, True)])
def test_slpinv_edge_balance_window_at_tt(ratio, missed):
    found = extracted_check.misses("slpinv_1", "tt", dict(GOOD_SLPINV, ratio=ratio))
    assert bool(found) == missed
    assert all("ratio" in line for line in found)


def test_slpinv_edge_balance_not_judged_at_ss():
    assert extracted_check.misses("slpinv_1", "ss", dict(GOOD_SLPINV, ratio=2.2)) == []


@pytest.mark.parametrize("low, high", [(0.219, 0.681), (0.22, 0.68)])
def test_swing_margin_just_inside(low, high):
    for bench in ("shared", "split"):
        assert extracted_check.short_of_margin(bench, "ss", low, high) == []


@pytest.mark.parametrize("low, high, word", [(0.221, 0.70, "low"), (0.20, 0.679, "high")])
def test_swing_margin_just_past(low, high, word):
    found = extracted_check.short_of_margin("split", "tt", low, high)
    assert len(found) == 1 and word in found[0] and "split bench" in found[0]


def test_swing_margin_is_stricter_than_the_limits():
    assert extracted_check.misses("slpinv_1", "ss", {"low": 0.23, "high": 0.66}) == []
    assert len(extracted_check.short_of_margin("shared", "ss", 0.23, 0.66)) == 2


@pytest.mark.parametrize("ratio, missed", [(0.8, False), (0.799, True), (1.25, False), (1.251, True)])
def test_edge_balance_window_at_tt(ratio, missed):
    assert bool(extracted_check.misses("srinv_1", "tt", dict(GOOD_SRINV, ratio=ratio))) == missed


def test_edge_balance_not_judged_at_ss():
    assert extracted_check.misses("srinv_1", "ss", dict(GOOD_SRINV, ratio=0.5)) == []


@pytest.mark.parametrize("name, value", [("retain1", 0.899), ("retain0", 0.101)])
def test_retention_just_past_fails(name, value):
    found = extracted_check.misses("srinv_1", "ss", dict(GOOD_SRINV, **{name: value}))
    assert len(found) == 1 and name in found[0]


def test_missing_figure_is_a_miss():
    found = extracted_check.misses("slpinv_1", "tt", {"low": 0.2})
    assert found == ["slpinv_1 tt: no high", "slpinv_1 tt: no ratio"]


def test_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(extracted_check, "EXTRACTED", tmp_path)
    with pytest.raises(extracted_check.StudyError, match="make extract"):
        extracted_check.wrapper("slpinv_1")


# the command itself

@pytest.fixture
def command(monkeypatch, tmp_path):
    """extracted_check run as from the shell, on netlists in tmp_path, without running ngspice."""
    monkeypatch.setattr(extracted_check, "EXTRACTED", tmp_path / "extracted")
    monkeypatch.setattr(extracted_check, "WORK", tmp_path / "work")
    monkeypatch.setattr(sys, "argv", ["extracted_check.py"])

    def run():
        with pytest.raises(SystemExit) as stop:
            extracted_check.run_main(extracted_check.main)
        return stop.value.code

    return run


def test_no_netlists(command, capsys):
    assert command() == 1
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1
    assert lines[0].startswith("error: ") and "hushqa_hs__slpinv_1.spice is missing: run `make extract`" in lines[0]


def test_pdk_root_unset(command, capsys, monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    (tmp_path / "extracted").mkdir()
    for short in ("slpinv_1", "srinv_1"):
        (tmp_path / "extracted" / f"hushqa_hs__{short}.spice").write_text(f".subckt hushqa_hs__{short} A Y\n.ends\n")
    assert command() == 1
    assert capsys.readouterr().err.splitlines() == ["error: PDK_ROOT is not set"]


def test_pdk_root_unset_from_the_shell(tmp_path):
    # whether or not build/extracted holds netlists, the script stops on one line
    environment = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=tmp_path, env=environment, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 1
    assert len(result.stderr.splitlines()) == 1 and result.stderr.startswith("error: ")
