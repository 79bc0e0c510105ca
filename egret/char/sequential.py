# ------------------------------------------------------------------------------
# sequential.py    clocked arcs, constraints and held states of a flip-flop
# ------------------------------------------------------------------------------

import itertools

from egret.char.deck import Bench, ramp, pwl
from egret.char.measure import STEP, full_ramp, settle_time, state_text, supply_energy
from egret.char.ngspice import CharError
from egret.char.search import Bracket

EDGE = 0.1e-9          # the clock falls and inputs move to the test state (s)
LOW = 2.5e-9           # clock low time before the test edge (s)
PHASE = 1.5e-9         # clock high time before a fall (s)
TMAX = 50e-12          # largest time step (s); PWL corners set the small ones
DATA_SLEW = 0.01e-9    # slew of inputs that move long before the edge (s)
RESOLUTION = 2e-12     # constraint bracket (s)
ROUNDS = 12
COARSE = 50e-12        # bracket to which every decisive state is first narrowed (s)
COPIES = 2


class Flop:
    """A rising-edge flip-flop: its clock, its constrained inputs, its two
    outputs (state and complement), its next-state function and the inner
    nodes that hold its state."""

    def __init__(self, cell, netlist, corner, clock, inputs, outputs, function, held):
        self.cell = cell
        self.netlist = netlist
        self.corner = corner
        self.clock = clock
        self.inputs = list(inputs)
        self.outputs = list(outputs)
        self.function = function
        self.held = held
        self.vdd = corner.vdd

    def bench(self, copies=1):
        return Bench(self.cell, self.netlist, self.corner, [self.clock] + self.inputs,
                     self.outputs, copies)

    def states(self):
        for bits in itertools.product((0, 1), repeat=len(self.inputs)):
            yield dict(zip(self.inputs, bits))

    def next(self, state):
        return int(bool(self.function(state)))


# ==============================================================================
# One capture
# ==============================================================================


class Capture:
    """One test edge on a flop whose stored value and evaluated comparator are
    set at the operating point (store()) with the clock high. The clock then
    falls and stays low for LOW before the test edge, as after a clock cycle,
    so no preset edge is simulated.

    Inputs start at 'before' and move to 'after' as the clock falls, or at the
    given times (s, from the test edge's midpoint) for constrained pins, with
    the data slew. With fall, the clock falls again after the outputs settle,
    for the precharge energy."""

    def __init__(self, flop, clock_slew, load, fall=False, data_slew=DATA_SLEW):
        self.flop = flop
        self.full = full_ramp(clock_slew)
        self.data = full_ramp(data_slew)
        self.load = load
        self.change = EDGE
        self.test = EDGE + self.full + LOW
        self.middle = self.test + self.full / 2
        self.settle = self.test + self.full + settle_time(load, flop.vdd) + 1.5e-9
        self.fall = self.settle if fall else None
        self.end = self.settle + (self.full + PHASE if fall else 0.0)

    def clock(self):
        vdd = self.flop.vdd
        points = [0, vdd] + ramp(EDGE, vdd, 0, self.full) + ramp(self.test, 0, vdd, self.full)
        if self.fall is not None:
            points += ramp(self.fall, vdd, 0, self.full)
        return pwl(points, self.end)

    def edge(self, moment):
        """Start of a data ramp whose midpoint lies 'moment' after the test
        edge's midpoint; it must follow the clock's fall."""
        start = self.middle + moment - self.data / 2
        if start <= EDGE + self.full:
            raise CharError(f"an input edge at {start:.4g} s would move before the clock fell")
        return start

    def input(self, before, after, moment=None):
        """PWL of one input: 'before' at the operating point, then 'after'."""
        vdd = self.flop.vdd
        if before == after:
            return pwl([0, vdd * before], self.end)
        start = self.change if moment is None else self.edge(moment)
        return pwl([0, vdd * before] + ramp(start, vdd * before, vdd * after, self.data), self.end)

    def apply(self, session, bench, copy, before, after, moves=None):
        vdd = self.flop.vdd
        session.alter(f"@{bench.source(copy, self.flop.clock)}[pwl]", self.clock())
        for pin in self.flop.inputs:
            moment = (moves or {}).get(pin)
            if isinstance(moment, tuple):
                # hold: the pin takes the captured level as the clock falls and leaves it after the edge
                level, leave = moment
                points = [0, vdd * before[pin]]
                if before[pin] != level:
                    points += ramp(self.change, vdd * before[pin], vdd * level, self.data)
                points += ramp(self.edge(leave), vdd * level, vdd * (1 - level), self.data)
                session.alter(f"@{bench.source(copy, pin)}[pwl]", pwl(points, self.end))
            else:
                session.alter(f"@{bench.source(copy, pin)}[pwl]", self.input(before[pin], after[pin], moment))
        for port in self.flop.outputs:
            session.alter(bench.load(copy, port), self.load)

    def judge(self, wave, bench, copy, expected):
        """Clock-to-Q of each output (s) and its slew, or None where the
        output is wrong, glitches or has not settled."""
        vdd = self.flop.vdd
        results = {}
        for port, level in zip(self.flop.outputs, (expected, 1 - expected)):
            vector = f"v({bench.node(copy, port)})"
            before = wave.at(vector, self.test)
            if abs(before - vdd * (1 - level)) > 0.1 * vdd:
                raise CharError(f"{self.flop.cell} {port} held {before:.3g} V before the test edge")
            rising = level == 1
            moment = wave.cross(vector, vdd / 2, rising, self.test)
            if moment is None or abs(wave.at(vector, self.settle) - vdd * level) > 0.1 * vdd:
                return None
            if wave.cross(vector, vdd / 2, not rising, moment, self.settle) is not None:
                return None
            slew = wave.slew(vector, vdd, rising, self.test)
            results[port] = (moment - self.middle, slew)
        return results


