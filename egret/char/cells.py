# ------------------------------------------------------------------------------
# cells.py         what is characterised of each cell
# ------------------------------------------------------------------------------

import pathlib

from egret.char.deck import Bench
from egret.char.measure import combinational, leakage
from egret.char.ngspice import CharError, Session

SLEWS = [0.01, 0.05, 0.2, 0.6, 1.5]         # ns, 20-80 %
LOADS = [0.0005, 0.003, 0.012, 0.04, 0.1]   # pF
EXTRACTED = pathlib.Path("build/extracted")


def when(state, order):
    return "&".join(pin if state[pin] else f"!{pin}" for pin in order)


def single_input(cell, corner, folder, output, inverting):
    """An inverter or buffer: input A to one output."""
    bench = Bench(cell, EXTRACTED / f"{cell}.spice", corner, ["A"], [output])
    with Session(bench.text(), folder, cell) as session:
        states = [{"A": 0}, {"A": 1}]
        powers = leakage(session, bench, states, outputs=lambda state: {output: state["A"] ^ inverting})
        mean = sum(powers) / len(powers)
        tables, capacitance = combinational(session, bench, "A", output, inverting, {}, SLEWS, LOADS, mean)
    arc = {"pin": output, "related_pin": "A", "timing_type": "combinational",
           "timing_sense": "negative_unate" if inverting else "positive_unate",
           "index_slew": SLEWS, "index_load": LOADS}
    arc.update(tables)
    return {
        "pins": [{"name": "A", "direction": "input", "clock": False, "capacitance": capacitance},
                 {"name": output, "direction": "output", "function": "(!A)" if inverting else "A",
                  "max_capacitance": LOADS[-1]}],
        "ff": None,
        "timing": [arc],
        "leakage": [{"when": when(state, ["A"]), "value": power * 1e9} for state, power in zip(states, powers)],
        "cell_leakage": mean * 1e9,
    }


def inverter(cell, corner, folder):
    return single_input(cell, corner, folder, "Y", True)


CELLS = {"egret__inv_1": inverter}


# ==============================================================================
# TLFF
# ==============================================================================

CLOCK_SLEWS = [SLEWS[0], SLEWS[2], SLEWS[4]]
LATCHED = ("q_latch", "qn_latch", "x", "y")
THRESHOLD_SLEW = SLEWS[1]


def tlff_held(value, clock=0):
    """Inner levels of a stored value: the NOR latch always, and while the
    clock is high the comparator and the set and reset nodes too."""
    levels = {"q_latch": value, "qn_latch": 1 - value, "x": 1, "y": 1, "set": 0, "reset": 0}
    if clock:
        levels.update(x=value, y=1 - value, set=value, reset=1 - value)
    return levels


def tlff_flop(cell, corner, netlist=None):
    from egret.char import sequential
    from egret.char.function import evaluate, tlff_next_state

    expression = tlff_next_state()
    return sequential.Flop(cell, netlist or EXTRACTED / f"{cell}.spice", corner, "CLK",
                           ["D0", "D1", "D2", "T0", "T1", "T2"], ["Q", "QN"],
                           lambda state: evaluate(expression, state), tlff_held)


