import shutil
import subprocess
from pathlib import Path

import pytest

from hushqa import block
from hushqa import manifest as manifest_mod
from hushqa import template as template_mod

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "block"
MODELS = ROOT / "views" / "verilog"
TOP = "hushqa_parity8"
LIBRARY = manifest_mod.load(ROOT / "cells" / "library.toml")
TAP = "sky130_fd_sc_hs__tapvpwrvgnd_1"
FILLS = ["sky130_fd_sc_hs__fill_1", "sky130_fd_sc_hs__fill_2", "sky130_fd_sc_hs__fill_4", "sky130_fd_sc_hs__fill_8"]


def patched(tmp_path, patch=None):
    """A copy of block/, with a deliberate test bug applied where one is given."""
    shutil.copytree(ROOT / "block", tmp_path / "block")
    if patch:
        subprocess.run(["patch", "-s", "-p1", "-d", str(tmp_path), "-i", str(CASES / patch)], check=True)
    return tmp_path / "block"


def platform():
    return template_mod.kit_dir("sky130hs")


# netlist

def netlist_problems(folder):
    module = block.read_netlist(folder / "parity8.v", TOP, MODELS)
    return block.judge_netlist(module, LIBRARY, ("slp", "slpb"))


def test_netlist_passes(tmp_path):
    assert netlist_problems(patched(tmp_path)) == []


def test_netlist_with_an_unknown_port_fails(tmp_path):
    with pytest.raises(block.BlockError, match="does not have a port named 'Z'"):
        netlist_problems(patched(tmp_path, "unknown_port.patch"))


def test_reduced_swing_driving_a_gate_fails(tmp_path):
    problems = netlist_problems(patched(tmp_path, "reduced_swing_load.patch"))
    assert problems == ["u_odd_rs/Y has a reduced swing and drives u_odd/A, odd_rs, not one output port alone"]


def test_swapped_sleep_pins_fail(tmp_path):
    problems = netlist_problems(patched(tmp_path, "sleep_swapped.patch"))
    assert problems == ["u_odd/SLP is not on the port slp", "u_odd/SLPB is not on the port slpb"]


def test_netlist_without_models_fails(tmp_path):
    with pytest.raises(block.BlockError, match="no cell models"):
        block.read_netlist(ROOT / "block" / "parity8.v", TOP, tmp_path)


def test_garbled_netlist_fails(tmp_path):
    garbled = tmp_path / "parity8.v"
    garbled.write_text((ROOT / "block" / "parity8.v").read_text()[:400])
    with pytest.raises(block.BlockError, match="yosys failed"):
        block.read_netlist(garbled, TOP, MODELS)


def test_full_and_reduced_swing_limits():
    assert not block.reduced_swing({"levels": {"Y": [0.2, 0.8]}})
    assert block.reduced_swing({"levels": {"Y": [0.205, 0.8]}})
    assert block.reduced_swing({"levels": {"Y": [0.2, 0.795]}})
    assert block.reduced_swing(LIBRARY.cells["hushqa_hs__slpinv_1"])
    assert not block.reduced_swing(LIBRARY.cells["hushqa_hs__srinv_1"])


# function

def bench_sources(folder):
    return [folder / "parity8_tb.v", folder / "parity8.v", folder / "parity8_model.v", *sorted(MODELS.glob("*.v"))]


def test_bench_passes_every_word(tmp_path):
    folder = patched(tmp_path / "copy")
    assert block.bench(bench_sources(folder), tmp_path / "run") == ([], "258 words")


def test_bench_fails_with_one_xor_as_xnor(tmp_path):
    folder = patched(tmp_path / "copy", "xor_to_xnor.patch")
    problems, summary = block.bench(bench_sources(folder), tmp_path / "run")
    assert summary == "failed: 256 of 258 words"
    assert problems[0].startswith("MISMATCH active d=00000000")


def test_bench_without_a_verdict_fails(tmp_path):
    silent = tmp_path / "silent_tb.v"
    silent.write_text("module silent_tb;\n  initial $display(\"BENCH\");\nendmodule\n")
    with pytest.raises(block.BlockError, match="no single verdict"):
        block.bench([silent], tmp_path / "run")


def test_bench_with_a_missing_source_fails(tmp_path):
    with pytest.raises(block.BlockError, match="iverilog failed"):
        block.bench([tmp_path / "absent.v"], tmp_path / "run")


# masters

OURS = {"hushqa_hs__srinv_1", "hushqa_hs__srinv_2"}
ALLOWED = {TAP, *FILLS}


