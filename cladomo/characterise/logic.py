# ----------------------------------------------------------------------------
# logic.py    cell functions, input states and worst-state choice
# ----------------------------------------------------------------------------

import itertools
import math
import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|([!&|^()]))")


class LogicError(ValueError):
    """A function that cannot be parsed, or a choice with nothing to choose."""


# ------------------------------------------------------------------ parser

class Function:
    """A Boolean function in Liberty's operators: ! & | ^ and parentheses."""

    def __init__(self, text):
        self.text = text.strip()
        self._tokens = self._tokenise(self.text)
        self._position = 0
        self._tree = self._either()
        if self._position != len(self._tokens):
            raise LogicError(f"function {text!r}: unexpected {self._tokens[self._position][1]!r}")
        self.inputs = sorted(self._names(self._tree))

    @staticmethod
    def _tokenise(text):
        tokens = []
        position = 0
        while position < len(text):
            match = TOKEN.match(text, position)
            if not match or match.end() == position:
                if text[position:].strip() == "":
                    break
                raise LogicError(f"function {text!r}: cannot read {text[position:]!r}")
            name, constant, operator = match.groups()
            if name:
                tokens.append(("name", name))
            elif constant:
                tokens.append(("constant", constant == "1"))
            else:
                tokens.append(("operator", operator))
            position = match.end()
        if not tokens:
            raise LogicError(f"function {text!r} is empty")
        return tokens

    def _peek(self):
        return self._tokens[self._position] if self._position < len(self._tokens) else (None, None)

    def _take(self, operator):
        if self._peek() == ("operator", operator):
            self._position += 1
            return True
        return False

    def _either(self):
        node = self._exclusive()
        while self._take("|"):
            node = ("or", node, self._exclusive())
        return node

    def _exclusive(self):
        node = self._both()
        while self._take("^"):
            node = ("xor", node, self._both())
        return node

    def _both(self):
        node = self._unary()
        while self._take("&"):
            node = ("and", node, self._unary())
        return node

    def _unary(self):
        if self._take("!"):
            return ("not", self._unary())
        if self._take("("):
            node = self._either()
            if not self._take(")"):
                raise LogicError(f"function {self.text!r}: missing )")
            return node
        kind, value = self._peek()
        if kind in ("name", "constant"):
            self._position += 1
            return (kind, value)
        raise LogicError(f"function {self.text!r}: expected a name, a constant or (")

    def _names(self, node):
        kind = node[0]
        if kind == "name":
            return {node[1]}
        if kind == "constant":
            return set()
        return set().union(*(self._names(child) for child in node[1:]))

    # evaluation

    def __call__(self, values):
        missing = [name for name in self.inputs if name not in values]
        if missing:
            raise LogicError(f"function {self.text!r}: no value for {', '.join(missing)}")
        return self._evaluate(self._tree, values)

    def _evaluate(self, node, values):
        kind = node[0]
        if kind == "name":
            return bool(values[node[1]])
        if kind == "constant":
            return node[1]
        if kind == "not":
            return not self._evaluate(node[1], values)
        left, right = (self._evaluate(child, values) for child in node[1:])
        return {"and": left and right, "or": left or right, "xor": left != right}[kind]

    @property
    def constant(self):
        return not self.inputs

    @property
    def products_only(self):
        return all(kind != "operator" or value in ("&", "(", ")") for kind, value in self._tokens)


# ------------------------------------------------------------------ states

def states(pins):
    """Every assignment of the pins, in counting order with the last pin fastest."""
    return [dict(zip(pins, bits)) for bits in itertools.product((0, 1), repeat=len(pins))]


def sensitising(function, pin, pins):
    """Side states in which the output follows the pin, each with its sense."""
    others = [name for name in pins if name != pin]
    found = []
    for side in states(others):
        low = function({**side, pin: 0})
        high = function({**side, pin: 1})
        if low != high:
            found.append((side, "positive_unate" if high else "negative_unate"))
    return found


def minimal_true(function, pins):
    """True states in which turning any one high input low makes the function false.

    These are the states with one branch on in each dynamic node.
    """
    found = []
    for state in states(pins):
        if not function(state):
            continue
        if all(not function({**state, pin: 0}) for pin in pins if state[pin]):
            found.append(state)
    return found


def quiet_states(function, pin, pins):
    """Side states in which a change of the pin leaves the output unchanged."""
    others = [name for name in pins if name != pin]
    return [side for side in states(others)
            if function({**side, pin: 0}) == function({**side, pin: 1})]


def condition(state):
    """The Liberty when-string of a state, such as "!CK&A&B"."""
    return "&".join(name if value else f"!{name}" for name, value in state.items())


def describe(state):
    return " ".join(f"{name}={value}" for name, value in state.items()) or "no side input"


# ------------------------------------------------------------------ worst state

def pick_greatest(values, what):
    """The key whose value is greatest; every value must be a finite number."""
    if not values:
        raise LogicError(f"{what}: nothing to choose from")
    for key, value in values.items():
        if value is None or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise LogicError(f"{what}: no usable figure for {key} ({value!r})")
    return max(values, key=lambda key: values[key])