def tlff(cell, corner, folder):
    from egret.char import sequential
    from egret.char.function import tlff_next_state

    expression = tlff_next_state()
    flop = tlff_flop(cell, corner)
    result = {}

    # held states: either stored value with the clock low, the stored one with it high
    low = [dict(inputs, CLK=0, Q=stored) for inputs in flop.states() for stored in (0, 1)]
    high = [dict(inputs, CLK=1, Q=flop.next(inputs)) for inputs in flop.states()]

    # .nodeset alone can leave the NOR latch at its metastable point (ff), so
    # the latch, and with the clock high the comparator, is held at its rails
    bench = Bench(cell, flop.netlist, corner, ["CLK"] + flop.inputs, flop.outputs, clamps=LATCHED)
    with Session(bench.text(), folder, f"{cell}_held") as session:
        powers = leakage(session, bench, low + high,
                         lambda state: {net: level for net, level in tlff_held(state["Q"], state["CLK"]).items()
                                        if net in LATCHED},
                         lambda state: {"Q": state["Q"], "QN": 1 - state["Q"]})
    states = low + high
    mean = sum(powers) / len(powers)
    order = ["CLK"] + flop.inputs + ["Q"]
    result["leakage"] = [{"when": "&".join(pin if state[pin] else f"!{pin}" for pin in order),
                          "value": power * 1e9} for state, power in zip(states, powers)]
    result["cell_leakage"] = mean * 1e9

    with Session(flop.bench().text(sequential.initial_conditions(flop, 1)), folder, cell) as session:
        # side states
        found = sequential.survey(session, flop, SLEWS[2] * 1e-9, LOADS[2] * 1e-12)
        candidates = []
        for stored in (0, 1):
            for port in flop.outputs:
                for index in (0, 1):
                    key = sequential.slowest(flop, found, port, stored, index)
                    if key not in candidates:
                        candidates.append(key)

        tables, chosen, clock_power, clock_capacitance = sequential.clocked(
            session, flop, SLEWS, LOADS, candidates, mean)
        zeros = {pin: 0 for pin in flop.inputs}
        power, capacitance = sequential.input_power(session, flop, SLEWS, zeros, mean, clock=0)
        power_high, _ = sequential.input_power(session, flop, SLEWS, zeros, mean, clock=1)

        # constraints, on copies of the cell in one transient
        timing = []
        references = {}
        copies = flop.bench(sequential.COPIES)
        with Session(copies.text(sequential.initial_conditions(flop, copies.copies)), folder, f"{cell}_copies") as search:
            for pin in flop.inputs:
                slews = CLOCK_SLEWS if pin.startswith("D") else [THRESHOLD_SLEW]
                for kind in ("setup", "hold"):
                    arc = {"pin": pin, "related_pin": "CLK", "timing_type": f"{kind}_rising",
                           "index_clock_slew": slews, "states": {}}
                    for rising in (True, False):
                        values, state = sequential.constraint(
                            session, search, copies, flop, pin, kind, rising,
                            [slew * 1e-9 for slew in slews], LOADS[1] * 1e-12, references)
                        table = "rise_constraint" if rising else "fall_constraint"
                        arc[table] = [value * 1e9 for value in values]
                        arc["states"][table] = state
                    timing.append(arc)

    for port in flop.outputs:
        arc = {"pin": port, "related_pin": "CLK", "timing_type": "rising_edge", "timing_sense": "non_unate",
               "index_slew": SLEWS, "index_load": LOADS,
               "states": {table: "; ".join(sorted({state for line in grid for state in line}))
                          for table, grid in chosen[port].items()}}
        arc.update(tables[port])
        timing.insert(flop.outputs.index(port), arc)
    pins = [{"name": "CLK", "direction": "input", "clock": True, "capacitance": clock_capacitance,
             "power": dict(clock_power, index_slew=SLEWS)}]
    pins += [{"name": pin, "direction": "input", "clock": False, "capacitance": capacitance[pin],
              "power": [dict(power[pin], index_slew=SLEWS, when="!CLK"),
                        dict(power_high[pin], index_slew=SLEWS, when="CLK")]} for pin in flop.inputs]
    pins += [{"name": port, "direction": "output", "function": function, "max_capacitance": LOADS[-1]}
             for port, function in zip(flop.outputs, ("IQ", "IQN"))]
    result.update({"pins": pins, "ff": {"clocked_on": "CLK", "next_state": expression, "state": ["IQ", "IQN"]},
                   "timing": timing})
    return result


CELLS["egret__tlff_1"] = tlff


# ==============================================================================
# Buffer, tie and LUT multiplexer
# ==============================================================================

LUTMUX_FUNCTION = "(!S1&!S0&A0) | (!S1&S0&A1) | (S1&!S0&A2) | (S1&S0&A3)"
LUTMUX_INPUTS = ["A0", "A1", "A2", "A3", "S0", "S1"]
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# The path from an A input to Z is four stages deep, so every edge is given
# this much longer to settle than an inverter's.
LUTMUX_WAIT = 2e-9


def every_state(pins):
    return [{pin: (code >> index) & 1 for index, pin in enumerate(pins)} for code in range(2 ** len(pins))]


def buffer(cell, corner, folder):
    return single_input(cell, corner, folder, "X", False)