def store(session, flop, values, clock=1):
    """Stored value of each copy at the operating point, through the
    parameters of the deck's initial conditions."""
    lines = []
    for copy, value in enumerate(values):
        for node, level in flop.held(value, clock).items():
            lines.append(f"alterparam hold_{node}_{copy}={flop.vdd * level:.6g}")
    session.command("\n".join(lines) + "\nreset")


def initial_conditions(flop, copies):
    """Deck lines that let store() pick each copy's stored value. They are .ic
    lines, which hold the nets through the operating point that starts a
    transient; a .nodeset there can still settle on the latch's metastable
    point (ff)."""
    nodes = list(flop.held(0))
    lines = [".param " + " ".join(f"hold_{node}_{copy}=0" for copy in range(copies) for node in nodes)]
    for copy in range(copies):
        lines.append(".ic " + " ".join(f"v(x{copy}.{node})={{hold_{node}_{copy}}}" for node in nodes))
    return "\n".join(lines)


def vectors(flop, bench, copies, currents=False):
    names = [f"v({bench.node(copy, port)})" for copy in range(copies) for port in flop.outputs]
    if currents:
        names += [f"i({bench.source(0, pin)})" for pin in [flop.clock] + flop.inputs]
        names += [f"i(v{port.lower()})" for port in bench.supplies]
    return names


# ==============================================================================
# Survey of side states
# ==============================================================================


def preset_for(flop, state):
    """A state whose next value is the complement of the given state's."""
    target = 1 - flop.next(state)
    for candidate in flop.states():
        if flop.next(candidate) == target:
            return candidate
    raise CharError(f"{flop.cell} never stores {target}")


def capture(session, flop, clock_slew, load, before, after, fall=False, data_slew=DATA_SLEW):
    """One test edge on one copy storing next(before); returns the judged
    outputs, the capture and the wave."""
    bench = flop.bench()
    run = Capture(flop, clock_slew, load, fall, data_slew)
    store(session, flop, [flop.next(before)])
    run.apply(session, bench, 0, before, after)
    session.tran(STEP, run.end, 0, TMAX)
    wave = session.wave(vectors(flop, bench, 1, currents=True))
    if flop.next(before) == flop.next(after):
        return None, run, wave, bench
    return run.judge(wave, bench, 0, flop.next(after)), run, wave, bench


def survey(session, flop, clock_slew, load):
    """Clock-to-Q and slew of both outputs for every state, each stored over
    its complement."""
    found = {}
    for state in flop.states():
        result, _, _, _ = capture(session, flop, clock_slew, load, preset_for(flop, state), state)
        if result is None:
            raise CharError(f"{flop.cell} did not store {state_text(state)} at the survey point")
        found[tuple(state.items())] = result
    return found


def slowest(flop, found, port, value, index):
    """State with the largest delay (index 0) or slew (index 1) of the output
    when the flop stores value; ties keep the first state."""
    states = [key for key in found if flop.next(dict(key)) == value]
    return max(states, key=lambda key: found[key][port][index])


# ==============================================================================
# Clocked tables
# ==============================================================================


