"""A recipe that fails as it is loaded: Gate is misspelt."""

from hushqa.draw.rowcell import Gate, Recipe


def recipes():
    return [Recipe(name="hushqa_hs__inv_1", n=["VGND", Gate("A", "nfet_01v8", 0.42), "Y"],
                   p=["VPWR", Gat("A", "pfet_01v8", 0.84), "Y"], pads={"A": (0, "low", "p")})]  # noqa: F821