def tie(cell, corner, folder):
    """Leakage only: the outputs have no input to time, and the operating
    point must show HI and LO at their rails."""
    bench = Bench(cell, EXTRACTED / f"{cell}.spice", corner, [], ["HI", "LO"])
    with Session(bench.text(), folder, cell) as session:
        power, = leakage(session, bench, [{}], outputs=lambda state: {"HI": 1, "LO": 0})
    return {
        "pins": [{"name": "HI", "direction": "output", "function": "1", "max_capacitance": LOADS[-1]},
                 {"name": "LO", "direction": "output", "function": "0", "max_capacitance": LOADS[-1]}],
        "ff": None,
        "timing": [],
        "leakage": [],
        "cell_leakage": power * 1e9,
    }


def sensitising(pin):
    """Side states of LUTMUX4 under which the output follows pin, each with
    True where the output is inverted."""
    from egret.char.function import evaluate
    others = [name for name in LUTMUX_INPUTS if name != pin]
    found = []
    for side in every_state(others):
        low = evaluate(LUTMUX_FUNCTION, dict(side, **{pin: 0}))
        high = evaluate(LUTMUX_FUNCTION, dict(side, **{pin: 1}))
        if low != high:
            found.append((side, bool(low)))
    if not found:
        raise CharError(f"no side state lets {pin} reach Z")
    return found


