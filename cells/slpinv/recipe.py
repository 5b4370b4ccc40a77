"""hushqa_hs__slpinv_1: the novel sleepy inverter."""

from hushqa.draw.rowcell import Gate, Recipe

# 0.68 um and 1.09 um keep the lvtn of the sleep fingers 0.19 um clear of the rail centre lines
N_SLEEP = Gate("SLPB", "nfet_01v8_lvt", 0.68)
P_SLEEP = Gate("SLP", "pfet_01v8_lvt", 1.09, 0.35)
HEADER_FINGERS = 16
FOOTER_FINGERS = 3

# The inverter is kept small because its gates are the load that the sleep devices must charge. The pfet
# is two fingers in the models' narrowest bin, which leak far less than one finger of the same drive.
INVERTER_N = Gate("A", "nfet_01v8", 0.42)
INVERTER_P = Gate("A", "pfet_01v8", 0.55)


def recipes():
    # The nfet fingers feed VVPWR from VPWR and the pfet fingers drain VVGND to VGND, both sized by the
    # swing study. The sleep gates of each row are joined in the channel.
    header = ["VVPWR"]
    for index in range(HEADER_FINGERS):
        header = ["VPWR" if index % 2 == 0 else "VVPWR", N_SLEEP] + header
    footer = ["VVGND"]
    for index in range(FOOTER_FINGERS):
        footer += [P_SLEEP, "VGND" if index % 2 == 0 else "VVGND"]
    inverter_slot = HEADER_FINGERS

    # The inverter nfet stands under the second pfet finger, so its VVGND column lies under the pfets'
    # outer VVPWR. VVPWR is therefore joined in met1 above the channel and VVGND below it, and a break in
    # the p row keeps that VVPWR off the footer's diffusion.
    return [Recipe(
        name="hushqa_hs__slpinv_1",
        n=header + [None, "Y", INVERTER_N, "VVGND", None] + [None] * len(footer),
        p=[None] * (len(header) - 1) + ["VVPWR", INVERTER_P, "Y", INVERTER_P, "VVPWR", None] + footer,
        pads={"SLPB": (2, "low", "n"), "A": (inverter_slot, "low", "p"),
              "SLP": (inverter_slot + 3 + FOOTER_FINGERS // 2, "low", "p")},
        channel_straps=("SLPB", "SLP", "A"),
        joins={"VVPWR": 2.775, "VVGND": 0.555},
    )]
