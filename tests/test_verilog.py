import re
import shutil
import subprocess
from pathlib import Path

import pytest

from hushqa import cli, function, liberty
from hushqa import manifest as manifest_mod
from hushqa.liberty import LibertyError
from hushqa.views import verilog
from hushqa.views.verilog import ModelError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "verilog"
LIBS = CASES / "lib"
SRINV_LIB = LIBS / "hushqa_hs__tt_025C_1v80.lib"
SLPINV_LIB = LIBS / "hushqa_hs_rs__tt_025C_1v80.lib"
CELLS = manifest_mod.load(ROOT / "cells" / "library.toml").cells
SRINV = "hushqa_hs__srinv_1"
SLPINV = "hushqa_hs__slpinv_1"


def generate(path, name=SRINV):
    return generate_as(path, name)


def generate_as(path, name, **changes):
    library = liberty.read(path)
    cell = library.one("cell", name)
    assert cell is not None
    return verilog.model(dict(CELLS[name], **changes), library, cell, path, "tt_025C_1v80", "hushqa verilog")


def damaged(tmp_path, source, old, new, count=1):
    text = source.read_text()
    assert text.count(old) >= count, old
    path = tmp_path / source.name
    path.write_text(text.replace(old, new, count))
    return path


def specify(text):
    return {(source, target): [float(value) for value in values.split(",")]
            for source, target, values in re.findall(r"\((\w+) => (\w+)\) = \(([^)]*)\);", text)}


# delays and text

def test_delays_are_the_middle_entries():
    paths = specify(generate(SRINV_LIB))
    # middle row and column of the hand-made 3 x 3 tables, read off by hand
    assert paths[("A", "Y")] == [0.101, 0.092]
    assert paths[("SLP", "Y")] == [0.121, 0.112, 0.041, 0.121, 0.046, 0.112]
    assert paths[("SLPB", "Y")] == [0.131, 0.113, 0.043, 0.131, 0.048, 0.113]


def test_first_line_names_the_command_and_the_point_is_stated():
    text = generate(SRINV_LIB)
    assert text.splitlines()[0] == f"// Written by hushqa verilog from {SRINV_LIB}, do not edit."
    assert "  // every table of tt_025C_1v80 at 0.1 ns input slew and 0.01 pF on Y's net,\n" in text
    assert "    (A => Y) = (0.101, 0.092);\n" in text


def test_every_delay_is_read_at_the_cells_one_point(tmp_path):
    """The enabling rise gets an index of its own, whose middle entry lies at 0.05 pF; it is read at A's point,
    0.1 ns and 0.01 pF, all the same."""
    path = damaged(tmp_path, SRINV_LIB, 'cell_rise ("delay_3x3") {\n                    values ("0.040, 0.080, 0.420", '
                   '"0.050, 0.121, 0.470", "0.120, 0.220, 0.620");',
                   'cell_rise ("delay_3x3") {\n                    index_2 ("0.0, 0.01, 0.05, 0.1");\n'
                   '                    values ("0.040, 0.080, 0.300, 0.420", "0.050, 0.121, 0.300, 0.470", '
                   '"0.120, 0.220, 0.300, 0.620");')
    assert specify(generate(path))[("SLP", "Y")][0] == 0.121


def test_delay_between_grid_points_is_interpolated(tmp_path):
    """The enabling rise is indexed at 0, 5 fF and 0.1 pF, so A's 0.01 pF lies between its points: 0.121 ns plus
    5/95 of the way to 0.470 ns is 0.1394 ns."""
    path = damaged(tmp_path, SRINV_LIB, 'cell_rise ("delay_3x3") {\n                    values ("0.040, 0.080, 0.420", ',
                   'cell_rise ("delay_3x3") {\n                    index_2 ("0.0, 0.005, 0.1");\n'
                   '                    values ("0.040, 0.080, 0.420", ')
    assert specify(generate(path))[("SLP", "Y")][0] == 0.1394


def test_models_keep_the_modes_of_the_manifest():
    srinv, slpinv = generate(SRINV_LIB), generate(SLPINV_LIB, SLPINV)
    assert "held" not in srinv and "(SLP && !SLPB) ? 1'bz" in srinv
    assert "!SLP ? ((!A) ? 1'b1 : 1'bx) : ((!A) ? 1'bx : 1'b0);" in srinv
    assert "held" not in slpinv and "assign Y = (SLP && !SLPB) ? 1'bz : (!SLP && SLPB) ? !A : 1'bx;" in slpinv
    entered = generate_as(SRINV_LIB, SRINV, retention="entered")
    assert "reg held, was_active;" in entered and "always @(A) held" in entered


