import re
from pathlib import Path

import pytest

from hushqa import block

ROOT = Path(__file__).resolve().parents[1]
LIB = ROOT / "views" / "lib"
TOP = "hushqa_parity8"
NETLIST = ROOT / "block" / "parity8.v"
SDC = ROOT / "block" / "parity8.sdc"
CORNERS = ["tt_025C_1v80", "ss_100C_1v60"]


def libs(corner):
    return [LIB / f"hushqa_hs__{corner}.lib", LIB / f"hushqa_hs_rs__{corner}.lib"]


def run(tmp_path, corner="tt_025C_1v80", libraries=None, sdc=SDC):
    return block.timing(corner, libraries or libs(corner), NETLIST, TOP, sdc, None, tmp_path / f"{corner}.rpt")


def without_group(text, opening):
    """Text with the first group that starts with the opening taken out, braces balanced."""
    begin = text.index(opening)
    depth, end = 0, begin
    while True:
        depth += {"{": 1, "}": -1}.get(text[end], 0)
        end += 1
        if depth == 0 and text[end - 1] == "}":
            return text[:begin] + text[end:]


def without_arcs(text, cell):
    """The Liberty text with every timing group of one cell taken out."""
    start = text.index(f'cell ("{cell}")')
    following = text.find("cell (", start + 1)
    body = text[start:following if following != -1 else len(text)]
    while "timing () {" in body:
        body = without_group(body, "timing () {")
    return text[:start] + body + (text[following:] if following != -1 else "")


@pytest.mark.parametrize("corner", CORNERS)
def test_block_times_at_each_corner(tmp_path, corner):
    problems, summary = run(tmp_path, corner)
    assert problems == []
    assert re.fullmatch(r"worst path d\[\d\] to \w+, arrival \d+\.\d+ ns, slack \d+\.\d+ ns", summary)


def test_cell_without_arcs_fails(tmp_path):
    damaged = tmp_path / "hushqa_hs__tt_025C_1v80.lib"
    text = libs("tt_025C_1v80")[0].read_text()
    damaged.write_text(without_arcs(text, "hushqa_hs__srinv_1"))
    assert "timing ()" in damaged.read_text()
    problems, _ = run(tmp_path, libraries=[damaged, libs("tt_025C_1v80")[1]])
    assert len(problems) == 1
    assert "no timed path through u_even/A" in problems[0]


def test_cell_without_liberty_fails(tmp_path):
    problems, _ = run(tmp_path, libraries=[libs("tt_025C_1v80")[1]])
    assert len(problems) == 1
    assert "no Liberty cell for" in problems[0] and "u_even (hushqa_hs__srinv_1)" in problems[0]


def arrival(summary):
    return float(re.search(r"arrival (\d+\.\d+) ns", summary).group(1))


def with_period(tmp_path, period):
    sdc = tmp_path / f"period_{period}.sdc"
    sdc.write_text(SDC.read_text().replace("-period 10.0", f"-period {period}"))
    return sdc


def test_period_just_past_the_worst_arrival(tmp_path):
    _, summary = run(tmp_path, "ss_100C_1v60")
    worst = arrival(summary)
    problems, _ = run(tmp_path, "ss_100C_1v60", sdc=with_period(tmp_path, round(worst + 0.001, 4)))
    assert problems == []
    problems, _ = run(tmp_path, "ss_100C_1v60", sdc=with_period(tmp_path, round(worst - 0.001, 4)))
    assert len(problems) == 1 and "negative slack" in problems[0]


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(block.BlockError, match="missing"):
        run(tmp_path, libraries=[tmp_path / "absent.lib"])


def test_garbled_sdc_fails(tmp_path):
    garbled = tmp_path / "garbled.sdc"
    garbled.write_text("create_clock -name vclk -period\n")
    problems, _ = run(tmp_path, sdc=garbled)
    assert problems
