# ------------------------------------------------------------------------------
# function.py      TLFF next state and Liberty expressions
# ------------------------------------------------------------------------------

import itertools
import re

DATA_PINS      = ("D0", "D1", "D2")
THRESHOLD_PINS = ("T0", "T1", "T2")
WEIGHTS        = (1, 3, 4)


class FunctionError(ValueError):
    pass


# ==============================================================================
# TLFF next state
# ==============================================================================

def minimal_cover(threshold):
    """Minimal sets of data pins whose weights reach `threshold`, smallest
    sets first."""
    reaching = []
    for size in range(len(DATA_PINS) + 1):
        for chosen in itertools.combinations(range(len(DATA_PINS)), size):
            if sum(WEIGHTS[index] for index in chosen) < threshold:
                continue
            if any(set(smaller) <= set(chosen) for smaller in reaching):
                continue
            reaching.append(chosen)
    return reaching


def tlff_next_state():
    """Q+ = (D0 + 3 D1 + 4 D2) >= (T0 + 3 T1 + 4 T2), one term for each of
    the 8 threshold codes."""
    terms = []
    for code in range(2 ** len(THRESHOLD_PINS)):
        bits = [(code >> index) & 1 for index in range(len(THRESHOLD_PINS))]
        literals = [pin if bit else f"!{pin}" for pin, bit in zip(THRESHOLD_PINS, bits)]
        threshold = sum(weight for weight, bit in zip(WEIGHTS, bits) if bit)
        cover = minimal_cover(threshold)
        products = ["&".join(DATA_PINS[index] for index in chosen) for chosen in cover]
        if len(products) > 1:
            literals.append("(" + "|".join(products) + ")")
        elif products != [""]:
            literals.append(products[0])
        terms.append("(" + "&".join(literals) + ")")
    return " | ".join(terms)


NEXT_STATE = {"egret__tlff_1": tlff_next_state}


# ==============================================================================
# Expression reader
# ==============================================================================

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|([!&|^+*()']))")


def _tokens(expression):
    found, position = [], 0
    while position < len(expression):
        if expression[position:].strip() == "":
            break
        match = TOKEN.match(expression, position)
        if not match:
            raise FunctionError(f"cannot read {expression!r} at {expression[position:]!r}")
        found.append(match.group(1) or match.group(2) or match.group(3))
        position = match.end()
    return found


class _Parser:
    # Liberty precedence: ! and ' bind first, then ^, then & * and a space, then | +

    def __init__(self, expression):
        self.expression = expression
        self.tokens = _tokens(expression)
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self, expected=None):
        token = self.peek()
        if token is None or (expected and token != expected):
            raise FunctionError(f"{self.expression!r}: expected {expected or 'more'}, found {token}")
        self.position += 1
        return token

    def parse(self):
        tree = self.either()
        if self.peek() is not None:
            raise FunctionError(f"{self.expression!r}: unexpected {self.peek()}")
        return tree

    def either(self):
        tree = self.both()
        while self.peek() in ("|", "+"):
            self.take()
            tree = ("or", tree, self.both())
        return tree

    def both(self):
        tree = self.exclusive()
        while True:
            token = self.peek()
            if token in ("&", "*"):
                self.take()
            elif token is None or token in ("|", "+", ")", "^", "'"):
                return tree
            tree = ("and", tree, self.exclusive())

    def exclusive(self):
        tree = self.unary()
        while self.peek() == "^":
            self.take()
            tree = ("xor", tree, self.unary())
        return tree

    def unary(self):
        if self.peek() == "!":
            self.take()
            tree = ("not", self.unary())
        elif self.peek() == "(":
            self.take()
            tree = self.either()
            self.take(")")
        else:
            token = self.take()
            if token in ("0", "1"):
                tree = ("const", token == "1")
            elif re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", token):
                tree = ("pin", token)
            else:
                raise FunctionError(f"{self.expression!r}: unexpected {token}")
        while self.peek() == "'":
            self.take()
            tree = ("not", tree)
        return tree


def _value(tree, values):
    kind = tree[0]
    if kind == "const":
        return tree[1]
    if kind == "pin":
        if tree[1] not in values:
            raise FunctionError(f"no value for {tree[1]}")
        return bool(values[tree[1]])
    if kind == "not":
        return not _value(tree[1], values)
    left, right = _value(tree[1], values), _value(tree[2], values)
    return {"and": left and right, "or": left or right, "xor": left != right}[kind]


def pins(expression):
    _Parser(expression).parse()
    return sorted(set(token for token in _tokens(expression)
                      if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", token)))


def evaluate(expression, values):
    return _value(_Parser(expression).parse(), values)


def same_function(first, second):
    names = sorted(set(pins(first)) | set(pins(second)))
    first_tree, second_tree = _Parser(first).parse(), _Parser(second).parse()
    for bits in itertools.product((False, True), repeat=len(names)):
        values = dict(zip(names, bits))
        if _value(first_tree, values) != _value(second_tree, values):
            return False
    return True
