"""hushqa_hs__srinv_1 schematic and its mode benches for the studies."""

from __future__ import annotations

from dataclasses import dataclass, fields

from studylib import RAMP_PS, Corner, Device, ramp_source

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
PFET_HVT = "sky130_fd_pr__pfet_01v8_hvt"
LOADS = 4

# (SLP, SLPB) of each mode
MODES = {
    "active": (0, 1),
    "deep_sleep": (1, 0),
    "retain1": (0, 0),
    "retain0": (1, 1),
}


@dataclass(frozen=True)
class Sizing:
    logic_n: Device
    logic_p: Device
    head_p: Device
    head_n: Device
    foot_n: Device
    foot_p: Device

    @property
    def devices(self) -> list[tuple[str, Device]]:
        return [(field.name, getattr(self, field.name)) for field in fields(self)]

    @property
    def cost(self) -> float:
        return sum(device.cost for _, device in self.devices)

    @property
    def fingers(self) -> int:
        return sum(device.fingers for _, device in self.devices)

    @property
    def label(self) -> str:
        parts = []
        for name, device in self.devices:
            tag = "h" if device.model == PFET_HVT else ""
            if abs(device.length - 0.15) > 1e-9:
                tag += f"l{round(device.length * 100)}"
            parts.append(f"{name.replace('_', '')}{device.fingers}x{round(device.width * 100)}{tag}")
        return "_".join(parts)


# the pick of srinv_sizing.py, used by the other studies
CHOSEN = Sizing(
    logic_n=Device(NFET, 1, 0.42),
    logic_p=Device(PFET, 1, 0.83),
    head_p=Device(PFET, 2, 1.13),
    head_n=Device(NFET, 1, 0.42),
    foot_n=Device(NFET, 1, 0.42),
    foot_p=Device(PFET_HVT, 1, 1.09, 0.25),
)


def cell_lines(sizing: Sizing, name: str = "srinv_1") -> list[str]:
    return [
        f".subckt {name} A SLP SLPB Y VPWR VGND VPB VNB",
        *sizing.logic_p.lines("inv_p", "Y", "A", "VVPWR", "VPB"),
        *sizing.logic_n.lines("inv_n", "Y", "A", "VVGND", "VNB"),
        *sizing.head_p.lines("head_p", "VVPWR", "SLP", "VPWR", "VPB"),
        *sizing.head_n.lines("head_n", "VPWR", "SLPB", "VVPWR", "VNB"),
        *sizing.foot_n.lines("foot_n", "VVGND", "SLPB", "VGND", "VNB"),
        *sizing.foot_p.lines("foot_p", "VGND", "SLP", "VVGND", "VPB"),
        ".ends",
    ]


def level_points(changes: list[tuple[float, int]], vdd: float) -> list[tuple[float, float]]:
    """(time in ns, logic level) changes to (time in ns, volts) ramp steps."""
    return [(time, vdd * level) for time, level in changes]


def middle_ns(time_ns: float) -> float:
    return time_ns + 0.5 * RAMP_PS / 1000


def bench_lines(corner: Corner, a_changes, slp_changes, slpb_changes, extra: list[str] | None = None,
                name: str = "srinv_1") -> list[str]:
    vdd = corner.vdd
    return [
        f"Vpwr vpwr 0 {vdd:g}",
        ramp_source("a", "a", level_points(a_changes, vdd)),
        ramp_source("slp", "slp", level_points(slp_changes, vdd)),
        ramp_source("slpb", "slpb", level_points(slpb_changes, vdd)),
        "Vload_slp load_slp 0 0",
        f"Vload_slpb load_slpb 0 {vdd:g}",
        "",
        f"Xdut a slp slpb y vpwr 0 vpwr 0 {name}",
        *(
            f"Xload{index} y load_slp load_slpb out{index} vpwr 0 vpwr 0 {name}"
            for index in range(1, LOADS + 1)
        ),
        *(extra or []),
    ]