@pytest.mark.parametrize("retention", [None, "keeps", ""])
def test_retention_cell_without_a_known_retention_fails(retention):
    entry = dict(CELLS[SRINV])
    entry.pop("retention")
    if retention is not None:
        entry["retention"] = retention
    library = liberty.read(SRINV_LIB)
    with pytest.raises(ModelError, match="retention"):
        verilog.model(entry, library, library.one("cell", SRINV), SRINV_LIB, "tt_025C_1v80", "hushqa verilog")


def side_states(tmp_path, first, second):
    """The A arc split into two side states whose middle cell_rise entries are first and second."""
    text = SRINV_LIB.read_text()
    start = text.index('            timing () {\n                related_pin : "A";')
    end = text.index('            timing () {\n                related_pin : "SLP";')
    arc = text[start:end]
    copies = []
    for value, when in ((first, "SLP"), (second, "!SLP")):
        copy = arc.replace('"0.030, 0.101, 0.450"', f'"0.030, {value}, 0.450"')
        copies.append(copy.replace('related_pin : "A";', f'related_pin : "A";\n                when : "{when}";'))
    path = tmp_path / SRINV_LIB.name
    path.write_text(text[:start] + "".join(copies) + text[end:])
    return path


@pytest.mark.parametrize("first, second", [(0.2, 0.3), (0.3, 0.2)])
def test_slowest_side_state_is_taken_in_either_order(tmp_path, first, second):
    assert specify(generate(side_states(tmp_path, first, second)))[("A", "Y")][0] == 0.3


def test_negative_entry_is_written_as_zero(tmp_path):
    path = damaged(tmp_path, SRINV_LIB, '"0.040, 0.041, 0.042"', '"0.040, -0.041, 0.042"')
    text = generate(path)
    assert specify(text)[("SLP", "Y")] == [0.121, 0.112, 0.0, 0.121, 0.046, 0.112]
    assert "negative entries as 0" in text


def test_liberty_in_ps_is_written_in_ns(tmp_path):
    path = damaged(tmp_path, SRINV_LIB, 'time_unit : "1ns";', 'time_unit : "1ps";')
    assert specify(generate(path))[("A", "Y")] == pytest.approx([0.101e-3, 0.092e-3])


# faults in the Liberty: each stops with one line that names the file

def one_line_naming(error, path):
    message = str(error.value)
    assert "\n" not in message
    assert str(path) in message
    return message


def test_missing_pin_fails(tmp_path):
    text = SRINV_LIB.read_text()
    start = text.index('        pin ("SLPB") {')
    end = text.index('        pin ("Y") {')
    path = tmp_path / SRINV_LIB.name
    path.write_text(text[:start] + text[end:])
    with pytest.raises(ModelError) as error:
        generate(path)
    assert "A SLP Y" in one_line_naming(error, path)


def test_extra_pin_fails(tmp_path):
    path = damaged(tmp_path, SRINV_LIB, '        pin ("Y") {', '        pin ("B") {\n direction : "input";\n }\n        pin ("Y") {')
    with pytest.raises(ModelError) as error:
        generate(path)
    one_line_naming(error, path)


def test_pin_of_the_wrong_direction_fails(tmp_path):
    text = SRINV_LIB.read_text()
    path = tmp_path / SRINV_LIB.name
    path.write_text(text.replace('pin ("SLP") {\n            direction : "input";', 'pin ("SLP") {\n            direction : "output";'))
    with pytest.raises(ModelError, match="SLP is output"):
        generate(path)


@pytest.mark.parametrize("old, new, words", [
    ('values ("0.018, 0.050, 0.350", \\', 'values ("0.018, 0.350", \\', "holds 8 values for 3 x 3"),
    ('made up. */', 'made up.', "unterminated comment"),
    ('index_1 ("0.01, 0.1, 1.0");', 'index_1 ("0.01, 0.1, fast");', "not a number"),
    ('area : 14.3856;', 'area : 14.3856', "ends in"),
    ('    cell ("hushqa_hs__srinv_1") {', '    cell ("hushqa_hs__srinv_1") {{', "expected a name"),
    ('/* Hand-made', '/ * Hand-made', "unexpected"),
    ('related_pin : "A";', 'related_pin : "A;', "unterminated string"),
])
def test_garbled_liberty_fails(tmp_path, old, new, words):
    path = damaged(tmp_path, SRINV_LIB, old, new)
    with pytest.raises(LibertyError) as error:
        generate(path)
    assert re.search(words, one_line_naming(error, path))