def clocked(session, flop, slews, loads, candidates, leak):
    """Delay, slew and energy tables of each output from the clock, and the
    clock pin's own energy and capacitance.

    Each grid point takes the largest delay and slew over the candidate states
    of each stored value. An output's energy is the supplies' over the test
    edge, less the same edge's energy when the state stores no change,
    leakage and the load's CV2; it is split evenly between the two outputs,
    which always switch together. The clock pin's energy is that of an edge
    with no change, the largest over the candidates."""
    vdd = flop.vdd
    names = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")
    tables = {port: {table: [[None] * len(loads) for _ in slews] for table in names} for port in flop.outputs}
    chosen = {port: {table: [[None] * len(loads) for _ in slews] for table in names[:4]} for port in flop.outputs}
    clock_power = {"rise": [], "fall": []}
    charges = {"rise": [], "fall": []}
    for row, slew in enumerate(slews):

        # edges that store no change
        quiet = {}
        edges = []
        for key in candidates:
            state = dict(key)
            _, run, wave, bench = capture(session, flop, slew * 1e-9, loads[0] * 1e-12, state, state, fall=True)
            fall = run.fall
            rise_energy = supply_energy(wave, bench, run.test, run.settle) - leak * (run.settle - run.test)
            fall_energy = supply_energy(wave, bench, fall, run.end) - leak * (run.end - fall)
            quiet[key] = rise_energy
            clock = f"i({bench.source(0, flop.clock)})"
            if row == len(slews) // 2:
                charges["rise"].append(abs(wave.charge(clock, run.test, run.settle)) / vdd * 1e12)
                charges["fall"].append(abs(wave.charge(clock, fall, run.end)) / vdd * 1e12)
            edges.append((rise_energy, fall_energy))
        clock_power["rise"].append(max(rise for rise, _ in edges) * 1e12)
        clock_power["fall"].append(max(fall for _, fall in edges) * 1e12)

        for column, load in enumerate(loads):
            energies = {0: [], 1: []}
            for key in candidates:
                state = dict(key)
                value = flop.next(state)
                result, run, wave, bench = capture(session, flop, slew * 1e-9, load * 1e-12,
                                                   preset_for(flop, state), state)
                if result is None:
                    raise CharError(f"{flop.cell} did not store {state_text(state)} at slew {slew} ns, load {load} pF")
                for port, level in zip(flop.outputs, (value, 1 - value)):
                    sense = "rise" if level else "fall"
                    for table, number in ((f"cell_{sense}", result[port][0]), (f"{sense}_transition", result[port][1])):
                        if tables[port][table][row][column] is None or number * 1e9 > tables[port][table][row][column]:
                            tables[port][table][row][column] = number * 1e9
                            chosen[port][table][row][column] = state_text(state)
                energy = supply_energy(wave, bench, run.test, run.settle) - leak * (run.settle - run.test)
                energy -= quiet[key] + load * 1e-12 * vdd * vdd
                energies[value].append(energy)
            for port in flop.outputs:
                for sense, level in (("rise", 1), ("fall", 0)):
                    # Q rises on a stored 1, QN on a stored 0
                    stored = level if port == flop.outputs[0] else 1 - level
                    tables[port][f"{sense}_power"][row][column] = max(energies[stored]) / 2 * 1e12
    for port in flop.outputs:
        for table, grid in tables[port].items():
            if any(number is None for line in grid for number in line):
                raise CharError(f"{flop.cell} {port} {table} has an empty entry")
    capacitance = {sense: max(values) for sense, values in charges.items()}
    return tables, chosen, clock_power, capacitance


def input_power(session, flop, slews, state, leak, clock=0):
    """Energy of each input's rise and fall with the clock held at 'clock'
    (pJ), and its charge over the swing (pF) at the middle slew."""
    vdd = flop.vdd
    bench = flop.bench()
    power = {pin: {"rise": [], "fall": []} for pin in flop.inputs}
    capacitance = {}
    gap = 1.0e-9
    for row, slew in enumerate(slews):
        full = full_ramp(slew * 1e-9)
        times = {}
        moment = 0.2e-9
        for pin in flop.inputs:
            times[pin] = (moment, moment + full + gap)
            moment += 2 * (full + gap)
        end = moment + gap
        store(session, flop, [flop.next(state)], clock)
        session.alter(f"@{bench.source(0, flop.clock)}[pwl]", [0, vdd * clock, end, vdd * clock])
        for pin in flop.inputs:
            low = state[pin]
            up, down = times[pin]
            points = [0, vdd * low] + ramp(up, vdd * low, vdd * (1 - low), full) \
                + ramp(down, vdd * (1 - low), vdd * low, full)
            session.alter(f"@{bench.source(0, pin)}[pwl]", pwl(points, end))
        session.tran(STEP, end, 0, TMAX)
        wave = session.wave(vectors(flop, bench, 1, currents=True))
        for pin in flop.inputs:
            for start, leaving in zip(times[pin], (True, False)):
                rising = leaving != bool(state[pin])
                window = full + gap
                energy = supply_energy(wave, bench, start, start + window) - leak * window
                power[pin]["rise" if rising else "fall"].append(energy * 1e12)
                if row == len(slews) // 2:
                    charge = abs(wave.charge(f"i({bench.source(0, pin)})", start, start + window))
                    capacitance.setdefault(pin, {})["rise" if rising else "fall"] = charge / vdd * 1e12
    return power, capacitance


# ==============================================================================
# Constraints
# ==============================================================================


