"""Liberty function strings: evaluation, arcs and their sensitising states."""

import itertools
import re

from ..errors import BremlimError

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z_0-9]*)|([!&|^()'*+])|(\S))")


class LogicError(BremlimError, ValueError):
    pass


def _tokens(function):
    tokens = []
    for name, operator, stray in TOKEN.findall(function):
        if stray:
            raise LogicError(f"cannot read {stray!r} in function {function!r}")
        tokens.append(name or operator)
    return tokens


class _Parser:
    """Liberty precedence, tightest first: ! and postfix ', then ^, then & or *, then | or +."""

    def __init__(self, function, values):
        self.function, self.values = function, values
        self.tokens, self.position = _tokens(function), 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        if token is None:
            raise LogicError(f"function {self.function!r} ends too early")
        self.position += 1
        return token

    def parse(self):
        value = self.either()
        if self.peek() is not None:
            raise LogicError(f"cannot read {self.peek()!r} in function {self.function!r}")
        return value

    def either(self):
        value = self.both()
        while self.peek() in ("|", "+"):
            self.take()
            value = self.both() | value
        return value

    def both(self):
        value = self.differ()
        while self.peek() in ("&", "*"):
            self.take()
            value = self.differ() & value
        return value

    def differ(self):
        value = self.unary()
        while self.peek() == "^":
            self.take()
            value = self.unary() ^ value
        return value

    def unary(self):
        token = self.take()
        if token == "!":
            value = 1 - self.unary()
        elif token == "(":
            value = self.either()
            if self.take() != ")":
                raise LogicError(f"unbalanced parentheses in function {self.function!r}")
        elif token[0].isalpha() or token[0] == "_":
            if token not in self.values:
                raise LogicError(f"function {self.function!r} names {token!r}, which has no value")
            value = int(bool(self.values[token]))
        else:
            raise LogicError(f"cannot read {token!r} in function {self.function!r}")
        while self.peek() == "'":
            self.take()
            value = 1 - value
        return value


def evaluate(function, values):
    return _Parser(function, values).parse()


def names(function):
    return sorted({name for name, _, _ in TOKEN.findall(function) if name})


def sensitising_states(function, inputs, related):
    """Side-input states in which the output follows the related pin, with the sense of each."""
    side = [name for name in inputs if name != related]
    states = []
    for bits in itertools.product((0, 1), repeat=len(side)):
        state = dict(zip(side, bits))
        low = evaluate(function, {**state, related: 0})
        high = evaluate(function, {**state, related: 1})
        if low != high:
            states.append((state, "positive_unate" if high > low else "negative_unate"))
    return states


def steady_states(function, inputs, related):
    """Side-input states in which the related pin toggles and the output stays put."""
    side = [name for name in inputs if name != related]
    states = []
    for bits in itertools.product((0, 1), repeat=len(side)):
        state = dict(zip(side, bits))
        if evaluate(function, {**state, related: 0}) == evaluate(function, {**state, related: 1}):
            states.append(state)
    return states


def timing_sense(function, inputs, related):
    senses = {sense for _, sense in sensitising_states(function, inputs, related)}
    if not senses:
        return None
    return senses.pop() if len(senses) == 1 else "non_unate"


def when(state):
    """A Liberty when string such as !A&SLEEP, in the order given."""
    return "&".join(name if value else f"!{name}" for name, value in state.items())
