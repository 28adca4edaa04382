"""Liberty functions and side states"""

import itertools
import re
from dataclasses import dataclass


class FunctionError(ValueError):
    pass


_TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][\w\[\]]*)|(?P<const>[01])|(?P<op>[!&|*+^()']))")


def _tokens(text):
    tokens, at, text = [], 0, text.strip()
    while at < len(text):
        match = _TOKEN.match(text, at)
        if not match:
            raise FunctionError(f"cannot read {text!r} at {text[at:]!r}")
        at = match.end()
        kind = next(kind for kind in ("name", "const", "op") if match[kind] is not None)
        tokens.append((kind, match[kind]))
    return tokens


class _Parser:
    def __init__(self, text):
        self.text, self.tokens, self.at = text, _tokens(text), 0

    def peek(self):
        return self.tokens[self.at] if self.at < len(self.tokens) else (None, None)

    def take(self):
        token = self.peek()
        self.at += 1
        return token

    def parse(self):
        tree = self.either()
        if self.at != len(self.tokens):
            raise FunctionError(f"cannot read {self.text!r}: unexpected {self.peek()[1]!r}")
        return tree

    def either(self):
        tree = self.exclusive()
        while self.peek() in (("op", "|"), ("op", "+")):
            self.take()
            tree = ("or", tree, self.exclusive())
        return tree

    def exclusive(self):
        tree = self.both()
        while self.peek() == ("op", "^"):
            self.take()
            tree = ("xor", tree, self.both())
        return tree

    def both(self):
        tree = self.negated()
        while True:
            kind, value = self.peek()
            if (kind, value) in (("op", "&"), ("op", "*")):
                self.take()
            # Two operands side by side are Liberty's AND.
            elif not (kind in ("name", "const") or value in ("!", "(")):
                return tree
            tree = ("and", tree, self.negated())

    def negated(self):
        if self.peek() == ("op", "!"):
            self.take()
            return ("not", self.negated())
        tree = self.atom()
        while self.peek() == ("op", "'"):
            self.take()
            tree = ("not", tree)
        return tree

    def atom(self):
        kind, value = self.take()
        if kind == "name":
            return ("pin", value)
        if kind == "const":
            return ("const", int(value))
        if (kind, value) == ("op", "("):
            tree = self.either()
            if self.take() != ("op", ")"):
                raise FunctionError(f"cannot read {self.text!r}: unbalanced parenthesis")
            return tree
        raise FunctionError(f"cannot read {self.text!r}: unexpected {value!r}")


def _evaluate(tree, levels):
    kind = tree[0]
    if kind == "pin":
        if tree[1] not in levels:
            raise FunctionError(f"the function names {tree[1]}, which is no input")
        return levels[tree[1]]
    if kind == "const":
        return tree[1]
    if kind == "not":
        return 1 - _evaluate(tree[1], levels)
    left, right = _evaluate(tree[1], levels), _evaluate(tree[2], levels)
    return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


@dataclass(frozen=True)
class Function:
    text: str
    tree: tuple

    def __call__(self, levels):
        return _evaluate(self.tree, levels)

    @property
    def pins(self):
        """The pins that the function names, each once, in the order they first appear."""
        return list(dict.fromkeys(_pins(self.tree)))


def _pins(tree):
    if tree[0] == "pin":
        return [tree[1]]
    return [pin for branch in tree[1:] if isinstance(branch, tuple) for pin in _pins(branch)]


def parse(text):
    if not text or not text.strip():
        raise FunctionError("empty function")
    return Function(text, _Parser(text).parse())


def side_states(function, inputs, related, sense):
    """Levels of the other inputs under which the output follows the related pin with the given sense."""
    if sense not in ("positive_unate", "negative_unate"):
        raise FunctionError(f"timing_sense {sense!r} is not characterised here")
    others = [pin for pin in inputs if pin != related]
    found = []
    for levels in itertools.product((0, 1), repeat=len(others)):
        state = dict(zip(others, levels))
        low, high = function(state | {related: 0}), function(state | {related: 1})
        if low != high and (high == 1) == (sense == "positive_unate"):
            found.append(state)
    return found