def pick_greatest(runs):
    """Each table at each grid point from the run that is greatest there, and
    for each table the runs that give one of its entries; energies from the
    run that is slowest at the middle of the grid. The first run wins a tie."""
    first = next(iter(runs.values()))[0]
    rows, columns = len(first["cell_rise"]), len(first["cell_rise"][0])
    merged, winners = {}, {}
    for name in TABLES:
        merged[name] = [[None] * columns for _ in range(rows)]
        found = set()
        for row in range(rows):
            for column in range(columns):
                key = max(runs, key=lambda run: runs[run][0][name][row][column])
                merged[name][row][column] = runs[key][0][name][row][column]
                found.add(key)
        winners[name] = sorted(found)
    for name, delay in (("rise_power", "cell_rise"), ("fall_power", "cell_fall")):
        tables, _ = max(runs.values(), key=lambda run: run[0][delay][rows // 2][columns // 2])
        merged[name] = tables[name]
    return merged, winners


def lutmux(cell, corner, folder):
    bench = Bench(cell, EXTRACTED / f"{cell}.spice", corner, LUTMUX_INPUTS, ["Z"])
    from egret.char.function import evaluate
    with Session(bench.text(), folder, cell) as session:
        states = every_state(LUTMUX_INPUTS)
        powers = leakage(session, bench, states,
                         outputs=lambda state: {"Z": int(evaluate(LUTMUX_FUNCTION, state))})
        mean = sum(powers) / len(powers)

        arcs, pins = [], []
        for pin in LUTMUX_INPUTS:
            # every state that lets the pin reach Z, over the whole grid
            runs = {}
            for side, inverting in sensitising(pin):
                runs[when(side, sorted(side))] = combinational(session, bench, pin, "Z", inverting, side,
                                                               SLEWS, LOADS, mean, LUTMUX_WAIT)
            senses = {inverting for _, inverting in sensitising(pin)}
            sense = {frozenset([False]): "positive_unate", frozenset([True]): "negative_unate"}.get(
                frozenset(senses), "non_unate")
            tables, winners = pick_greatest(runs)
            arc = {"pin": "Z", "related_pin": pin, "timing_type": "combinational", "timing_sense": sense,
                   "index_slew": SLEWS, "index_load": LOADS,
                   "states": {name: "; ".join(keys) for name, keys in winners.items()}}
            arc.update(tables)
            arcs.append(arc)

            # the pin's charge in the state slowest to rise at the middle of the grid
            middle = (len(SLEWS) // 2, len(LOADS) // 2)
            _, capacitance = max(runs.values(), key=lambda run: run[0]["cell_rise"][middle[0]][middle[1]])
            pins.append({"name": pin, "direction": "input", "clock": False, "capacitance": capacitance})
    pins.append({"name": "Z", "direction": "output", "function": LUTMUX_FUNCTION, "max_capacitance": LOADS[-1]})
    return {
        "pins": pins,
        "ff": None,
        "timing": arcs,
        "leakage": [{"when": when(state, LUTMUX_INPUTS), "value": power * 1e9}
                    for state, power in zip(states, powers)],
        "cell_leakage": mean * 1e9,
    }


CELLS["egret__buf_1"] = buffer
CELLS["egret__tie_1"] = tie
CELLS["egret__lutmux4_1"] = lutmux


# ==============================================================================
# CFGLAT
# ==============================================================================

CFGLAT_LATCHED = ("latch_n",)


def cfglat(cell, corner, folder):
    from egret.char import latch

    netlist = EXTRACTED / f"{cell}.spice"
    vdd = corner.vdd

    # held states: G low with either D and either stored value, G high with either D
    states = [dict(G=0, D=data, Q=stored) for data in (0, 1) for stored in (0, 1)]
    states += [dict(G=1, D=data, Q=data) for data in (0, 1)]
    held = Bench(cell, netlist, corner, ["D", "G"], ["Q", "QN"], clamps=CFGLAT_LATCHED)
    with Session(held.text(), folder, f"{cell}_held") as session:
        powers = leakage(session, held, states, lambda state: {"latch_n": 1 - state["Q"]},
                         lambda state: {"Q": state["Q"], "QN": 1 - state["Q"]})
    mean = sum(powers) / len(powers)

    bench = Bench(cell, netlist, corner, ["D", "G"], ["Q", "QN"])
    with Session(bench.text(), folder, cell) as session:
        # D to Q and QN while G is high. Both outputs move on each edge, so the
        # energy of an edge is taken from the arc whose output rises and split.
        through_q, d_capacitance = combinational(session, bench, "D", "Q", False, {"G": 1}, SLEWS, LOADS,
                                                 mean, extra=latch.AFTER)
        through_qn, _ = combinational(session, bench, "D", "QN", True, {"G": 1}, SLEWS, LOADS, mean,
                                      extra=latch.AFTER)
        rising = [[value / 2 for value in line] for line in through_q["rise_power"]]
        falling = [[value / 2 for value in line] for line in through_qn["rise_power"]]
        through_q.update(rise_power=rising, fall_power=falling)
        through_qn.update(rise_power=falling, fall_power=rising)

        written, charge = latch.write_tables(session, bench, SLEWS, LOADS, mean)

        # constraints and the least G width at one G slew
        check = latch.Latch(session, bench, THRESHOLD_SLEW * 1e-9, LOADS[1] * 1e-12)
        setup = {"rise_constraint": check.setup(1), "fall_constraint": check.setup(0)}
        hold = {"rise_constraint": check.hold(0), "fall_constraint": check.hold(1)}
        width = max(check.least_width(1), check.least_width(0))

    timing = []
    for port, sense, through in (("Q", "positive_unate", through_q), ("QN", "negative_unate", through_qn)):
        arc = {"pin": port, "related_pin": "D", "timing_type": "combinational", "timing_sense": sense,
               "index_slew": SLEWS, "index_load": LOADS}
        arc.update(through)
        timing.append(arc)
        arc = {"pin": port, "related_pin": "G", "timing_type": "rising_edge", "timing_sense": "non_unate",
               "index_slew": SLEWS, "index_load": LOADS}
        arc.update(written[port])
        timing.append(arc)
    for kind, values in (("setup_falling", setup), ("hold_falling", hold)):
        arc = {"pin": "D", "related_pin": "G", "timing_type": kind, "index_clock_slew": [THRESHOLD_SLEW]}
        arc.update({key: [value * 1e9] for key, value in values.items()})
        timing.append(arc)
    timing.append({"pin": "G", "related_pin": "G", "timing_type": "min_pulse_width",
                   "index_clock_slew": [THRESHOLD_SLEW], "rise_constraint": [width * 1e9]})

    pins = [{"name": "D", "direction": "input", "clock": False, "capacitance": d_capacitance},
            {"name": "G", "direction": "input", "clock": True,
             "capacitance": {edge: value / vdd * 1e12 for edge, value in charge.items()}},
            {"name": "Q", "direction": "output", "function": "IQ", "max_capacitance": LOADS[-1]},
            {"name": "QN", "direction": "output", "function": "IQN", "max_capacitance": LOADS[-1]}]
    order = ["G", "D", "Q"]
    return {
        "pins": pins,
        "ff": None,
        "latch": {"enable": "G", "data_in": "D", "state": ["IQ", "IQN"]},
        "timing": timing,
        "leakage": [{"when": "&".join(pin if state[pin] else f"!{pin}" for pin in order), "value": power * 1e9}
                    for state, power in zip(states, powers)],
        "cell_leakage": mean * 1e9,
    }


CELLS["egret__cfglat_1"] = cfglat
