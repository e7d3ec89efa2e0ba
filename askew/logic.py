# Liberty functions and side states

import itertools
import re

_TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_]*)|(?P<const>[01])|(?P<op>[!'()*&+|^]))")


class FunctionError(ValueError):
    pass


def _tokens(text):
    tokens, position = [], 0
    text = text.strip().strip('"')
    while position < len(text):
        if text[position:].strip() == "":
            break
        match = _TOKEN.match(text, position)
        if not match:
            raise FunctionError(f"cannot read '{text[position:]}' in function {text!r}")
        tokens.append(match.group("name") or match.group("const") or match.group("op"))
        position = match.end()
    return tokens


class Function:
    """A Liberty boolean function; precedence from high to low: ! and ', ^, & * and space, + |."""

    def __init__(self, text):
        self.text = text
        self._tokens = _tokens(text)
        self._position = 0
        self.tree = self._or()
        if self._position != len(self._tokens):
            raise FunctionError(f"unexpected '{self._tokens[self._position]}' in function {text!r}")
        self.pins = sorted(set(self._names(self.tree)))

    def _peek(self):
        return self._tokens[self._position] if self._position < len(self._tokens) else None

    def _take(self):
        token = self._peek()
        self._position += 1
        return token

    def _or(self):
        node = self._and()
        while self._peek() in ("+", "|"):
            self._take()
            node = ("or", node, self._and())
        return node

    def _and(self):
        node = self._xor()
        while True:
            token = self._peek()
            if token in ("*", "&"):
                self._take()
            elif token is None or token in ("+", "|", ")", "^", "'"):
                return node
            node = ("and", node, self._xor())

    def _xor(self):
        node = self._unary()
        while self._peek() == "^":
            self._take()
            node = ("xor", node, self._unary())
        return node

    def _unary(self):
        token = self._take()
        if token == "!":
            node = ("not", self._unary())
        elif token == "(":
            node = self._or()
            if self._take() != ")":
                raise FunctionError(f"missing ')' in function {self.text!r}")
        elif token in ("0", "1"):
            node = ("const", token == "1")
        elif token is not None and re.fullmatch(r"[A-Za-z_]\w*", token):
            node = ("pin", token)
        else:
            raise FunctionError(f"unexpected '{token}' in function {self.text!r}")
        while self._peek() == "'":
            self._take()
            node = ("not", node)
        return node

    def _names(self, node):
        if node[0] == "pin":
            yield node[1]
        elif node[0] != "const":
            for child in node[1:]:
                yield from self._names(child)

    def __call__(self, values):
        return self._evaluate(self.tree, values)

    def _evaluate(self, node, values):
        kind = node[0]
        if kind == "pin":
            if node[1] not in values:
                raise FunctionError(f"pin {node[1]} has no value")
            return bool(values[node[1]])
        if kind == "const":
            return node[1]
        if kind == "not":
            return not self._evaluate(node[1], values)
        left, right = self._evaluate(node[1], values), self._evaluate(node[2], values)
        return {"and": left and right, "or": left or right, "xor": left != right}[kind]


def sensitising_states(function, pin, inputs, when=None):
    """Side-input states in which the output follows `pin`, with the sense of each."""
    sides = [name for name in inputs if name != pin]
    condition = Function(when) if when else None
    states = []
    for levels in itertools.product((0, 1), repeat=len(sides)):
        state = dict(zip(sides, levels))
        low = function({**state, pin: 0})
        high = function({**state, pin: 1})
        if low == high:
            continue
        if condition is not None and not (condition({**state, pin: 0}) and condition({**state, pin: 1})):
            continue
        states.append((state, "positive_unate" if high else "negative_unate"))
    return states


def when_string(state):
    return "&".join(name if level else f"!{name}" for name, level in sorted(state.items()))


def check_group(function, inputs, pin, sense, when=None):
    """Problems of a timing group: its when must allow only states that sensitise the pin with its sense."""
    problems = []
    sides = [name for name in inputs if name != pin]
    condition = Function(when) if when else None
    if condition is not None and pin in condition.pins:
        problems.append(f"when {when} names the switching pin {pin}")
        return problems
    allowed = sensitising = 0
    for levels in itertools.product((0, 1), repeat=len(sides)):
        state = dict(zip(sides, levels))
        if condition is not None and not condition({**state, pin: 0}):
            continue
        allowed += 1
        low, high = function({**state, pin: 0}), function({**state, pin: 1})
        if low == high:
            if condition is not None:
                problems.append(f"{when_string(state)} is allowed by when {when} but does not sensitise {pin}")
            continue
        sensitising += 1
        found = "positive_unate" if high else "negative_unate"
        if found != sense:
            problems.append(f"{when_string(state) or 'no side input'} makes {pin} {found}, not {sense}")
    if not sensitising:
        problems.append(f"no state {'allowed by ' + when if when else ''} sensitises {pin}".replace("  ", " "))
    return problems


def receiver_state(function, pin, inputs):
    """The named receiver state of a combinational pin: its first sensitising state, side inputs counted up
    in binary in the cell's input order from all low.

    The receiver tables are taken in this state and the direct runs hold every receiver in it.
    """
    found = sensitising_states(function, pin, inputs)
    if not found:
        raise FunctionError(f"pin {pin} has no named receiver state: no side state lets it switch the output")
    return found[0][0]