def test_missing_table_fails(tmp_path):
    text = SRINV_LIB.read_text()
    start = text.index("                cell_fall (")
    end = text.index("                rise_transition (")
    path = tmp_path / SRINV_LIB.name
    path.write_text(text[:start] + text[end:])
    with pytest.raises(LibertyError) as error:
        generate(path)
    assert "no cell_fall table" in one_line_naming(error, path)


@pytest.mark.parametrize("related, kind", [("A", None), ("SLPB", "three_state_disable")])
def test_missing_arc_fails(tmp_path, related, kind):
    text = SRINV_LIB.read_text()
    blocks = text.split("            timing () {")
    kept = [block for block in blocks[1:] if not (f'related_pin : "{related}";' in block
                                                   and (kind is None or f'"{kind}"' in block))]
    assert len(kept) == len(blocks) - 2
    path = tmp_path / SRINV_LIB.name
    tail = blocks[-1][blocks[-1].index("        }\n    }\n}"):] if kept[-1] is not blocks[-1] else ""
    path.write_text("            timing () {".join([blocks[0], *kept]) + tail)
    with pytest.raises(LibertyError) as error:
        generate(path)
    assert f"arc from {related} to Y" in one_line_naming(error, path)


def test_arc_from_an_unknown_pin_fails(tmp_path):
    path = damaged(tmp_path, SRINV_LIB, 'related_pin : "SLPB";', 'related_pin : "B";')
    with pytest.raises(ModelError, match="no input of the manifest"):
        generate(path)


def test_function_other_than_the_manifest_fails(tmp_path):
    path = damaged(tmp_path, SRINV_LIB, 'function : "(!A)";', 'function : "(A)";')
    with pytest.raises(ModelError, match="differs from the manifest"):
        generate(path)


def test_output_without_three_state_fails(tmp_path):
    path = damaged(tmp_path, SRINV_LIB, 'three_state : "(SLP & !SLPB)";', '')
    with pytest.raises(ModelError, match="no three_state"):
        generate(path)


def test_three_state_other_than_deep_sleep_fails(tmp_path):
    path = damaged(tmp_path, SRINV_LIB, 'three_state : "(SLP & !SLPB)";', 'three_state : "(!SLP & SLPB)";')
    with pytest.raises(ModelError, match="is not deep sleep"):
        generate(path)


def test_three_state_written_as_slp_alone_is_deep_sleep_on_legal_pairs(tmp_path):
    path = damaged(tmp_path, SRINV_LIB, 'three_state : "(SLP & !SLPB)";', 'three_state : "SLP";')
    assert "1'bz" in generate(path)


@pytest.mark.parametrize("stated, good", [("SLP & !SLPB", True), ("SLP", True), ("SLPB", False)])
def test_manifest_three_state_must_be_deep_sleep(stated, good):
    library = liberty.read(SRINV_LIB)
    entry = dict(CELLS[SRINV], three_state=stated)
    make = lambda: verilog.model(entry, library, library.one("cell", SRINV), SRINV_LIB, "tt_025C_1v80", "hushqa verilog")
    if good:
        assert "1'bz" in make()
    else:
        with pytest.raises(ModelError, match="of the manifest is not deep sleep"):
            make()


def test_supply_pins_other_than_the_manifest_fail(tmp_path):
    path = damaged(tmp_path, SRINV_LIB, 'pg_pin ("VNB")', 'pg_pin ("VSUB")')
    with pytest.raises(ModelError, match="supply pins"):
        generate(path)


# the command

def run_command(tmp_path, libs, *cells):
    out = tmp_path / "out"
    code = cli.main(["verilog", "--lib", str(libs), "--manifest", str(CASES / "library.toml"), "--out", str(out),
                     *cells])
    return code, out


