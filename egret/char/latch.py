# ------------------------------------------------------------------------------
# latch.py         write arcs, constraints and held states of a latch
# ------------------------------------------------------------------------------

from egret.char.deck import pwl
from egret.char.measure import full_ramp, settle_time, supply_energy
from egret.char.ngspice import CharError

# ==============================================================================
# Conditions
# ==============================================================================

LOAD       = 10e-15      # on each output unless told (F)
SLEW       = 0.05e-9     # 20-80 % of the edges (s)
DATA_SLEW  = 0.01e-9     # slew of edges that set a state up (s)
PRESET     = 0.3e-9      # G falls here after the op has written the old value
CHANGE     = 0.6e-9      # D moves to the new value while G is low
OPEN       = 1.5e-9      # G rises for a write
CLOSE      = 2.5e-9      # G falls in the setup and hold runs
EARLY      = 2.0e-9      # D ahead of G falling for the reference D-to-Q delay
AFTER      = 3.0e-9      # time left for the outputs after the last edge
STEP       = 1e-12
TMAX       = 5e-12
HELD       = 0.1         # share of the supply an output may stray from its level
PUSHOUT    = 0.10        # D-to-Q push-out that still counts as a setup pass
RESOLUTION = 1e-12
ROUNDS     = 40

WIDTH_BRACKET = (None, 1.5e-9)       # failing and passing G width, None for one ramp
SETUP_BRACKET = (-0.2e-9, 1.0e-9)
HOLD_BRACKET  = (-1.0e-9, 0.6e-9)


class TimingError(CharError):
    pass


def edges(start, changes, vdd, full):
    """PWL points of a signal that starts at level start (0 or 1) and steps to
    each level at each time (s, the 50 % point of a straight ramp)."""
    points = [0.0, start * vdd]
    level = start
    for moment, new in sorted(changes):
        if new == level:
            continue
        begin = moment - full / 2
        if begin <= points[-2]:
            raise TimingError(f"an edge at {moment:.4g} s overlaps the one before")
        points += [begin, level * vdd, begin + full, new * vdd]
        level = new
    return points


def bisect(passes, failing, passing, resolution=RESOLUTION, rounds=ROUNDS):
    """Least passing value between a failing and a passing end, to within
    resolution; failing may lie above or below passing. The passing end of
    the final bracket is returned."""
    if not passes(passing):
        raise TimingError(f"the passing end {passing:.4g} of the bracket fails")
    if passes(failing):
        raise TimingError(f"the failing end {failing:.4g} of the bracket passes")
    for _ in range(rounds):
        if abs(passing - failing) <= resolution:
            return passing
        middle = (failing + passing) / 2
        if passes(middle):
            passing = middle
        else:
            failing = middle
    raise TimingError(f"the bracket is still {abs(passing - failing):.3g} wide after {rounds} rounds")


# ==============================================================================
# Runs
# ==============================================================================

