"""One cell at one corner in one ngspice session: the trials and what is read from each."""

from dataclasses import dataclass

from hushqa.char import CharError, arcs, ngspice, waves

# Edges that only lead up to a measured one are sharp, 50 ps between the slew thresholds.
LEAD_SLEW = 50e-12
LEAD_AT = 0.1e-9
# A disabled output is pulled to the other rail through 1 kohm from this share of the settling time after
# the disabling edge until this share before the enabling one, so that nothing but the cell moves it then.
PULL_SIEMENS = 1e-3
PULL_START = 0.1
PULL_RELEASE = 0.02
# Outputs held or driven by the fixture see 1 ohm, which moves them by microvolts.
HOLD_SIEMENS = 1.0
# The disable delay ends when the cell's current into a held output falls to half its value before the edge.
# The middle of the fall is used, as for delays, because a tenth lands on the slow tail of the virtual rail's
# charging and jumps by a sixth of the delay between neighbouring slews.
CUTOFF = 0.5
# longest time step; ngspice's error control shortens it about every edge
LONGEST_STEP = 20e-12
OPTIONS = ".option klu method=gear reltol=1e-4 chgtol=1e-16"
LEAKAGE_GMIN = 1e-18
# Newton iterations of an operating point before ngspice turns to stepping. At gmin 1e-18 a cell in deep sleep
# has nodes that only leakage holds, and the default of 100 sends some of them to the transient fallback.
OP_ITERATIONS = 500
TRANSIENT_GMIN = 1e-12
# A cell without a stated step settles until the supply current at each end of an edge's window moves by no
# more than this share of its peak, so that no tail of the leading edge is counted as energy of the measured one.
SETTLED = 1e-3
SETTLE_DOUBLINGS = 4


@dataclass(frozen=True)
class Thresholds:
    """Shares of the supply: delays from input to output middle, slews between lower and upper."""
    input: float
    output: float
    lower: float
    upper: float
    derate: float = 1.0

    def ramp(self, slew):
        """How long a straight ramp lasts whose slew, between the thresholds, is slew."""
        return slew * self.derate / (self.upper - self.lower)


@dataclass(frozen=True)
class Trial:
    kind: str         # edge, enable, disable, entry or drive
    start: tuple      # the vector at the operating point
    lead: tuple       # after the sharp leading edges
    final: tuple      # after the measured edges
    slew: float
    load: float
    level: int = 0    # drive: the rail that the output starts at


def node(pin):
    return pin.lower()


def deck(cell, ports, netlist, models, corner, supplies):
    """The session's deck: the cell, its supplies, one PWL source an input and a fixture an output."""
    lines = [f"* hushqa char: {cell.name} at {corner.name}",
             f'.lib "{models}" {corner.process}',
             f'.include "{netlist}"',
             f".temp {corner.temp:g}",
             OPTIONS,
             f".param vdd={corner.vdd:g} load=0 t_lead={LEAD_AT:g} r_lead=1e-10 t_edge=1e-9 r_edge=1e-10",
             ".param pull_g=0 pull_v1=0 pull_v2=0 pull_first=0 pull_on=1e-11 pull_off=1"]
    for port, volts in supplies.items():
        lines.append(f"v{node(port)} {node(port)} 0 {volts:g}")
    for pin in cell.inputs:
        name = node(pin)
        lines.append(f".param {name}_v0=0 {name}_v1=0 {name}_v2=0")
        lines.append(f"v{name} {name} 0 pwl(0 {{{name}_v0}} {{t_lead}} {{{name}_v0}} {{t_lead+r_lead}} {{{name}_v1}} "
                     f"{{t_edge}} {{{name}_v1}} {{t_edge+r_edge}} {{{name}_v2}})")
    lines.append(f"xdut {' '.join(node(port) for port in ports)} {cell.name}")
    for pin in cell.outputs:
        name = node(pin)
        lines += [f"vsense_{name} {name} {name}_load 0",
                  f"cload_{name} {name}_load 0 {{load}}",
                  f"vpullv_{name} pullv_{name} 0 pwl(0 {{pull_v1}} {{t_edge}} {{pull_v1}} {{t_edge+r_edge}} "
                  f"{{pull_v2}})",
                  f"vpullon_{name} pullon_{name} 0 pwl(0 {{pull_first}} {{pull_on}} {{pull_first}} {{pull_on+1e-11}} 1 "
                  f"{{pull_off}} 1 {{pull_off+1e-11}} 0)",
                  f"bpull_{name} {name}_load 0 i={{pull_g}}*v(pullon_{name})*(v({name}_load)-v(pullv_{name}))"]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", ".endc", ".end", ""]
    return "\n".join(lines)