def test_command_writes_every_model(tmp_path, capsys):
    libs = tmp_path / "lib"
    libs.mkdir()
    shutil.copy(SLPINV_LIB, libs)
    shutil.copy(SRINV_LIB, libs)
    code, out = run_command(tmp_path, libs)
    assert code == 0
    assert sorted(path.name for path in out.iterdir()) == [f"{SLPINV}.v", f"{SRINV}.v"]
    assert "2 models" in capsys.readouterr().out


def test_command_fails_on_one_line_and_writes_nothing(tmp_path, capsys):
    libs = tmp_path / "lib"
    libs.mkdir()
    shutil.copy(SLPINV_LIB, libs)
    damaged(libs, SRINV_LIB, "area : 14.3856;", "area : 14.3856")
    code, out = run_command(tmp_path, libs)
    error = capsys.readouterr().err.strip()
    assert code == 1 and len(error.splitlines()) == 1
    assert str(libs / SRINV_LIB.name) in error
    assert not out.exists() or not list(out.iterdir())


def test_command_without_a_liberty_of_the_corner_fails(tmp_path, capsys):
    code, _ = run_command(tmp_path, tmp_path)
    assert code == 1 and "no Liberty file of corner tt_025C_1v80" in capsys.readouterr().err


def test_cell_in_no_liberty_fails(tmp_path, capsys):
    libs = tmp_path / "lib"
    libs.mkdir()
    shutil.copy(SRINV_LIB, libs)
    code, _ = run_command(tmp_path, libs)
    assert code == 1 and f"no cell {SLPINV}" in capsys.readouterr().err


def test_cell_in_two_liberty_files_fails(tmp_path, capsys):
    libs = tmp_path / "lib"
    libs.mkdir()
    shutil.copy(SRINV_LIB, libs)
    shutil.copy(SLPINV_LIB, libs)
    shutil.copy(SRINV_LIB, libs / "other__tt_025C_1v80.lib")
    code, _ = run_command(tmp_path, libs, SRINV)
    assert code == 1 and "is also in" in capsys.readouterr().err


# the model in Icarus Verilog

MODES = {(0, 1): "active", (1, 0): "deep_sleep", (0, 0): "retain1", (1, 1): "retain0"}


def simulate(tmp_path, model_text, name, lines, inputs=("A",)):
    (tmp_path / "model.v").write_text(model_text)
    pins = [*inputs, "SLP", "SLPB"]
    (tmp_path / "bench.v").write_text("\n".join([
        "`timescale 1ns / 1ps",
        "module bench;",
        f"  reg {', '.join(pins)};",
        "  wire Y;",
        f"  {name} dut ({', '.join(pins)}, Y);",
        "  initial begin",
        *lines,
        "    $finish;",
        "  end",
        "endmodule",
        "",
    ]))
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    subprocess.run(["iverilog", "-gspecify", "-o", "bench.vvp", "bench.v", "model.v"], cwd=tmp_path, check=True,
                   capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=tmp_path, check=True, capture_output=True, text=True)
    return re.findall(r"^seen (\S+) (\S+) (\S+) (\S+) (\S+)$", done.stdout, re.M)


def every_vector_from(previous, inputs=("A",)):
    """Each mode and input vector entered from an active state with the inputs at previous, held for 2 ns."""
    lines = []
    start = " ".join(f"{pin} = {level};" for pin, level in zip(inputs, previous))
    for levels in function.vectors(list(inputs)):
        final = " ".join(f"{pin} = {level};" for pin, level in levels.items())
        for slp in (0, 1):
            for slpb in (0, 1):
                lines += [
                    f"    {start} SLP = 0; SLPB = 1; #2;",
                    f"    SLP = {slp}; SLPB = {slpb}; #2; {final} #2;",
                    f'    $display("seen %b 0 %b %b %b", {{{", ".join(inputs)}}}, SLP, SLPB, Y);',
                ]
    return lines


def expected(entry, levels, slp, slpb, previous):
    """Y by the manifest: the function when active, z in deep sleep and x in a pair of SLP and SLPB that is no mode
    of the cell. In a retention mode a cell that follows gives the function's value where it is the mode's strong
    level (1 in retain 1, 0 in retain 0), and a cell that keeps its entered level gives that level while the inputs
    are as they were entered; x otherwise."""
    tree = function.parse(entry["function"])
    inputs = entry["inputs"]
    mode = MODES[(slp, slpb)]
    value = function.evaluate(tree, dict(zip(inputs, levels)))
    if mode == "deep_sleep":
        return "z"
    if mode not in entry["modes"]:
        return "x"
    if mode == "active":
        return str(value)
    strong = 1 if mode == "retain1" else 0
    if entry["retention"] == "entered":
        held = function.evaluate(tree, dict(zip(inputs, previous)))
        return str(strong) if tuple(levels) == tuple(previous) and held == strong else "x"
    return str(strong) if value == strong else "x"


