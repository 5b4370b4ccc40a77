"""Two plain inverters, one of them padded to four sites."""

from hushqa.draw.rowcell import Gate, Recipe


def inverter(name, sites=None):
    return Recipe(name=name, n=["VGND", Gate("A", "nfet_01v8", 0.42), "Y"],
                  p=["VPWR", Gate("A", "pfet_01v8", 0.84), "Y"], pads={"A": (0, "low", "p")}, sites=sites)


def recipes():
    return [inverter("hushqa_hs__inv_1"), inverter("hushqa_hs__inv_2", sites=4)]
