"""hushqa_hs__srinv_1 and _2: the state-retention inverters."""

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


# srinv_2
LOGIC_P_2 = Gate("A", "pfet_01v8", 0.83)
LOGIC_N_2 = Gate("A", "nfet_01v8", 0.42)


def recipe_2(logic_p=LOGIC_P_2, logic_n=LOGIC_N_2, head_p=HEAD_P, head_n=HEAD_N, foot_n=FOOT_N, foot_p=FOOT_P,
             head_fingers=4, foot_fingers=2):
    """Two fingers of each logic device, three or four of head_p and one or two of foot_n."""
    # The logic pair sits on the right with its A gates strapped beside both rails, so the SLP and SLPB straps
    # stay to its left. Two logic fingers share the Y column. SLP takes a high pad over the foot pfet so that
    # the SLPB contact fits in the next slot. With SLP among the headers the cell needs 11 sites.
    p_head = {
        4: ["VVPWR", head_p, "VPWR", head_p, "VVPWR", head_p, "VPWR", head_p],
        3: [None, None, "VPWR", head_p, "VVPWR", head_p, "VPWR", head_p],
    }
    n_foot = {
        2: ["VGND", foot_n, "VVGND", foot_n, "VGND"],
        1: ["VGND", foot_n, "VVGND", None, None],
    }
    if head_fingers not in p_head or foot_fingers not in n_foot:
        raise ValueError(f"srinv_2 draws 3 or 4 head pfets and 1 or 2 foot nfets, not {head_fingers} and "
                         f"{foot_fingers}")
    return Recipe(
        name="hushqa_hs__srinv_2",
        p=["VGND", foot_p, "VVGND", None, *p_head[head_fingers], "VVPWR", logic_p, "Y", logic_p, "VVPWR"],
        n=[*n_foot[foot_fingers], None, "VPWR", head_n, "VVPWR", None, None, None, "VVGND", logic_n, "Y", logic_n,
           "VVGND"],
        pads={"SLP": (0, "high", "p"), "SLPB": (1 if foot_fingers == 2 else 3, "low", "n"), "A": (6, "low", "p")},
        joins={"VVPWR": 2.775, "VVGND": 0.555},
    )


def recipes():
    return [recipe(), recipe_2()]
