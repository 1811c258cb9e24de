"""Liberty function strings: evaluation, arcs and their sensitising states."""

import itertools
import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z_0-9]*)|([!&|^()'*+])|(\S))")


class LogicError(ValueError):
    pass


def _python(function):
    words = []
    for name, operator, stray in TOKEN.findall(function):
        if stray:
            raise LogicError(f"cannot read {stray!r} in function {function!r}")
        if name:
            words.append(f"_v[{name!r}]")
        elif operator in ("!",):
            words.append(" not ")
        elif operator in ("&", "*"):
            words.append(" and ")
        elif operator in ("|", "+"):
            words.append(" or ")
        elif operator == "^":
            words.append(" != ")
        elif operator == "'":
            raise LogicError(f"postfix negation is not supported in {function!r}")
        else:
            words.append(operator)
    return "".join(words)


def evaluate(function, values):
    try:
        return int(bool(eval(_python(function), {"__builtins__": {}}, {"_v": values})))
    except KeyError as error:
        raise LogicError(f"function {function!r} names {error}, which has no value") from None
    except SyntaxError:
        raise LogicError(f"cannot read function {function!r}") from None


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
