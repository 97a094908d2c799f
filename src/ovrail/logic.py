"""Liberty boolean functions"""

import itertools
import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


class FunctionError(ValueError):
    pass


def tokens(text):
    position = 0
    found = []
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        name, constant, symbol = match.groups()
        if symbol is not None and symbol not in "!()&|^*+'":
            raise FunctionError(f"function {text!r}: unexpected {symbol!r}")
        found.append(name or constant or symbol)
        position = match.end()
    return found


class Parser:
    """Liberty precedence: ! and ' bind first, then ^, then & (or *), then | (or +)."""

    def __init__(self, text):
        self.text = text
        self.tokens = tokens(text)
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self, expected=None):
        token = self.peek()
        if token is None or (expected is not None and token != expected):
            raise FunctionError(f"function {self.text!r}: expected {expected or 'more'} at token {self.position}")
        self.position += 1
        return token

    def parse(self):
        if not self.tokens:
            raise FunctionError("function is empty")
        tree = self.either()
        if self.peek() is not None:
            raise FunctionError(f"function {self.text!r}: unexpected {self.peek()!r}")
        return tree

    def either(self):
        tree = self.both()
        while self.peek() in ("|", "+"):
            self.take()
            tree = ("or", tree, self.both())
        return tree

    def both(self):
        tree = self.differ()
        while self.peek() in ("&", "*"):
            self.take()
            tree = ("and", tree, self.differ())
        return tree

    def differ(self):
        tree = self.factor()
        while self.peek() == "^":
            self.take()
            tree = ("xor", tree, self.factor())
        return tree

    def factor(self):
        token = self.take()
        if token == "!":
            tree = ("not", self.factor())
        elif token == "(":
            tree = self.either()
            self.take(")")
        elif token in ("0", "1"):
            tree = ("const", int(token))
        elif token[0].isalpha() or token[0] == "_":
            tree = ("var", token)
        else:
            raise FunctionError(f"function {self.text!r}: unexpected {token!r}")
        while self.peek() == "'":
            self.take()
            tree = ("not", tree)
        return tree


def parse(text):
    return Parser(text).parse()


def variables(tree):
    kind = tree[0]
    if kind == "var":
        return {tree[1]}
    if kind == "const":
        return set()
    return set().union(*(variables(branch) for branch in tree[1:]))


def evaluate(tree, values):
    kind = tree[0]
    if kind == "var":
        try:
            return values[tree[1]]
        except KeyError:
            raise FunctionError(f"no value for {tree[1]}") from None
    if kind == "const":
        return tree[1]
    if kind == "not":
        return 1 - evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


def states(names):
    """Every assignment of 0 and 1 to the names, in binary order."""
    for bits in itertools.product((0, 1), repeat=len(names)):
        yield dict(zip(names, bits))


def condition(state):
    """A Liberty when string for a state, such as '!a&b'."""
    return "&".join(name if value else f"!{name}" for name, value in state.items())
