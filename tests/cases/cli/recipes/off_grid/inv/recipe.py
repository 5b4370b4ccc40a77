"""inv_1 as in cells/inv, and an inv_2 whose nfet width is off the grid."""

from hushqa.draw.rowcell import Gate, Recipe


def inverter(name, nfet_width, sites=None):
    return Recipe(name=name, n=["VGND", Gate("A", "nfet_01v8", nfet_width), "Y"],
                  p=["VPWR", Gate("A", "pfet_01v8", 0.84), "Y"], pads={"A": (0, "low", "p")}, sites=sites)


def recipes():
    return [inverter("hushqa_hs__inv_1", 0.42), inverter("hushqa_hs__inv_2", 0.4225, sites=4)]
