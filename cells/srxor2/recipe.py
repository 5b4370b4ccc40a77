"""hushqa_hs__srxor2_1 and hushqa_hs__srxnor2_1: state-retention XOR and XNOR."""

from hushqa.draw.rowcell import Gate, Recipe

INVERTER_N = Gate("A", "nfet_01v8", 0.42)
INVERTER_P = Gate("A", "pfet_01v8", 0.64)
STACK_N = Gate("A", "nfet_01v8", 0.42)
STACK_P = Gate("A", "pfet_01v8", 1.22)
HEAD_P = Gate("SLP", "pfet_01v8", 1.13)
HEAD_N = Gate("SLPB", "nfet_01v8", 0.42)
FOOT_N = Gate("SLPB", "nfet_01v8", 0.42)
FOOT_P = Gate("SLP", "pfet_01v8_hvt", 1.09, 0.25)


def _on(gate, net):
    return Gate(net, gate.device, gate.w, gate.l)


def recipe(kind="xor", inverter_n=INVERTER_N, inverter_p=INVERTER_P, stack_n=STACK_N, stack_p=STACK_P,
           head_p=HEAD_P, head_n=HEAD_N, foot_n=FOOT_N, foot_p=FOOT_P):
    """The retention network on the left, a break, then the two input inverters around the XOR stage.

    The XNOR is the XOR with A and AN exchanged in the stage, so both cells share every column."""
    if kind not in ("xor", "xnor"):
        raise ValueError(f"no cell kind {kind!r}")
    near, far = ("A", "AN") if kind == "xor" else ("AN", "A")
    name = f"hushqa_hs__sr{kind}2_1"

    # sleep devices: foot pfet, foot nfet, a header pfet, then a header pfet above the header nfet
    sleep_p = ["VGND", foot_p, "VVGND", None, "VPWR", head_p, "VVPWR", head_p, "VPWR"]
    sleep_n = [None, None, "VVGND", foot_n, "VGND", None, "VVPWR", head_n, "VPWR"]

    # Slots of the logic: A inverter, B stack nfet, then near/BN/far/B in both rows, then the B inverter. The
    # pull-up is VVPWR-near-BN-Y-far-B-VVPWR and the pull-down Y-near-B-VVGND and Y-BN-far-VVGND.
    logic_n = ["AN", _on(inverter_n, "A"), "VVGND", _on(stack_n, "B"), "DN1", _on(stack_n, near), "Y",
               _on(stack_n, "BN"), "DN2", _on(stack_n, far), "VVGND", _on(inverter_n, "B"), "BN", None, None]
    logic_p = ["AN", _on(inverter_p, "A"), "VVPWR", None, "VVPWR", _on(stack_p, near), "UP1", _on(stack_p, "BN"),
               "Y", _on(stack_p, far), "UP2", _on(stack_p, "B"), "VVPWR", _on(inverter_p, "B"), "BN"]
    first = len(sleep_p) // 2 + 1

    # Every logic gate has a contact in its own slot, and the contacts of a net are joined in met1 on its own
    # track, since interleaved gates leave no room for poly straps and the 1.22 um stack pfets none above them.
    pads = {
        "SLP": (2, "low", "p"),
        "SLPB": (1, "low", "n"),
        "A": [(first, "low", "p"), (first + (2 if kind == "xor" else 4), "low", "p")],
        "B": [(first + 1, "low", "n"), (first + 5, "low", "p"), (first + 6, "low", "p")],
        "AN": (first + (4 if kind == "xor" else 2), "low", "p"),
        "BN": (first + 3, "low", "p"),
    }
    joins = {"VVPWR": 2.775, "VVGND": 0.555, "Y": 1.295, "B": 2.035, "BN": 0.925}
    joins.update({"A": 0.925, "AN": 2.405} if kind == "xor" else {"A": 2.405, "AN": 0.925})
    return Recipe(
        name=name,
        p=sleep_p + [None] + logic_p,
        n=sleep_n + [None] + logic_n,
        pads=pads,
        joins=joins,
    )


def recipes():
    return [recipe("xor"), recipe("xnor")]
