"""Readings of one transient: threshold crossings, delays and slews, charges and energies."""

import bisect

from hushqa.char import CharError


class Wave:
    def __init__(self, columns, what):
        self.what = what
        self.time = columns["time"]
        self.columns = columns
        for earlier, later in zip(self.time, self.time[1:]):
            if later < earlier:
                raise CharError(f"{what}: time runs backwards at {later:.6g} s")

    def __getitem__(self, name):
        try:
            return self.columns[name]
        except KeyError:
            raise CharError(f"{self.what}: no vector {name}") from None

    def at(self, name, moment):
        """The vector's value at a moment, linear between time points."""
        values, time = self[name], self.time
        # wrdata prints nine digits, so the last point may fall a hair short of the run's end
        slack = 1e-7 * (time[-1] - time[0])
        if not time[0] - slack <= moment <= time[-1] + slack:
            raise CharError(f"{self.what}: {moment:.6g} s lies outside the run")
        moment = min(max(moment, time[0]), time[-1])
        right = min(max(bisect.bisect_left(time, moment), 1), len(time) - 1)
        left = right - 1
        span = time[right] - time[left]
        if span <= 0:
            return values[right]
        return values[left] + (values[right] - values[left]) * (moment - time[left]) / span

    def crossings(self, name, level, rising, start=None):
        """Moments after start when the vector passes level in the given direction."""
        values, time, found = self[name], self.time, []
        begin = 0 if start is None else max(bisect.bisect_left(time, start) - 1, 0)
        for index in range(begin, len(time) - 1):
            before, after = values[index] - level, values[index + 1] - level
            if (rising and before < 0 <= after) or (not rising and before > 0 >= after):
                moment = time[index] + (time[index + 1] - time[index]) * before / (before - after)
                if start is None or moment >= start:
                    found.append(moment)
        return found

    def integral(self, name, start, end, scale=1.0):
        """The area under the vector from start to end, by trapezoids."""
        time, values = self.time, self[name]
        points = [(start, self.at(name, start))]
        points += [(moment, value) for moment, value in zip(time, values) if start < moment < end]
        points.append((end, self.at(name, end)))
        return scale * sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


def edge(wave, pin, rising, levels, after):
    """(the last crossing of the middle level, the time between the outer levels) of a pin's edge.

    levels are (lower, middle, upper) in volts. Every one of them must be crossed after `after`, and the pin must
    end beyond the far one; otherwise the edge fails with how far the pin got.
    """
    lower, middle, upper = levels
    far = upper if rising else lower
    values = [value for moment, value in zip(wave.time, wave[pin]) if moment >= after]
    reached = max(values, default=wave.at(pin, after)) if rising else min(values, default=wave.at(pin, after))
    stops = wave.at(pin, wave.time[-1])
    crossed = {level: wave.crossings(pin, level, rising, after) for level in levels}
    if not all(crossed.values()) or (stops < far if rising else stops > far):
        sense = "rise" if rising else "fall"
        raise CharError(f"{wave.what}: {pin} does not {sense} through {far:.6g} V; it reaches {reached:.6g} V and "
                        f"ends at {stops:.6g} V")
    mid = crossed[middle][-1]
    # the outer crossings are the ones around the middle one
    near = [moment for moment in crossed[lower if rising else upper] if moment <= mid]
    beyond = [moment for moment in crossed[far] if moment >= mid]
    if not near or not beyond:
        raise CharError(f"{wave.what}: {pin} crosses {middle:.6g} V outside its slew thresholds")
    return mid, beyond[0] - near[-1]


def supply_power(wave, supplies, moment):
    """What the sources at nonzero volts deliver at a moment, in watts."""
    return sum(-volts * wave.at(current, moment) for current, volts in supplies.items() if volts)


def supply_energy(wave, supplies, start, end):
    """What the sources at nonzero volts deliver from start to end, in joules."""
    return sum(-volts * wave.integral(current, start, end) for current, volts in supplies.items() if volts)


def slowest(delays):
    """The side state with the longest delay, given {state: delay}; the first such in case of a tie."""
    if not delays:
        raise CharError("no side state to choose from")
    best = None
    for state, delay in delays.items():
        if delay != delay:
            raise CharError(f"side state {state} has no delay")
        if best is None or delay > delays[best]:
            best = state
    return best
