"""Device primitives: transistor stacks, contacts and well taps on the kit's layers."""

from dataclasses import dataclass
import math

from . import rules as r
from .canvas import DrawError, on_grid


@dataclass(frozen=True)
class Device:
    name: str
    polarity: str
    l_min: float
    vt_layer: str | None


DEVICES = {
    "nfet_01v8": Device("nfet_01v8", "n", 0.15, None),
    "nfet_01v8_lvt": Device("nfet_01v8_lvt", "n", 0.15, "lvtn"),
    "pfet_01v8": Device("pfet_01v8", "p", 0.15, None),
    "pfet_01v8_lvt": Device("pfet_01v8_lvt", "p", 0.35, "lvtn"),
    "pfet_01v8_hvt": Device("pfet_01v8_hvt", "p", 0.15, "hvtp"),
}

# Under areaid.sc the kit allows 0.36 um nfets, but the combined models start their bins at 0.42 um.
NFET_W_MIN_STANDARDC = 0.36
MODEL_W_MIN = 0.42
MODEL_L_MAX = 8.0
MODEL_W_MAX = 7.0


def device(name, w, l):
    """Look up a device and refuse a size that the kit can't draw or simulate."""
    if name not in DEVICES:
        raise DrawError(f"the kit has no device {name!r}")
    dev = DEVICES[name]
    try:
        w, l = on_grid(w), on_grid(l)
    except DrawError as error:
        raise DrawError(f"{name} W = {w} um, L = {l} um: {error}") from None
    if dev.polarity == "n" and w < NFET_W_MIN_STANDARDC:
        raise DrawError(f"{name} W = {w} um: an nfet under areaid.sc must be at least {NFET_W_MIN_STANDARDC} um wide")
    if w < MODEL_W_MIN or w > MODEL_W_MAX:
        raise DrawError(f"{name} W = {w} um has no model (W from {MODEL_W_MIN} to {MODEL_W_MAX} um)")
    if l < dev.l_min or l > MODEL_L_MAX:
        raise DrawError(f"{name} L = {l} um has no model (L from {dev.l_min} to {MODEL_L_MAX} um)")
    return dev


def licon_count(span):
    """Contacts that fit in a diffusion span of this height."""
    room = span - 2 * r.DIFF_ENC_LICON_END
    if room < r.LICON - 1e-9:
        raise DrawError(f"a {span:.3f} um diffusion holds no contact")
    return int(math.floor((room + r.LICON_SPACE) / (r.LICON + r.LICON_SPACE) + 1e-9))


def diff_contacts(canvas, x, y0, y1, li=True):
    """A column of licons centred at x in the diffusion from y0 to y1, with li1 over them."""
    count = licon_count(y1 - y0)
    pitch = r.LICON + r.LICON_SPACE
    used = count * r.LICON + (count - 1) * r.LICON_SPACE
    start = on_grid(round(((y0 + y1) / 2 - used / 2) / r.GRID) * r.GRID)
    half = r.LICON / 2
    for index in range(count):
        bottom = start + index * pitch
        canvas.rect("licon1", x - half, bottom, x + half, bottom + r.LICON)
    top = start + used
    if li:
        canvas.rect("li1", x - half, start - r.LI_ENC_LICON_END, x + half, top + r.LI_ENC_LICON_END)
    return start, top


def gate_pitch(l):
    """Least distance between two contact columns with a gate of length l between them."""
    return r.LICON + 2 * r.LICON_TO_GATE + l


def vt_box(x_gate, l, y0, y1):
    """The threshold implant over a gate from y0 to y1: the gate enclosure, at least the implant width."""
    half = max(l / 2 + r.VT_ENC_GATE, r.VT_WIDTH / 2)
    return [x_gate - half, y0 - r.VT_ENC_GATE, x_gate + half, y1 + r.VT_ENC_GATE]


def transistor(canvas, name, x_gate, y0, w, l, endcap_low=r.POLY_ENDCAP, endcap_high=r.POLY_ENDCAP):
    """The gate of one finger: poly across the diffusion and its threshold implant.

    The diffusion itself is drawn by the stack, so that fingers share it."""
    dev = device(name, w, l)
    half = l / 2
    canvas.rect("poly", x_gate - half, y0 - endcap_low, x_gate + half, y0 + w + endcap_high)
    if dev.vt_layer:
        canvas.rect(dev.vt_layer, *vt_box(x_gate, l, y0, y0 + w))
    return dev


def stack(canvas, x_terms, y0, w, gates):
    """A diffusion strip with contact columns at x_terms and gates between them.

    gates is a list of (device name, L) or None for each gap; None is not allowed inside a strip."""
    if len(gates) != len(x_terms) - 1:
        raise DrawError("a stack needs one gate between each pair of terminals")
    half = r.LICON / 2 + r.DIFF_ENC_LICON
    canvas.rect("diff", x_terms[0] - half, y0, x_terms[-1] + half, y0 + w)
    for x in x_terms:
        diff_contacts(canvas, x, y0, y0 + w)
    for (name, l), left, right in zip(gates, x_terms, x_terms[1:]):
        if right - left < gate_pitch(l) - 1e-9:
            raise DrawError(f"terminals {left} and {right} are too close for a gate of L = {l}")
        transistor(canvas, name, (left + right) / 2, y0, w, l)


def poly_contact(canvas, x, y_licon):
    """A poly pad with one licon whose lower edge is at y_licon, its npc and an li1 landing."""
    half = r.LICON / 2
    top = y_licon + r.LICON
    canvas.rect("licon1", x - half, y_licon, x + half, top)
    canvas.rect("poly", x - half - r.POLY_ENC_LICON_END, y_licon - r.POLY_ENC_LICON,
                x + half + r.POLY_ENC_LICON_END, top + r.POLY_ENC_LICON)
    canvas.rect("npc", x - half - r.NPC_ENC_LICON, y_licon - r.NPC_ENC_LICON,
                x + half + r.NPC_ENC_LICON, top + r.NPC_ENC_LICON)


def mcon(canvas, x, y, met1=True):
    """An mcon centred at (x, y), with a met1 landing that meets the area rule."""
    half = r.MCON / 2
    canvas.rect("mcon", x - half, y - half, x + half, y + half)
    if met1:
        canvas.rect("met1", x - half - r.MET1_ENC_MCON, y - half - r.MET1_ENC_MCON_END - 0.08,
                    x + half + r.MET1_ENC_MCON, y + half + r.MET1_ENC_MCON_END + 0.08)


def well_tap(canvas, polarity, x0, y0, x1, y1):
    """A tap diffusion with its implant and a contact column; p taps the substrate, n the nwell."""
    if polarity not in ("n", "p"):
        raise DrawError(f"a tap is n or p, not {polarity!r}")
    canvas.rect("tap", x0, y0, x1, y1)
    enc = r.IMPLANT_ENC_DIFF
    canvas.rect("nsdm" if polarity == "n" else "psdm", x0 - enc, y0 - enc, x1 + enc, y1 + enc)
    diff_contacts(canvas, on_grid((x0 + x1) / 2), y0, y1)