def check_every_vector(tmp_path, text, name, entry, previous):
    inputs = tuple(entry["inputs"])
    seen = simulate(tmp_path, text, name, every_vector_from(previous, inputs), inputs)
    assert len(seen) == 4 * 2 ** len(inputs)
    for levels, _, slp, slpb, y in seen:
        got = [int(level) for level in levels]
        assert y == expected(entry, got, int(slp), int(slpb), previous), (levels, slp, slpb)


@pytest.mark.parametrize("name, path", [(SRINV, SRINV_LIB), (SLPINV, SLPINV_LIB)])
@pytest.mark.parametrize("previous", [(0,), (1,)])
def test_model_floats_in_deep_sleep_over_all_vectors(tmp_path, name, path, previous):
    check_every_vector(tmp_path, generate(path, name), name, CELLS[name], previous)


@pytest.mark.parametrize("previous", [(0,), (1,)])
def test_model_that_keeps_its_entered_level_over_all_vectors(tmp_path, previous):
    entry = dict(CELLS[SRINV], retention="entered")
    check_every_vector(tmp_path, generate_as(SRINV_LIB, SRINV, retention="entered"), SRINV, entry, previous)


def test_entered_level_is_lost_on_a_mode_change_that_skips_active(tmp_path):
    """Retain 0 straight from retain 1, with A high throughout: Y is unknown, where entering retain 0 from active
    gives 0."""
    lines = [
        "    A = 1; SLP = 0; SLPB = 1; #2;",
        "    SLP = 0; SLPB = 0; #2;",
        '    $display("seen r1 %b %b %b %b", A, SLP, SLPB, Y);',
        "    SLP = 1; SLPB = 1; #2;",
        '    $display("seen r0 %b %b %b %b", A, SLP, SLPB, Y);',
        "    SLP = 0; SLPB = 1; #2; SLP = 1; #2;",
        '    $display("seen r0 %b %b %b %b", A, SLP, SLPB, Y);',
    ]
    seen = simulate(tmp_path, generate_as(SRINV_LIB, SRINV, retention="entered"), SRINV, lines)
    assert [row[-1] for row in seen] == ["x", "x", "0"]


def test_specify_delays_act_with_rise_and_fall_in_place(tmp_path):
    """A rises at 10 ns, so Y falls after cell_fall (0.092 ns); A falls at 20 ns and Y rises after cell_rise."""
    lines = [
        "    A = 0; SLP = 0; SLPB = 1; #10;",
        "    A = 1;",
        "    @(Y) $display(\"seen fall %0t %b 0 0\", $realtime, Y);",
        "    #(20 - $realtime) A = 0;",
        "    @(Y) $display(\"seen rise %0t %b 0 0\", $realtime, Y);",
    ]
    seen = simulate(tmp_path, generate(SRINV_LIB), SRINV, lines)
    assert seen == [("fall", "10092", "0", "0", "0"), ("rise", "20101", "1", "0", "0")]


# the committed models

@pytest.mark.parametrize("name", [SRINV, SLPINV, "hushqa_hs__srinv_2", "hushqa_hs__srxor2_1",
                                  "hushqa_hs__srxnor2_1"])
@pytest.mark.parametrize("start", [0, 1])
def test_committed_models_keep_the_modes(tmp_path, name, start):
    entry = CELLS[name]
    text = (ROOT / "views" / "verilog" / f"{name}.v").read_text()
    previous = tuple([start] * len(entry["inputs"]))
    check_every_vector(tmp_path, text, name, entry, previous)


# functions in Verilog

@pytest.mark.parametrize("text, verilog_text", [
    ("!A", "!A"),
    ("(!A)", "!A"),
    ("A'", "!A"),
    ("!(A ^ B)", "!(A ^ B)"),
    ("A ^ B ^ C", "A ^ B ^ C"),
    ("A B + C", "(A & B) | C"),
    ("A * !B | C & 1", "(A & !B) | (C & 1'b1)"),
])
def test_function_text(text, verilog_text):
    assert verilog.expression(function.parse(text)) == verilog_text