def test_masters_clean():
    masters = {"u1": "hushqa_hs__srinv_1", "u2": "hushqa_hs__srinv_2", "tap1": TAP, "fill1": FILLS[0]}
    assert block.judge_masters(masters, OURS, ALLOWED, "hushqa_hs__") == []


def test_masters_kit_buffer_fails():
    masters = {"u1": "hushqa_hs__srinv_1", "u2": "hushqa_hs__srinv_2", "b1": "sky130_fd_sc_hs__buf_1"}
    assert block.judge_masters(masters, OURS, ALLOWED, "hushqa_hs__") == [
        "sky130_fd_sc_hs__buf_1 (1 instances) is a kit cell other than the tap and fill cells"]


def test_masters_missing_cell_fails_in_either_order():
    assert block.judge_masters({"u1": "hushqa_hs__srinv_1"}, OURS, ALLOWED, "hushqa_hs__") == [
        "hushqa_hs__srinv_2 has no instance"]
    assert block.judge_masters({"u2": "hushqa_hs__srinv_2"}, OURS, ALLOWED, "hushqa_hs__") == [
        "hushqa_hs__srinv_1 has no instance"]


def test_masters_unknown_cell_of_ours_fails():
    masters = {"u1": "hushqa_hs__srinv_1", "u2": "hushqa_hs__srinv_2", "u3": "hushqa_hs__srinv_4"}
    assert block.judge_masters(masters, OURS, ALLOWED, "hushqa_hs__") == [
        "hushqa_hs__srinv_4 (1 instances) is not a cell of the manifest"]


def test_kit_cells_are_the_tap_and_the_fills():
    assert block.kit_cells(ROOT / "template" / "sky130hs.toml", platform()) == ALLOWED


def test_kit_cells_without_fill_setting_fails(tmp_path):
    (tmp_path / "config.mk").write_text("export TAP_CELL_NAME = sky130_fd_sc_hs__tapvpwrvgnd_1\n")
    with pytest.raises(block.BlockError, match="no FILL_CELLS"):
        block.kit_cells(ROOT / "template" / "sky130hs.toml", tmp_path)


def routed_database(tmp_path, masters):
    """A database of placed instances, one a master, written by OpenROAD from a DEF."""
    rows = [f"- u{index} {master} + PLACED ( {index * 30000} 0 ) N ;" for index, master in enumerate(masters)]
    (tmp_path / "case.def").write_text("\n".join([
        "VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', "DESIGN case ;",
        "UNITS DISTANCE MICRONS 1000 ;", f"DIEAREA ( 0 0 ) ( {len(masters) * 30000} 3330 ) ;",
        f"COMPONENTS {len(masters)} ;", *rows, "END COMPONENTS", "END DESIGN", ""]))
    lefs = [platform() / "lef" / "sky130_fd_sc_hs.tlef", platform() / "lef" / "sky130_fd_sc_hs_merged.lef",
            *sorted((ROOT / "views" / "lef").glob("*.lef"))]
    script = "".join(f"read_lef {path}\n" for path in lefs) + "read_def case.def\nwrite_db case.odb\n"
    (tmp_path / "case.tcl").write_text(script)
    subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", "case.tcl"], cwd=tmp_path, check=True,
                   capture_output=True, timeout=120)
    return tmp_path / "case.odb"


def run_masters(database):
    return block.main(["masters", str(database), "--platform", str(platform())])


def test_masters_command_passes_every_cell_with_tap_and_fill(tmp_path):
    database = routed_database(tmp_path, [*LIBRARY.cells, TAP, FILLS[0]])
    assert run_masters(database) == 0


def test_masters_command_fails_without_one_of_our_cells(tmp_path, capsys):
    database = routed_database(tmp_path, [*list(LIBRARY.cells)[1:], TAP])
    assert run_masters(database) == 1
    assert f"{list(LIBRARY.cells)[0]} has no instance" in capsys.readouterr().err


def test_masters_command_fails_on_a_kit_buffer(tmp_path, capsys):
    database = routed_database(tmp_path, [*LIBRARY.cells, TAP, "sky130_fd_sc_hs__buf_1"])
    assert run_masters(database) == 1
    assert "sky130_fd_sc_hs__buf_1 (1 instances) is a kit cell" in capsys.readouterr().err


def test_masters_command_fails_on_a_missing_database(tmp_path, capsys):
    assert run_masters(tmp_path / "absent.odb") == 1
    assert "missing" in capsys.readouterr().err


def test_masters_command_fails_on_a_garbled_database(tmp_path, capsys):
    garbled = tmp_path / "garbled.odb"
    garbled.write_bytes(b"not a database\n" * 20)
    assert run_masters(garbled) == 1
    assert "openroad failed" in capsys.readouterr().err
