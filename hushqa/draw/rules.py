"""Design rules of the sky130 front end that the primitives draw to, in um."""

from .layers import ROW

GRID = ROW["row"]["grid"]

DIFF_SPACE = 0.27
POLY_WIDTH = 0.15
POLY_SPACE = 0.21
POLY_ENDCAP = 0.13          # poly past diff
DIFF_PAST_POLY = 0.25       # source and drain past the gate
POLY_TO_DIFF = 0.075

LICON = 0.17
LICON_SPACE = 0.17
DIFF_ENC_LICON = 0.04
DIFF_ENC_LICON_END = 0.06   # on one of two opposite sides
POLY_ENC_LICON = 0.05
POLY_ENC_LICON_END = 0.08   # on two opposite sides
LICON_TO_GATE = 0.055
POLY_LICON_TO_DIFF = 0.19
POLY_LICON_TO_PSDM = 0.11
NPC_ENC_LICON = 0.1

LI_WIDTH = 0.17
LI_SPACE = 0.17
LI_ENC_LICON_END = 0.08     # on one of two adjacent sides
LI_MIN_AREA = 0.0561

MCON = 0.17
MCON_SPACE = 0.19
MET1_WIDTH = 0.14
MET1_SPACE = 0.14
MET1_ENC_MCON = 0.03
MET1_ENC_MCON_END = 0.06
MET1_MIN_AREA = 0.083

IMPLANT_ENC_DIFF = 0.125
NWELL_ENC_PDIFF = 0.18
NWELL_TO_NDIFF = 0.34
VT_ENC_GATE = 0.18
VT_WIDTH = 0.38
VT_SPACE = 0.38
