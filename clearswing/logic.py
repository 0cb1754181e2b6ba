import itertools
import re

TOKEN = re.compile(r"\s*(?:(\w+)|(&&|\|\||[!~&|^?:()]))")


class LogicError(Exception):
    pass


# PARSER

def tokens(expression):
    found, position = [], 0
    text = expression.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise LogicError(f"unreadable {text[position:position + 10]!r} in {expression!r}")
        found.append(match[1] or {"&&": "&", "||": "|", "~": "!"}.get(match[2], match[2]))
        position = match.end()
    return found


class Parser:
    """Verilog-style expressions of single-bit names: ! ~ & && ^ | || ?: and parentheses, with Verilog's binding."""

    def __init__(self, expression):
        self.expression = expression
        self.tokens = tokens(expression)
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self, expected=None):
        token = self.peek()
        if token is None or (expected is not None and token != expected):
            raise LogicError(f"expected {expected or 'more'} in {self.expression!r}")
        self.position += 1
        return token

    def parse(self):
        tree = self.conditional()
        if self.peek() is not None:
            raise LogicError(f"unexpected {self.peek()!r} in {self.expression!r}")
        return tree

    def conditional(self):
        condition = self.binary(0)
        if self.peek() != "?":
            return condition
        self.take("?")
        when_true = self.conditional()
        self.take(":")
        return ("?", condition, when_true, self.conditional())

    # Verilog binds & before ^ before |.
    LEVELS = ("|", "^", "&")

    def binary(self, level):
        if level == len(self.LEVELS):
            return self.unary()
        tree = self.binary(level + 1)
        while self.peek() == self.LEVELS[level]:
            self.take()
            tree = (self.LEVELS[level], tree, self.binary(level + 1))
        return tree

    def unary(self):
        token = self.take()
        if token == "!":
            return ("!", self.unary())
        if token == "(":
            tree = self.conditional()
            self.take(")")
            return tree
        if token in ("0", "1"):
            return ("constant", token == "1")
        if not re.fullmatch(r"[A-Za-z_]\w*", token):
            raise LogicError(f"unexpected {token!r} in {self.expression!r}")
        return ("name", token)


def names(tree):
    if tree[0] == "name":
        return {tree[1]}
    if tree[0] == "constant":
        return set()
    return set().union(*(names(branch) for branch in tree[1:]))


def value(tree, inputs):
    kind = tree[0]
    if kind == "name":
        if tree[1] not in inputs:
            raise LogicError(f"no value for {tree[1]}")
        return bool(inputs[tree[1]])
    if kind == "constant":
        return tree[1]
    if kind == "!":
        return not value(tree[1], inputs)
    if kind == "?":
        return value(tree[2], inputs) if value(tree[1], inputs) else value(tree[3], inputs)
    first, second = value(tree[1], inputs), value(tree[2], inputs)
    return {"&": first and second, "|": first or second, "^": first != second}[kind]


def evaluate(expression, inputs):
    return value(Parser(expression).parse(), inputs)


# SIDE STATES

def pair_values(pairs, state):
    """Pin values of every pair from the state of its true pin."""
    return {pin: (high if index == 0 else not high) for (true, complement), high in zip(pairs, state)
            for index, pin in enumerate((true, complement))}


def states_reaching(functions, pairs, pair):
    """The first state of the other pairs under which an output follows the pair's true input in the same sense,
    and the first under which one follows it inverted, each None where there is none, and refused where there is
    neither. The characteriser runs the first, or the second where there is no first.

    States with the fewest true pins come first, and among those the earliest in port order. Each state maps the
    other pairs' true pins to their values.
    """
    others = [other for other in pairs if other != pair]
    reached = [expression for expression in functions.values() if pair[0] in names(Parser(expression).parse())]
    if not reached:
        raise LogicError(f"no output function reads {pair[0]}")
    candidates = sorted(itertools.product((False, True), repeat=len(others)),
                        key=lambda state: (sum(state), [not high for high in state]))
    found = {True: None, False: None}
    for state in candidates:
        fixed = pair_values(others, state)
        for expression in reached:
            low = evaluate(expression, {**fixed, **pair_values([pair], (False,))})
            high = evaluate(expression, {**fixed, **pair_values([pair], (True,))})
            if low != high and found[high] is None:
                found[high] = {true: value for (true, _), value in zip(others, state)}
    if found[True] is None and found[False] is None:
        raise LogicError(f"no state of the other inputs lets {pair[0]} reach an output")
    return found[True], found[False]
