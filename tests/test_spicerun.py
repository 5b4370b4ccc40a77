import pytest

from hushqa import spicerun


class Failed(Exception):
    pass


def test_every_reading_once():
    assert spicerun.parse("reading d_x 1.5e-10\nother line\nreading supply 1.8\n", ["d_x", "supply"], Failed) == {
        "d_x": 1.5e-10, "supply": 1.8}


@pytest.mark.parametrize("text, words", [
    ("reading supply 1.8\n", "missing readings: d_x"),
    ("reading d_x 1.2e-10ns\n", "garbled value of d_x"),
    ("reading d_x\n", "garbled reading line"),
    ("reading d_x nan\n", "d_x is not finite"),
    ("reading d_x 1\nreading d_x 2\n", "d_x is read twice"),
    ("simulation(s) aborted\nreading d_x 1\n", "aborted"),
    ("Note: Transient op started\nreading d_x 1\n", "Transient op"),
])
def test_missing_garbled_or_aborted_readings_fail(text, words):
    with pytest.raises(Failed, match=words):
        spicerun.parse(text, ["d_x"], Failed)


def test_a_deck_that_fails_in_ngspice_fails(tmp_path):
    with pytest.raises(Failed, match="ngspice exit code|ngspice reports"):
        spicerun.batch("broken deck\nx1 a b nosuchcell\n.end\n", ["d_x"], tmp_path, "broken", Failed)
    assert (tmp_path / "broken.log").is_file()


def test_a_deck_that_prints_its_reading_passes(tmp_path):
    text = "plain deck\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet d_x = v(a)\necho reading d_x $&d_x\n.endc\n.end\n"
    assert spicerun.batch(text, ["d_x"], tmp_path, "plain", Failed) == {"d_x": 1.0}


ENTRY = {"ports": ["A", "SLP", "SLPB", "VGND", "VNB", "VPB", "VPWR", "Y"], "outputs": ["Y"]}


def test_ports_in_the_manifest_order():
    inputs = {"A": "a_1", "SLP": "slp_1", "SLPB": "slpb_1"}
    assert spicerun.port_nets("cell", ENTRY, "y_1", inputs, Failed) == ["a_1", "slp_1", "slpb_1", "0", "0", "vpwr",
                                                                        "vpwr", "y_1"]


def test_a_port_without_a_net_fails():
    with pytest.raises(Failed, match="port SLPB is neither"):
        spicerun.port_nets("cell", ENTRY, "y_1", {"A": "a_1", "SLP": "slp_1"}, Failed)
