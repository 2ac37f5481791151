# Liberty functions and the arcs they give

import itertools
import re
from dataclasses import dataclass


class FunctionError(Exception):
    pass


_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*)|([!()&|^*+'])|([01]))")


def _tokens(text):
    position, tokens = 0, []
    text = text.strip()
    while position < len(text):
        match = _TOKEN.match(text, position)
        if not match or match.end() == position:
            raise FunctionError(f"function {text!r}: cannot read at {text[position:]!r}")
        name, operator, constant = match.groups()
        tokens.append(("name", name) if name else ("op", operator) if operator else ("const", constant == "1"))
        position = match.end()
    return tokens


class _Parser:
    """Liberty's grammar: ! and postfix ' bind first, then & (or * or a blank), then ^, then | (or +)."""

    def __init__(self, text):
        self.text = text
        self.tokens = _tokens(text)
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def parse(self):
        tree = self.parse_or()
        if self.position != len(self.tokens):
            raise FunctionError(f"function {self.text!r}: unexpected {self.peek()[1]!r}")
        return tree

    def parse_or(self):
        tree = self.parse_xor()
        while self.peek() in (("op", "|"), ("op", "+")):
            self.take()
            tree = ("or", tree, self.parse_xor())
        return tree

    def parse_xor(self):
        tree = self.parse_and()
        while self.peek() == ("op", "^"):
            self.take()
            tree = ("xor", tree, self.parse_and())
        return tree

    def parse_and(self):
        tree = self.parse_unary()
        while True:
            kind, value = self.peek()
            if (kind, value) in (("op", "&"), ("op", "*")):
                self.take()
            elif kind in ("name", "const") or (kind, value) in (("op", "!"), ("op", "(")):
                pass
            else:
                return tree
            tree = ("and", tree, self.parse_unary())

    def parse_unary(self):
        kind, value = self.take()
        if (kind, value) == ("op", "!"):
            tree = ("not", self.parse_unary())
        elif (kind, value) == ("op", "("):
            tree = self.parse_or()
            if self.take() != ("op", ")"):
                raise FunctionError(f"function {self.text!r}: unbalanced parenthesis")
        elif kind == "name":
            tree = ("pin", value)
        elif kind == "const":
            tree = ("const", value)
        else:
            raise FunctionError(f"function {self.text!r}: unexpected {value!r}")
        while self.peek() == ("op", "'"):
            self.take()
            tree = ("not", tree)
        return tree


def _evaluate(tree, values):
    kind = tree[0]
    if kind == "pin":
        return values[tree[1]]
    if kind == "const":
        return tree[1]
    if kind == "not":
        return not _evaluate(tree[1], values)
    left, right = _evaluate(tree[1], values), _evaluate(tree[2], values)
    return {"and": left and right, "or": left or right, "xor": left != right}[kind]


def _pins(tree, found):
    if tree[0] == "pin":
        found.add(tree[1])
    elif tree[0] in ("not", "and", "or", "xor"):
        for branch in tree[1:]:
            _pins(branch, found)
    return found


class Function:
    def __init__(self, text):
        self.text = text
        self.tree = _Parser(text).parse()
        self.pins = sorted(_pins(self.tree, set()))

    def __call__(self, values):
        missing = [pin for pin in self.pins if pin not in values]
        if missing:
            raise FunctionError(f"function {self.text!r}: no value for {', '.join(missing)}")
        return bool(_evaluate(self.tree, values))


@dataclass(frozen=True)
class ArcState:
    """One sensitising state of the side inputs for an input-to-output arc."""

    pin: str
    output: str
    side: tuple  # ((pin, 0 or 1), ...) in the cell's pin order
    sense: str  # positive_unate or negative_unate for this state

    @property
    def when(self):
        return when_text(self.side)

    @property
    def sdf_cond(self):
        return " && ".join(f"{name} == 1'b{value}" for name, value in self.side)

    @property
    def label(self):
        levels = "".join(str(value) for _, value in self.side)
        return f"{self.pin}-{self.output}-{levels}" if levels else f"{self.pin}-{self.output}"


def when_text(side):
    """Liberty's when of ((pin, level), ...)."""
    return "&".join(name if value else f"!{name}" for name, value in side)


@dataclass(frozen=True)
class ThreeStateCase(ArcState):
    """One state of the other inputs for the enable and disable arcs of an enable pin to a three-state output."""

    level: int = 0  # the output's level while it is driven
    rise_enables: bool = False  # the pin's rise turns the driver on


class Driven:
    """A three-state output: its function while the three_state function is false, and None while it floats."""

    def __init__(self, text, off):
        self.text = text
        self.logic = Function(text)
        self.off = Function(off)
        self.pins = sorted(set(self.logic.pins) | set(self.off.pins))

    def __call__(self, values):
        return None if self.off(values) else self.logic(values)


def enabling_levels(off):
    """Levels of the pins of a three_state function that turn the driver on; there must be exactly one such state."""
    found = []
    for levels in itertools.product((0, 1), repeat=len(off.pins)):
        values = dict(zip(off.pins, levels))
        if not off({name: bool(level) for name, level in values.items()}):
            found.append(values)
    if len(found) != 1:
        raise FunctionError(f"three_state {off.text!r}: {len(found)} states of its pins enable the driver, snorc takes exactly one")
    return found[0]


def three_state_cases(driven, pin, output, inputs):
    """A case for each state of the function's other pins, with the enable pins other than pin at their enabling levels."""
    enabling = enabling_levels(driven.off)
    if pin not in enabling:
        raise FunctionError(f"three_state {driven.off.text!r}: {pin} is not one of its pins")
    others = [name for name in inputs if name in driven.logic.pins and name not in enabling]
    rise_enables = not driven.off({**{name: bool(level) for name, level in enabling.items()}, pin: True})
    sense = "positive_unate" if rise_enables else "negative_unate"
    cases = []
    for levels in itertools.product((0, 1), repeat=len(others)):
        side = tuple(zip(others, levels))
        level = int(driven.logic({name: bool(value) for name, value in side}))
        cases.append(ThreeStateCase(pin, output, side, sense, level, rise_enables))
    return cases


def sensitising_states(function, pin, output, inputs):
    """Every side-input state in which a change of pin changes the output, in binary order."""
    others = [name for name in inputs if name != pin]
    states = []
    for levels in itertools.product((0, 1), repeat=len(others)):
        values = dict(zip(others, (bool(level) for level in levels)))
        low = function({**values, pin: False})
        high = function({**values, pin: True})
        if low == high:
            continue
        sense = "positive_unate" if high else "negative_unate"
        side = tuple((name, level) for name, level in zip(others, levels) if name in function.pins)
        states.append(ArcState(pin, output, side, sense))
    # a side pin the function ignores gives repeated states; keep one of each
    unique = list(dict.fromkeys(states))
    return unique


def outputs_switching(functions, pin, side):
    """Outputs whose level follows a change of pin with the other inputs at side ((pin, level), ...)."""
    values = {name: bool(level) for name, level in side}
    names = []
    for output, logic in functions.items():
        values_used = {name: values.get(name, False) for name in logic.pins}
        if logic({**values_used, pin: False}) != logic({**values_used, pin: True}):
            names.append(output)
    return names


def outputs_rising(functions, pin, side, level):
    """Outputs that follow a change of pin and end high once pin has moved to level."""
    values = {name: bool(value) for name, value in side}
    names = []
    for output in outputs_switching(functions, pin, side):
        logic = functions[output]
        used = {name: values.get(name, False) for name in logic.pins}
        if logic({**used, pin: bool(level)}):
            names.append(output)
    return names


def holding_sides(functions, pin, inputs):
    """Every state of the other inputs in which a change of pin leaves every output where it is."""
    others = [name for name in inputs if name != pin]
    sides = []
    for levels in itertools.product((0, 1), repeat=len(others)):
        side = tuple(zip(others, levels))
        if not outputs_switching(functions, pin, side):
            sides.append(side)
    return sides


def timing_sense(states):
    senses = {state.sense for state in states}
    if not senses:
        raise FunctionError("no sensitising state")
    return senses.pop() if len(senses) == 1 else "non_unate"
