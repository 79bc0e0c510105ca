# ------------------------------------------------------------------------------
# cfglat.py        low-leakage configuration latch
# ------------------------------------------------------------------------------

from egret import pcells
from egret.cells.blocks import li_drop, mcon, sizes
from egret.template import Frame, GATE_ROW, HEIGHT, NPC_BAND

NAME = "egret__cfglat_1"
SITES = 17

# Fingers left to right. A device of two fingers has one on each side of the
# node it drives.
N_FINGERS = ["clock_n", "clock_n", "input_n_data", "input_n_clock", "feedback_n_data",
             "feedback_n_clock", "q_n", "q_n", "qn_n", "qn_n"]
P_FINGERS = ["clock_p", "clock_p", "input_p_data", "input_p_clock", "feedback_p_data",
             "feedback_p_clock", "q_p", "q_p", "qn_p", "qn_p"]
DRAWN = set(N_FINGERS + P_FINGERS)
UNCONTACTED = (3, 5)         # middles of the two stacks

# ==============================================================================
# Floorplan
# ==============================================================================

PITCH = 0.69                 # one gate pitch for both strips, so columns line up
FIRST = 0.46                 # first source-drain region
N_TOP = 1.075                # nMOS diffusion top, under its own contact row
N_PAD = 1.35                 # nMOS gate contacts
P_PAD = GATE_ROW             # pMOS gate contacts
POLY_PAD = 0.165             # half the height of a poly contact's li

# met1 tracks along x
LOW = 0.575                  # gate_n under the nMOS
MIDDLE = 0.945               # G (left) and Q (right) over the nMOS
PINS = 1.63                  # pin landings between the contact rows
UPPER = 2.40                 # G over the pMOS
LATCH = 2.77                 # latch_n over the pMOS
TOP = 3.50                   # gate_n over the pMOS

# pin tracks
PIN_TRACKS = {"G": 1, "D": 4, "Q": 11, "QN": 14}
PIN_SPAN = (1.33, 1.93)


def cfglat_1(kit="sky130"):
    return CfglatDrawing(sizes(NAME), kit).draw()


class CfglatDrawing:

    def __init__(self, size, kit="sky130"):
        if set(size) != DRAWN:
            extra, missing = sorted(set(size) - DRAWN), sorted(DRAWN - set(size))
            raise pcells.RuleError(f"the schematic and the drawing differ: not drawn {extra}, "
                                   f"not in the schematic {missing}")
        for fingers in (N_FINGERS, P_FINGERS):
            if len({(size[name].w, size[name].l) for name in fingers}) != 1:
                raise pcells.RuleError(f"{', '.join(sorted(set(fingers)))} share one strip and one size")
            for name in set(fingers):
                if size[name].m != fingers.count(name):
                    raise pcells.RuleError(f"{name} is drawn as {fingers.count(name)} fingers, "
                                           f"not m = {size[name].m}")
        self.n, self.p = size["clock_n"], size["clock_p"]
        self.kit = kit

    def region(self, index):
        return round(FIRST + index * PITCH, 3)

    def column(self, index):
        return round(FIRST + (index + 0.5) * PITCH, 3)

    def draw(self):
        frame = Frame(NAME, SITES, self.kit)
        n, p = self.n, self.p
        reach = round(N_PAD - N_TOP, 3)

        # strips
        fingers = len(N_FINGERS)
        contacts = [index not in UNCONTACTED for index in range(fingers + 1)]
        nmos = frame.nfet(n.w, n.l, fingers, x=self.region(0), top=N_TOP, reach=reach, pitch=PITCH,
                          contacts=contacts)
        pmos = frame.pfet(p.w, p.l, fingers, x=self.region(0), pitch=PITCH, contacts=contacts)
        n_bottom, n_top, p_bottom, p_top = nmos.strap_bottom, nmos.top, pmos.bottom, pmos.strap_top

        # the nMOS contact row sits under the usual one
        frame.band("npc", N_PAD - POLY_PAD - 0.02, NPC_BAND[0])

        # rails
        for index in (0, 2, 6, 8, 10):
            frame.strap("li", self.region(index), 0.0, n_top)
            frame.strap("li", self.region(index), p_bottom, HEIGHT)

        # gate_n, latch_n, Q and QN join the two strips
        crossings = {1: (LOW, TOP), 4: (n_bottom, p_top), 7: (n_bottom, p_top), 9: (n_bottom, p_top)}
        for index, (low, high) in crossings.items():
            li_drop(frame, self.region(index), min(low - POLY_PAD, n_bottom), max(high + POLY_PAD, p_top))

        # shared gates: one li from the nMOS contact to the pMOS contact, lengthened to the tracks
        shared = {0: (MIDDLE, P_PAD), 1: (MIDDLE, UPPER), 2: (N_PAD, P_PAD), 4: (MIDDLE, P_PAD),
                  6: (N_PAD, LATCH), 7: (N_PAD, LATCH), 8: (MIDDLE, P_PAD), 9: (MIDDLE, P_PAD)}
        for index, (low, high) in shared.items():
            li_drop(frame, self.column(index), low - POLY_PAD, high + POLY_PAD)

        # split gates: the nMOS contact leads down, the pMOS contact up
        split = {3: (MIDDLE, TOP), 5: (LOW, UPPER)}
        for index, (low, high) in split.items():
            x = self.column(index)
            li_drop(frame, x, low - POLY_PAD, N_PAD + POLY_PAD)
            li_drop(frame, x, P_PAD - POLY_PAD, high + POLY_PAD)

        # met1 tracks
        self.track(frame, LOW, [self.region(1), self.column(5)])                          # gate_n
        self.track(frame, MIDDLE, [self.column(0), self.column(1), self.column(3)])       # G
        self.track(frame, MIDDLE, [self.column(4), self.region(7), self.column(8),
                                   self.column(9)])                                       # Q
        self.track(frame, UPPER, [self.column(1), self.column(5)])                        # G
        self.track(frame, LATCH, [self.region(4), self.column(6), self.column(7)])        # latch_n
        self.track(frame, TOP, [self.region(1), self.column(3)])                          # gate_n

        # pins
        for name, x in (("G", self.column(0)), ("D", self.column(2)), ("Q", self.region(7)),
                        ("QN", self.region(9))):
            mcon(frame, x, PINS)
            direction = "output" if name.startswith("Q") else "input"
            frame.pin(name, PIN_TRACKS[name], *PIN_SPAN, direction)

        return frame.finish()

    @staticmethod
    def track(frame, y, xs):
        for x in xs:
            mcon(frame, x, y)
        frame.wire("met1", min(xs), y - 0.07, max(xs), y + 0.07)