class Latch:
    """A latch with data pin D, enable G (transparent while high) and
    outputs Q and QN, alone in an egret.char bench and session."""

    def __init__(self, session, bench, slew=SLEW, load=LOAD, data_slew=None):
        self.session = session
        self.bench = bench
        self.vdd = bench.corner.vdd
        self.g_full = full_ramp(slew)
        self.d_full = full_ramp(slew if data_slew is None else data_slew)
        self.load = load
        for port in ("Q", "QN"):
            session.alter(bench.load(0, port), load)

    def run(self, d_start, d_changes, g_changes, end, currents=False):
        """G starts high, so the operating point writes d_start."""
        bench, session = self.bench, self.session
        session.alter(f"@{bench.source(0, 'D')}[pwl]", pwl(edges(d_start, d_changes, self.vdd, self.d_full), end))
        session.alter(f"@{bench.source(0, 'G')}[pwl]", pwl(edges(1, g_changes, self.vdd, self.g_full), end))
        session.tran(STEP, end, 0, TMAX)
        vectors = ["v(d)", "v(g)", "v(q)", "v(qn)"]
        if currents:
            vectors += [f"i({bench.source(0, 'G')})"] + [f"i(v{port.lower()})" for port in bench.supplies]
        return session.wave(vectors)

    def holds(self, wave, value, start):
        """Q at value and QN at its complement from start to the end."""
        mask = wave.time >= start
        for name, level in (("v(q)", value), ("v(qn)", 1 - value)):
            stray = abs(wave[name][mask] - level * self.vdd).max()
            if stray > HELD * self.vdd:
                return False
        return True

    def ends_at(self, wave, value):
        return self.holds(wave, value, wave.time[-1])

    def crossing(self, wave, name, rising, after):
        moment = wave.cross(name, self.vdd / 2, rising, after)
        if moment is None:
            raise TimingError(f"{name} never went {'up' if rising else 'down'} after {after:.4g} s")
        return moment

    # ---- figures -------------------------------------------------------------

    def delays(self, value):
        """G-to-Q and G-to-QN of a write of value, then D-to-Q and D-to-QN of
        the opposite value while G stays high."""
        toggle = OPEN + 2e-9
        end = toggle + AFTER
        wave = self.run(1 - value, [(CHANGE, value), (toggle, 1 - value)], [(PRESET, 0), (OPEN, 1)], end)
        rising = bool(value)
        found = {"g_to_q": self.crossing(wave, "v(q)", rising, OPEN - self.g_full) - OPEN,
                 "g_to_qn": self.crossing(wave, "v(qn)", not rising, OPEN - self.g_full) - OPEN,
                 "d_to_q": self.crossing(wave, "v(q)", not rising, toggle - self.d_full) - toggle,
                 "d_to_qn": self.crossing(wave, "v(qn)", rising, toggle - self.d_full) - toggle}
        if not self.ends_at(wave, 1 - value):
            raise TimingError(f"the latch did not follow D back to {1 - value}")
        return found

    def write_edge(self, value, leak):
        """Delay and slew of Q and QN when G opens on a write of value, the
        energy of that edge less leakage and the rising output's C V^2, and
        the charge into G over its rise and its fall. The times follow the
        G slew and the load, so that no edge overlaps another."""
        settle = AFTER + settle_time(self.load, self.vdd)
        preset = self.g_full / 2 + 0.1e-9
        change = preset + self.g_full / 2 + 0.2e-9
        open_ = change + self.g_full / 2 + 0.2e-9
        close = open_ + self.g_full + settle
        end = close + self.g_full + settle
        wave = self.run(1 - value, [(change, value)], [(preset, 0), (open_, 1), (close, 0)], end, currents=True)
        found = {}
        for port, level in (("Q", value), ("QN", 1 - value)):
            name = f"v({port.lower()})"
            rising = bool(level)
            moment = self.crossing(wave, name, rising, open_ - self.g_full)
            slew = wave.slew(name, self.vdd, rising, open_ - self.g_full)
            if slew is None:
                raise TimingError(f"{port} has no full edge after G opened")
            found[port] = (moment - open_, slew)
        if not self.ends_at(wave, value):
            raise TimingError(f"the latch did not keep {value} after G closed")
        start, stop = open_ - self.g_full / 2, close - self.g_full / 2
        found["energy"] = (supply_energy(wave, self.bench, start, stop) - leak * (stop - start)
                           - self.load * self.vdd ** 2)
        source = f"i({self.bench.source(0, 'G')})"
        found["charge_rise"] = abs(wave.charge(source, start, stop))
        found["charge_fall"] = abs(wave.charge(source, stop, end))
        return found

    def writes(self, value, width):
        close = OPEN + width
        wave = self.run(1 - value, [(CHANGE, value)], [(PRESET, 0), (OPEN, 1), (close, 0)], close + AFTER)
        return self.ends_at(wave, value)

    def least_width(self, value):
        failing = WIDTH_BRACKET[0] if WIDTH_BRACKET[0] is not None else self.g_full + 2e-12
        return bisect(lambda width: self.writes(value, width), failing, WIDTH_BRACKET[1])

    def setup_delay(self, value, setup):
        """D-to-Q of value with D ahead of G falling by setup, or None if the
        latch does not keep it."""
        change = CLOSE - setup
        wave = self.run(1 - value, [(change, value)], [(CLOSE, 0)], CLOSE + AFTER)
        if not self.ends_at(wave, value):
            return None
        moment = wave.cross("v(q)", self.vdd / 2, bool(value), change - self.d_full)
        return None if moment is None else moment - change

    def setup(self, value):
        reference = self.setup_delay(value, EARLY)
        if reference is None:
            raise TimingError(f"the latch does not take {value} with D {EARLY:.3g} s ahead of G")

        def passes(setup):
            delay = self.setup_delay(value, setup)
            return delay is not None and delay <= (1 + PUSHOUT) * reference

        return bisect(passes, *SETUP_BRACKET)

    def keeps(self, value, hold):
        """The latch keeps value when D leaves it hold after G falls."""
        change = CLOSE + hold
        wave = self.run(value, [(change, 1 - value)], [(CLOSE, 0)], max(CLOSE, change) + AFTER)
        return self.holds(wave, value, 0.0)

    def hold(self, value):
        return bisect(lambda hold: self.keeps(value, hold), *HOLD_BRACKET)


# ==============================================================================
# Tables
# ==============================================================================

def write_tables(session, bench, slews, loads, leak):
    """G-to-Q and G-to-QN tables (ns, pJ) on a grid of G slews (ns) and loads
    (pF), and the charge into G at the middle of the grid (C)."""
    names = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")
    tables = {port: {name: [[0.0] * len(loads) for _ in slews] for name in names} for port in ("Q", "QN")}
    charges = {}
    middle = (len(slews) // 2, len(loads) // 2)
    for row, slew in enumerate(slews):
        for column, load in enumerate(loads):
            latch = Latch(session, bench, slew * 1e-9, load * 1e-12, DATA_SLEW)
            for value in (1, 0):
                found = latch.write_edge(value, leak)
                for port, level in (("Q", value), ("QN", 1 - value)):
                    sense = "rise" if level else "fall"
                    delay, transition = found[port]
                    tables[port][f"cell_{sense}"][row][column] = delay * 1e9
                    tables[port][f"{sense}_transition"][row][column] = transition * 1e9
                    # one edge moves both outputs, so its energy is split evenly
                    tables[port][f"{sense}_power"][row][column] = found["energy"] / 2 * 1e12
                if (row, column) == middle:
                    charges.setdefault("rise", []).append(found["charge_rise"])
                    charges.setdefault("fall", []).append(found["charge_fall"])
    return tables, {edge: sum(values) / len(values) for edge, values in charges.items()}
