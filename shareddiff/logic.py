# ==============================================================================
# logic.py   Liberty function expressions and their truth tables
# ==============================================================================

import itertools
import re

from .errors import SynthesisError

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!&|^()'*+])|(\S))")


class FunctionError(SynthesisError):
    pass


def tokens(text):
    found = []
    for name, operator, other in TOKEN.findall(text):
        if other:
            raise FunctionError(f"'{text}': '{other}' is no part of a Liberty function")
        found.append(name or operator)
    return found


def names(text):
    return sorted({token for token in tokens(text) if token[0].isalpha() or token[0] == "_"})


def evaluate(text, values):
    """The value of a Liberty function (! & | ^ and parentheses, * and + as & and |) for 0/1 values."""
    items = tokens(text)
    position = [0]

    def peek():
        return items[position[0]] if position[0] < len(items) else None

    def take():
        if position[0] >= len(items):
            raise FunctionError(f"'{text}': the function ends early")
        position[0] += 1
        return items[position[0] - 1]

    def primary():
        token = peek()
        if token == "!":
            take()
            return 1 - primary()
        if token == "(":
            take()
            value = either()
            if take() != ")":
                raise FunctionError(f"'{text}': a parenthesis is not closed")
            return value
        if token is None or not (token[0].isalpha() or token[0] == "_"):
            raise FunctionError(f"'{text}': a name or '(' was expected")
        take()
        if token not in values:
            raise FunctionError(f"'{text}': {token} is no pin of the cell")
        return values[token]

    def both():
        value = primary()
        while peek() in ("&", "*") or (peek() and (peek()[0].isalpha() or peek() in ("!", "("))):
            if peek() in ("&", "*"):
                take()
            value &= primary()
        return value

    def exclusive():
        value = both()
        while peek() == "^":
            take()
            value ^= both()
        return value

    def either():
        value = exclusive()
        while peek() in ("|", "+"):
            take()
            value |= exclusive()
        return value

    result = either()
    if peek() is not None:
        raise FunctionError(f"'{text}': '{peek()}' is left over")
    return result


def truth_table(text, inputs):
    """[(assignment, value)] over every assignment of the inputs, in binary order."""
    rows = []
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        assignment = dict(zip(inputs, bits))
        rows.append((assignment, evaluate(text, assignment)))
    return rows


# ------------------------------------------------------------------------------
# Next-state functions of state-holding outputs
# ------------------------------------------------------------------------------

HOLD = "N"


def next_states(text, inputs, output):
    """[(assignment, 0, 1 or HOLD)] over every assignment of the inputs, in binary order.

    HOLD marks an assignment under which the output keeps its value. An output
    that would invert itself has no stable state there, and is refused.
    """
    rows = []
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        assignment = dict(zip(inputs, bits))
        low, high = (evaluate(text, assignment | {output: state}) for state in (0, 1))
        if (low, high) == (1, 0):
            shown = ", ".join(f"{pin}={assignment[pin]}" for pin in inputs)
            raise FunctionError(f"'{text}': with {shown} {output} inverts itself, so it has no stable state")
        rows.append((assignment, HOLD if low != high else low))
    return rows


def next_state(text, assignment, output, state):
    """The value that a state-holding output settles to from state under the assignment."""
    return evaluate(text, dict(assignment) | {output: state})
