# ------------------------------------------------------------------------------
# measure.py       edges, energy, capacitance and leakage of one cell
# ------------------------------------------------------------------------------

from egret.char.deck import ramp, pwl
from egret.char.ngspice import CharError

SETTLED = 0.02
STEP = 1e-12


def full_ramp(slew):
    """0-100 % time of the straight edge whose 20-80 % time is slew."""
    return slew / 0.6


def tmax(full):
    return max(min(5e-12, full / 10), 0.5e-12)


def supply_energy(wave, bench, start, end):
    """Energy drawn from the supplies between two times (J)."""
    total = 0.0
    for port in bench.supplies:
        if bench.level(port):
            total += -bench.level(port) * wave.charge(f"i(v{port.lower()})", start, end)
    return total


def settled(wave, node, level, moment, vdd):
    return abs(wave.at(node, moment) - level) <= SETTLED * vdd


def state_text(state):
    return " ".join(f"{pin}={value}" for pin, value in state.items())


# ==============================================================================
# Leakage
# ==============================================================================


def leakage(session, bench, states, clamps=None, outputs=None):
    """Power drawn from every source at the operating point of each state (W).

    A state maps each input to 0 or 1. For a cell that stores, the bench
    clamps its bistable inner nets, clamps(state) gives each one's rail, and
    outputs(state) the levels that the outputs must then show. A clamp at the
    rail that a net holds carries the current that its driver would, so the
    sum over every source is the held state's power."""
    vdd = bench.corner.vdd
    results = []
    for state in states:
        levels = clamps(state) if clamps else {}
        if set(levels) != set(bench.clamps):
            raise CharError(f"{bench.cell}: clamps {sorted(levels)} for nets {bench.clamps}")
        for net, level in levels.items():
            session.alter(f"vclamp_{net}", vdd * level)
        for port in bench.inputs:
            level = vdd * state[port]
            session.alter(f"@{bench.source(0, port)}[pwl]", [0, level, 1, level])
        session.op()
        for port, level in (outputs(state) if outputs else {}).items():
            found = session.values([f"v({bench.node(0, port)})"])[0]
            if abs(found - vdd * level) > 0.1 * vdd:
                raise CharError(f"{bench.cell} {port} settled at {found:.3g} V in held state {state_text(state)}")
        sources = [(f"v{port.lower()}", bench.level(port)) for port in bench.supplies]
        sources += [(bench.source(0, port), vdd * state[port]) for port in bench.inputs]
        sources += [(f"vclamp_{net}", vdd * level) for net, level in levels.items()]
        currents = session.values([f"i({name})" for name, _ in sources])
        power = -sum(level * current for (_, level), current in zip(sources, currents))
        results.append(power)
    return results


# ==============================================================================
# Combinational arcs
# ==============================================================================


def settle_time(load, vdd):
    """Time allowed for an output to settle after an edge (s), from its load (F)."""
    return 0.5e-9 + 30e-9 * (load / 1e-12) * (1.8 / vdd)


def combinational(session, bench, pin, output, inverting, side, slews, loads, leak, extra=0.0):
    """Delay, slew and energy tables of one arc, and the pin's capacitance.

    The input rises then falls in one transient for every grid point. leak is
    the mean leakage power (W), taken out of each edge's energy. extra (s)
    lengthens the wait after each edge, for cells of several stages."""
    vdd = bench.corner.vdd
    tables = {name: [[0.0] * len(loads) for _ in slews]
              for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                           "rise_power", "fall_power")}
    capacitance = {}
    for port, level in side.items():
        session.alter(f"@{bench.source(0, port)}[pwl]", [0, vdd * level, 1, vdd * level])
    middle = (len(slews) // 2, len(loads) // 2)
    for row, slew in enumerate(slews):
        for column, load in enumerate(loads):
            full = full_ramp(slew * 1e-9)
            wait = settle_time(load * 1e-12, vdd) + 2 * full + extra
            first = 0.1e-9
            second = first + full + wait
            end = second + full + wait
            session.alter(f"@{bench.source(0, pin)}[pwl]",
                          pwl(ramp(first, 0, vdd, full) + ramp(second, vdd, 0, full), end))
            for port in bench.outputs:
                session.alter(bench.load(0, port), load * 1e-12)
            session.tran(STEP, end, 0, tmax(full))
            vectors = [f"v({pin.lower()})", f"v({output.lower()})", f"i({bench.source(0, pin)})"]
            vectors += [f"i(v{port.lower()})" for port in bench.supplies]
            wave = session.wave(vectors)
            for start, rising_in in ((first, True), (second, False)):
                rising_out = rising_in != inverting
                stop = start + full + wait
                middle_in = start + full / 2
                moment = wave.cross(f"v({output.lower()})", vdd / 2, rising_out, start)
                slope = wave.slew(f"v({output.lower()})", vdd, rising_out, start)
                final = vdd if rising_out else 0.0
                if moment is None or slope is None or not settled(wave, f"v({output.lower()})", final, stop, vdd):
                    raise CharError(f"{bench.cell} {output} did not settle after {pin} "
                                    f"{'rose' if rising_in else 'fell'} at slew {slew} ns, load {load} pF")
                sense = "rise" if rising_out else "fall"
                tables[f"cell_{sense}"][row][column] = (moment - middle_in) * 1e9
                tables[f"{sense}_transition"][row][column] = slope * 1e9
                energy = supply_energy(wave, bench, start, stop) - leak * (stop - start)
                if rising_out:
                    energy -= load * 1e-12 * vdd * vdd
                tables[f"{sense}_power"][row][column] = energy * 1e12
                if (row, column) == middle:
                    charge = wave.charge(f"i({bench.source(0, pin)})", start, stop)
                    capacitance["rise" if rising_in else "fall"] = abs(charge) / vdd * 1e12
    return tables, capacitance