class CellSession:
    """Runs trials of one cell at one corner, each once, and keeps what each gave."""

    def __init__(self, session, cell, corner, supplies, thresholds, settle, fixed=False):
        self.session = session
        self.cell = cell
        self.corner = corner
        self.vdd = corner.vdd
        self.supplies = supplies
        self.thresholds = thresholds
        self.settle = settle
        self.fixed = fixed
        self.results = {}
        self.standing_power = {}
        self.transients = 0
        self.operating_points = 0
        self.vectors = ["time", *(f"v({node(pin)})" for pin in cell.inputs + cell.outputs),
                        *(f"i(v{node(pin)})" for pin in cell.inputs),
                        *(f"i(vsense_{node(pin)})" for pin in cell.outputs),
                        *(f"i(v{node(port)})" for port in supplies)]

    # timing of a trial

    def times(self, trial, settle):
        ramp = self.thresholds.ramp(trial.slew)
        lead = self.thresholds.ramp(LEAD_SLEW)
        edge = LEAD_AT + lead + settle
        return lead, edge, ramp, edge + ramp + settle

    def parameters(self, trial, settle):
        lead, edge, ramp, _ = self.times(trial, settle)
        values = {"load": trial.load, "t_lead": LEAD_AT, "r_lead": lead, "t_edge": edge, "r_edge": ramp,
                  "pull_g": 0.0, "pull_v1": 0.0, "pull_v2": 0.0, "pull_first": 1.0, "pull_on": LEAD_AT / 2,
                  "pull_off": 1.0}
        for stage, vector in (("v0", trial.start), ("v1", trial.lead), ("v2", trial.final)):
            for pin, level in vector:
                values[f"{node(pin)}_{stage}"] = level * self.vdd
        if trial.kind == "enable":
            other = 1 - self.cell.value(dict(trial.final))
            values |= {"pull_g": PULL_SIEMENS, "pull_v1": other * self.vdd, "pull_v2": other * self.vdd,
                       "pull_first": 0.0, "pull_on": LEAD_AT + lead + PULL_START * settle,
                       "pull_off": edge - PULL_RELEASE * settle}
        elif trial.kind == "disable":
            values |= {"pull_g": HOLD_SIEMENS, "pull_v1": self.vdd / 2, "pull_v2": self.vdd / 2}
        elif trial.kind == "drive":
            values |= {"pull_g": HOLD_SIEMENS, "pull_v1": trial.level * self.vdd,
                       "pull_v2": (1 - trial.level) * self.vdd}
        return values

    def describe(self, trial):
        levels = ", ".join(f"{pin}={level}" for pin, level in trial.final)
        return (f"{self.cell.name} at {self.corner.name}, {trial.kind} to {levels}, slew {trial.slew * 1e12:.4g} ps, "
                f"load {trial.load * 1e15:.4g} fF")

    # running

    def run(self, trial):
        if trial in self.results:
            return self.results[trial]
        what = self.describe(trial)
        settle = self.settle
        for _ in range(SETTLE_DOUBLINGS + 1):
            _, edge, _, end = self.times(trial, settle)
            values = sorted(self.parameters(trial, settle).items())
            commands = [f"alterparam {name}={value:.12g}" for name, value in values]
            commands += ["reset", f"tran {LONGEST_STEP / 10:.6g} {end:.12g} 0 {LONGEST_STEP:.6g}",
                         f"wrdata trial.txt {' '.join(self.vectors[1:])}", "destroy all"]
            self.session.command(commands, what)
            self.transients += 1
            wave = waves.Wave(ngspice.read_columns(self.session.folder / "trial.txt", self.vectors, what), what)
            driven = self.cell.value(dict(trial.final)) is not None
            if self.fixed or trial.kind not in ("edge", "enable", "entry") or self.settled(wave, edge, end, settle,
                                                                                         driven):
                break
            settle *= 2
        else:
            raise CharError(f"{what}: the supply current still moves by over {SETTLED:.1%} of its peak at the "
                            f"window's ends after {settle / 2 * 1e9:.4g} ns of settling")
        self.results[trial] = self.read(trial, wave, edge, end)
        return self.results[trial]

    def settled(self, wave, edge, end, settle, driven=True):
        """Whether the supply current is flat, beside its peak in the window, before the edge and at the end.

        Flat and not small, because a state may leak more than a thousandth of a slow edge's peak.
        """
        names = [f"i(v{node(port)})" for port, volts in self.supplies.items() if volts]

        def total(moment):
            return sum(wave.at(name, moment) for name in names)

        peak = max((abs(sum(wave[name][index] for name in names)) for index, moment in enumerate(wave.time)
                    if edge <= moment <= end), default=0.0)
        quarter = settle / 4
        drift = max(abs(total(moment) - total(moment - quarter)) for moment in (edge, end))
        if drift > SETTLED * peak:
            return False

        # A falling output discharges its load into VGND, which no powered supply sees, so a driven output
        # must be flat at the end as well. Before the edge an enabled output has just been let go by its pull,
        # and after an entry into deep sleep it floats.
        for pin in self.cell.outputs if driven else ():
            name = f"v({node(pin)})"
            if abs(wave.at(name, end) - wave.at(name, end - quarter)) > SETTLED * self.vdd:
                return False
        return True

    def read(self, trial, wave, edge, end):
        """What the trial is run for: edge times, charges and energies."""
        cell, vdd, found = self.cell, self.vdd, {}
        moved = [pin for (pin, old), (_, new) in zip(trial.lead, trial.final) if old != new]
        currents = {f"i(v{node(port)})": volts for port, volts in self.supplies.items()}

        # the 50 % moments of the moving inputs
        starts = {}
        for pin in moved:
            rising = dict(trial.final)[pin] == 1
            crossed = wave.crossings(f"v({node(pin)})", self.thresholds.input * vdd, rising, edge)
            if not crossed:
                raise CharError(f"{wave.what}: input {pin} does not cross its threshold")
            starts[pin] = crossed[0]
            found[f"charge:{pin}"] = -wave.integral(f"i(v{node(pin)})", edge, end)
        found["starts"] = starts

        # energy from the supplies, less the settled leakage of the states before and after, and less what
        # charges the load
        leaking = (self.standing(dict(trial.lead))[1] + self.standing(dict(trial.final))[1]) / 2
        found["energy"] = waves.supply_energy(wave, currents, edge, end) - leaking * (end - edge)

        for pin in cell.outputs:
            name = f"v({node(pin)})"
            if trial.kind in ("edge", "enable"):
                rising = cell.value(dict(trial.final)) == 1
                levels = tuple(share * vdd for share in (self.thresholds.lower, self.thresholds.output,
                                                         self.thresholds.upper))
                middle, slew = waves.edge(wave, name, rising, levels, edge)
                found["output"] = middle
                found["slew"] = slew / self.thresholds.derate
                swing = wave.at(name, end) - wave.at(name, edge)
                if swing > 0:
                    found["energy"] -= trial.load * vdd * swing
            elif trial.kind == "disable":
                current = f"i(vsense_{node(pin)})"
                before = wave.at(current, edge)
                if abs(before) < 1e-9:
                    raise CharError(f"{wave.what}: {pin} drives {before:.3g} A into the held output before the edge")
                # the last fall through the cut-off, since the sleep pins' own edges couple into the output
                level = CUTOFF * abs(before)
                values = wave[current]
                above = [index for index, moment in enumerate(wave.time)
                         if moment > edge and abs(values[index]) > level]
                if not above or above[-1] == len(values) - 1:
                    raise CharError(f"{wave.what}: the current into {pin} does not fall to {CUTOFF:.0%} of "
                                    f"{abs(before):.3g} A")
                index = above[-1]
                t0, t1 = wave.time[index], wave.time[index + 1]
                i0, i1 = abs(values[index]), abs(values[index + 1])
                found["output"] = t0 + (t1 - t0) * (i0 - level) / (i0 - i1)
            elif trial.kind == "drive":
                found[f"charge:{pin}"] = wave.integral(f"i(vsense_{node(pin)})", edge, end)
        return found

    def standing(self, vector):
        """(the power that every source gives, the power that the supplies give) in a settled input state.

        The first call runs every legal state at gmin 1e-18 and then puts gmin back for the transients.
        """
        if not self.standing_power:
            for legal in self.cell.vectors:
                self.standing_power[tuple(legal.items())] = self.operating_point(legal)
            self.session.command([f"option gmin={TRANSIENT_GMIN:g}"], "restoring gmin")
        try:
            return self.standing_power[tuple(vector.items())]
        except KeyError:
            raise CharError(f"{self.cell.name}: {arcs.conjunction(vector)} is not a legal state") from None

    def operating_point(self, vector):
        what = f"{self.cell.name} at {self.corner.name}, leakage when {arcs.conjunction(vector)}"
        commands = [f"alterparam {node(pin)}_{stage}={level * self.vdd:.12g}"
                    for pin, level in vector.items() for stage in ("v0", "v1", "v2")]
        commands += ["alterparam pull_g=0", "reset", f"option gmin={LEAKAGE_GMIN:g}", f"option itl1={OP_ITERATIONS}",
                     "op"]
        sources = [*(f"v{node(port)}" for port in self.supplies), *(f"v{node(pin)}" for pin in self.cell.inputs)]
        commands += [f"print {' '.join(f'i({source})' for source in sources)}", "destroy all"]
        printed = self.session.command(commands, what)
        self.operating_points += 1
        currents = ngspice.printed_values(printed, [f"i({source})" for source in sources], what)
        volts = {f"i(v{node(port)})": level for port, level in self.supplies.items()}
        supplies = sum(-volts[name] * currents[name] for name in volts)
        volts |= {f"i(v{node(pin)})": level * self.vdd for pin, level in vector.items()}
        return sum(-volts[name] * current for name, current in currents.items()), supplies
