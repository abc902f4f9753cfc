import itertools
import re
from dataclasses import dataclass

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


class FunctionError(Exception):
    pass


def tokens(text):
    found = []
    position = 0
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        name, constant, symbol = match.groups()
        if symbol is not None and symbol not in "!&|^()*+'":
            raise FunctionError(f"cannot read {symbol!r} in function {text!r}")
        found.append(name or constant or symbol)
        position = match.end()
    return found


class Parser:
    """Liberty function syntax: ! and postfix ' for not, & * or juxtaposition for and, + | for or, ^."""

    def __init__(self, text):
        self.text = text
        self.tokens = tokens(text)
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def parse(self):
        if not self.tokens:
            raise FunctionError("empty function")
        tree = self.parse_or()
        if self.peek() is not None:
            raise FunctionError(f"unexpected {self.peek()!r} in function {self.text!r}")
        return tree

    # Liberty binds ^ tighter than &, and & tighter than |
    def parse_or(self):
        tree = self.parse_and()
        while self.peek() in ("|", "+"):
            self.take()
            tree = ("or", tree, self.parse_and())
        return tree

    def parse_and(self):
        tree = self.parse_xor()
        while self.peek() in ("&", "*") or self.starts_operand():
            if self.peek() in ("&", "*"):
                self.take()
            tree = ("and", tree, self.parse_xor())
        return tree

    def parse_xor(self):
        tree = self.parse_not()
        while self.peek() == "^":
            self.take()
            tree = ("xor", tree, self.parse_not())
        return tree

    def starts_operand(self):
        token = self.peek()
        return token is not None and (token in ("!", "(") or token[0].isalnum() or token[0] == "_")

    def parse_not(self):
        if self.peek() == "!":
            self.take()
            return ("not", self.parse_not())
        tree = self.parse_atom()
        while self.peek() == "'":
            self.take()
            tree = ("not", tree)
        return tree

    def parse_atom(self):
        token = self.take()
        if token is None:
            raise FunctionError(f"function {self.text!r} ends early")
        if token == "(":
            tree = self.parse_or()
            if self.take() != ")":
                raise FunctionError(f"unbalanced parenthesis in function {self.text!r}")
            return tree
        if token in ("0", "1"):
            return ("const", int(token))
        if token[0].isalpha() or token[0] == "_":
            return ("pin", token)
        raise FunctionError(f"unexpected {token!r} in function {self.text!r}")


def parse(text):
    return Parser(text).parse()


def evaluate(tree, values):
    kind = tree[0]
    if kind == "const":
        return tree[1]
    if kind == "pin":
        if tree[1] not in values:
            raise FunctionError(f"function uses pin {tree[1]}, which has no value")
        return int(bool(values[tree[1]]))
    if kind == "not":
        return 1 - evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


def pins_of(tree):
    if tree[0] == "pin":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(pins_of(branch) for branch in tree[1:]))


def verilog(tree):
    kind = tree[0]
    if kind == "const":
        return f"1'b{tree[1]}"
    if kind == "pin":
        return tree[1]
    if kind == "not":
        return f"~{verilog(tree[1])}"
    operator = {"and": "&", "or": "|", "xor": "^"}[kind]
    return f"({verilog(tree[1])} {operator} {verilog(tree[2])})"


@dataclass(frozen=True)
class Arc:
    """One input to one output, at one state of the other inputs."""
    related: str
    output: str
    sense: str
    side: tuple

    @property
    def when(self):
        return when(self.side)


def when(side):
    """A Liberty condition from (pin, value) pairs."""
    return "&".join(pin if value else f"!{pin}" for pin, value in side)


def arcs(inputs, output, function):
    """Every sensitising state of the other inputs, with the sense of the arc in that state."""
    tree = parse(function)
    unknown = pins_of(tree) - set(inputs)
    if unknown:
        raise FunctionError(f"{output}: function {function!r} uses {', '.join(sorted(unknown))}, which are not inputs")

    found = []
    for related in inputs:
        others = [pin for pin in inputs if pin != related]
        states = []
        for values in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, values))
            low = evaluate(tree, {**side, related: 0})
            high = evaluate(tree, {**side, related: 1})
            if low == high:
                continue
            states.append(tuple(sorted(side.items())))
        if not states:
            continue
        for side in states:
            sense = "positive_unate" if evaluate(tree, {**dict(side), related: 1}) else "negative_unate"
            found.append(Arc(related, output, sense, side))
    return found