def decisive(flop, pin, captured):
    """States in which the pin holds 'captured' and decides the next value."""
    for state in flop.states():
        if state[pin] != captured:
            continue
        other = dict(state, **{pin: 1 - captured})
        if flop.next(state) != flop.next(other):
            yield state


class Constraint:
    """Setup or hold of one edge of one pin, searched state by state.

    Each copy of 'copies' takes one state and offset in a run; a state's
    reference clock-to-Q is a single capture on 'session' with the pin moved
    early. The data edge has the clock's slew. Setup offsets count from the
    data edge to the clock edge, hold offsets from the clock edge to the data
    edge, both at half the swing."""

    def __init__(self, session, copies, bench, flop, pin, kind, rising, load, references):
        self.session = session
        self.copies = copies
        self.bench = bench
        self.flop = flop
        self.pin = pin
        self.kind = kind
        self.load = load
        self.references = references
        self.captured = int(rising) if kind == "setup" else int(not rising)
        self.states = list(decisive(flop, pin, self.captured))
        if not self.states:
            raise CharError(f"{pin} never decides the next state of {flop.cell}")

    def other(self, state):
        return dict(state, **{self.pin: 1 - self.captured})

    def reference(self, state, slew):
        key = (tuple(state.items()), self.pin, slew)
        if key not in self.references:
            result, _, _, _ = capture(self.session, self.flop, slew, self.load, self.other(state), state,
                                      data_slew=slew)
            if result is None:
                raise CharError(f"{self.flop.cell} did not store {state_text(state)} with {self.pin} early")
            self.references[key] = result
        return self.references[key]

    def evaluate(self, runs, slew):
        """Push-out of each (state, offset) run over its reference, None where
        the output is wrong."""
        flop, bench = self.flop, self.bench
        pushouts = []
        for first in range(0, len(runs), bench.copies):
            batch = runs[first:first + bench.copies]
            padded = batch + [batch[-1]] * (bench.copies - len(batch))
            run = Capture(flop, slew, self.load, data_slew=slew)
            store(self.copies, flop, [flop.next(self.other(state)) for state, _ in padded])
            for copy, (state, offset) in enumerate(padded):
                if self.kind == "setup":
                    run.apply(self.copies, bench, copy, self.other(state), state, {self.pin: -offset})
                else:
                    run.apply(self.copies, bench, copy, self.other(state), state,
                              {self.pin: (self.captured, offset)})
            self.copies.tran(STEP, run.end, 0, TMAX)
            wave = self.copies.wave(vectors(flop, bench, bench.copies))
            for copy, (state, _) in enumerate(batch):
                result = run.judge(wave, bench, copy, flop.next(state))
                base = self.reference(state, slew)
                pushouts.append(None if result is None else
                                max(result[out][0] / base[out][0] for out in flop.outputs) - 1)
        return pushouts

    def open(self, state, slew):
        """The bracket of one state at one clock slew (s), not yet narrowed."""
        # ends: data well after the decision, or well ahead of the edge
        late = self.reference(state, slew)[self.flop.outputs[0]][0] + 0.3e-9
        if self.kind == "setup":
            failing, passing = -late, LOW - 0.2e-9
        else:
            failing, passing = -0.5 * LOW, late
        return Bracket(lambda offsets: self.evaluate([(state, offset) for offset in offsets], slew),
                       failing, passing, self.bench.copies, RESOLUTION, ROUNDS)

    def search(self, state, slew):
        """Setup or hold (s) of one state at one clock slew (s)."""
        return self.open(state, slew).close().answer()


def worst(search, slew):
    """Greatest setup or hold (s) over every decisive state at one clock slew,
    and its state; the first state wins a tie.

    Every state is searched, because a push-out need not grow steadily as the
    data moves toward the edge: at a slow clock a state can pass at the
    offset that another state needs and still fail at a larger one. Each
    bracket is first closed to COARSE, and only those whose greatest offset
    lies above the greatest least offset of all are closed to the
    resolution. A bracket only shrinks inside itself, so the others cannot
    end above the one that holds that least offset."""
    brackets = [(state, search.open(state, slew).close(COARSE)) for state in search.states]
    floor = max(bracket.span[0] for _, bracket in brackets)
    found = [(bracket.close().answer(), state) for state, bracket in brackets if bracket.span[1] > floor]
    return max(found, key=lambda pair: pair[0])


def constraint(session, copies, bench, flop, pin, kind, rising, clock_slews, load, references):
    """Setup or hold (s) of one edge of one pin at each clock slew (s), each
    from the worst decisive state at that slew, and those states."""
    search = Constraint(session, copies, bench, flop, pin, kind, rising, load, references)
    values, chosen = [], []
    for slew in clock_slews:
        value, state = worst(search, slew)
        values.append(value)
        chosen.append(state_text(state))
    return values, "; ".join(sorted(set(chosen)))
