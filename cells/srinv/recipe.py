"""hushqa_hs__srinv_1: the state-retention inverter."""

from hushqa.draw.rowcell import Gate, Recipe

LOGIC_P = Gate("A", "pfet_01v8", 0.83)
LOGIC_N = Gate("A", "nfet_01v8", 0.42)
HEAD_P = Gate("SLP", "pfet_01v8", 1.13)
HEAD_N = Gate("SLPB", "nfet_01v8", 0.42)
FOOT_N = Gate("SLPB", "nfet_01v8", 0.42)
FOOT_P = Gate("SLP", "pfet_01v8_hvt", 1.09, 0.25)


def recipe(logic_p=LOGIC_P, logic_n=LOGIC_N, head_p=HEAD_P, head_n=HEAD_N, foot_n=FOOT_N, foot_p=FOOT_P):
    """The layout with one gate of each device and two of head_p; the sizing study draws its candidates here."""
    # Two header fingers keep the rising edge up with the falling one. The logic pair shares one poly column;
    # VVPWR and VVGND each stand in two columns, joined in met1 on the outer access tracks.
    return Recipe(
        name="hushqa_hs__srinv_1",
        p=[None, None, "VVPWR", head_p, "VPWR", head_p, "VVPWR", logic_p, "Y", None, "VVGND", foot_p, "VGND"],
        n=["VPWR", head_n, "VVPWR", None, "VGND", foot_n, "VVGND", logic_n, "Y", None, None, None, None],
        pads={"SLPB": (0, "low", "n"), "SLP": (1, "low", "p"), "A": (3, "low", "p")},
        joins={"VVPWR": 2.775, "VVGND": 0.555},
    )


def recipes():
    return [recipe()]
