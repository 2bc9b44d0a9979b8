"""Liberty Boolean functions: parsed once, evaluated for any input vector."""

import re
from dataclasses import dataclass

from ..errors import InputError

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<name>[A-Za-z_][\w\[\].]*)
  | (?P<constant>[01](?![\w.\[]))
  | (?P<operator>[!'&*|+^()])
""", re.VERBOSE)

# Inversion binds first, then XOR, then AND, then OR, each group read left to right.
OR = ("|", "+")
AND = ("&", "*")
XOR = ("^",)


@dataclass(frozen=True)
class Function:
    text: str
    tree: tuple

    @property
    def names(self):
        """Pin and state names in the order they first appear."""
        found = []
        stack = [self.tree]
        while stack:
            node = stack.pop()
            if node[0] == "name":
                found.append(node[1])
            elif node[0] != "constant":
                stack.extend(reversed(node[1:]))
        return tuple(dict.fromkeys(found))

    def evaluate(self, levels):
        """0 or 1 for levels, a mapping of every name in the function to 0 or 1."""
        return _value(self.tree, levels, self.text)


def _value(node, levels, text):
    kind = node[0]
    if kind == "constant":
        return node[1]
    if kind == "name":
        if node[1] not in levels:
            raise ValueError(f"function {text!r} needs a level for {node[1]}")
        level = levels[node[1]]
        if level not in (0, 1):
            raise ValueError(f"function {text!r}: {node[1]} is {level!r}, not 0 or 1")
        return int(level)
    if kind == "not":
        return 1 - _value(node[1], levels, text)
    left, right = _value(node[1], levels, text), _value(node[2], levels, text)
    if kind == "and":
        return left & right
    if kind == "or":
        return left | right
    return left ^ right


class _Parser:
    def __init__(self, text, fail):
        self.fail = fail
        self.tokens = []
        position = 0
        while position < len(text):
            match = TOKEN.match(text, position)
            if not match:
                fail(f"has '{text[position]}' at character {position + 1}, which is no pin, constant or operator")
            if match.lastgroup != "space":
                self.tokens.append((match.lastgroup, match.group()))
            position = match.end()
        self.index = 0

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else (None, None)

    def take(self):
        token = self.peek()
        self.index += 1
        return token

    def starts_operand(self):
        kind, text = self.peek()
        return kind in ("name", "constant") or text in ("(", "!")

    def whole(self):
        if not self.tokens:
            self.fail("is empty")
        tree = self.either()
        kind, text = self.peek()
        if text == ")":
            self.fail("has a ')' that closes no '('")
        if kind is not None:
            self.fail(f"has '{text}' where an operator belongs")
        return tree

    def either(self):
        tree = self.both()
        while self.peek()[1] in OR:
            self.take()
            tree = ("or", tree, self.both())
        return tree

    def both(self):
        tree = self.exclusive()
        while True:
            if self.peek()[1] in AND:
                self.take()
            elif not self.starts_operand():
                return tree
            tree = ("and", tree, self.exclusive())

    def exclusive(self):
        tree = self.inverted()
        while self.peek()[1] in XOR:
            self.take()
            tree = ("xor", tree, self.inverted())
        return tree

    def inverted(self):
        if self.peek()[1] == "!":
            self.take()
            return ("not", self.inverted())
        tree = self.operand()
        while self.peek()[1] == "'":
            self.take()
            tree = ("not", tree)
        return tree

    def operand(self):
        kind, text = self.take()
        if kind == "name":
            return ("name", text)
        if kind == "constant":
            return ("constant", int(text))
        if text == "(":
            tree = self.either()
            if self.take()[1] != ")":
                self.fail("has a '(' that is never closed")
            return tree
        if kind is None:
            self.fail("ends where a pin, a constant or '(' belongs")
        self.fail(f"has '{text}' where a pin, a constant or '(' belongs")


def parse_function(text, names, path, line, where):
    """The Function of a Liberty function string.

    names are the pins and state variables it may use (None takes any name). Errors are an
    InputError at path and line that start with where, such as "sg13g2_nand2_1 pin Y function".
    """
    def fail(reason):
        raise InputError(path, line, f"{where} \"{text}\" {reason}")

    function = Function(text, _Parser(text, fail).whole())
    if names is not None:
        known = set(names)
        unknown = [name for name in function.names if name not in known]
        if unknown:
            fail(f"names {', '.join(unknown)}, which the cell does not have")
    return function
