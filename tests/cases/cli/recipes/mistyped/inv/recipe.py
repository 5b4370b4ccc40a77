"""inv_1 as in cells/inv, and an inv_2 whose pfet width is a string."""

from hushqa.draw.rowcell import Gate, Recipe


def inverter(name, pfet_width, sites=None):
    return Recipe(name=name, n=["VGND", Gate("A", "nfet_01v8", 0.42), "Y"],
                  p=["VPWR", Gate("A", "pfet_01v8", pfet_width), "Y"], pads={"A": (0, "low", "p")}, sites=sites)


def recipes():
    return [inverter("hushqa_hs__inv_1", 0.84), inverter("hushqa_hs__inv_2", "0.84", sites=4)]
