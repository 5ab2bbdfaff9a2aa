"""Timing arcs from Liberty functions."""

import itertools
import re
from dataclasses import dataclass
from typing import Mapping, Sequence

# Expression tree: ("pin", name), ("const", bool), ("not", e), ("and" | "or" | "xor", e, e)
Expr = tuple

State = tuple[tuple[str, bool], ...]

SENSES = ("positive_unate", "negative_unate")

_TOKEN = re.compile(r"[A-Za-z0-9_]+|[!'*&+|^()]")
_SPACE = re.compile(r"\s*")
_OPERATORS = set("!'*&+|^()")


class FunctionError(Exception):
    """Garbled or unsupported function text."""


def _tokenize(text: str) -> list[str]:
    tokens = []
    position = 0
    while True:
        position = _SPACE.match(text, position).end()
        if position == len(text):
            return tokens
        match = _TOKEN.match(text, position)
        if match is None:
            raise FunctionError(
                f"unknown character {text[position]!r} at column {position + 1} of function {text!r}")
        word = match.group()
        if word[0].isdigit() and word not in ("0", "1"):
            raise FunctionError(f"{word!r} is neither a pin name nor 0 or 1 in function {text!r}")
        tokens.append(word)
        position = match.end()


class _Parser:
    def __init__(self, text: str):
        self.text = text
        self.tokens = _tokenize(text)
        self.index = 0

    def fail(self, message: str):
        raise FunctionError(f"{message} in function {self.text!r}")

    def peek(self) -> str | None:
        return self.tokens[self.index] if self.index < len(self.tokens) else None

    def take(self) -> str | None:
        token = self.peek()
        self.index += 1
        return token

    def parse(self) -> Expr:
        if not self.tokens:
            self.fail("no expression")
        expr = self.or_expr()
        token = self.peek()
        if token == ")":
            self.fail("unbalanced parentheses")
        if token is not None:
            self.fail(f"unexpected {token!r}")
        return expr

    def or_expr(self) -> Expr:
        expr = self.and_expr()
        while self.peek() in ("+", "|"):
            self.take()
            expr = ("or", expr, self.and_expr())
        return expr

    def and_expr(self) -> Expr:
        expr = self.xor_expr()
        while True:
            token = self.peek()
            if token in ("*", "&"):
                self.take()
            elif token is None or (token in _OPERATORS and token not in ("(", "!")):
                return expr
            # anything else that starts an operand is an AND by juxtaposition
            expr = ("and", expr, self.xor_expr())

    def xor_expr(self) -> Expr:
        expr = self.unary()
        while self.peek() == "^":
            self.take()
            expr = ("xor", expr, self.unary())
        return expr

    def unary(self) -> Expr:
        if self.peek() == "!":
            self.take()
            return ("not", self.unary())
        expr = self.primary()
        while self.peek() == "'":
            self.take()
            expr = ("not", expr)
        return expr

    def primary(self) -> Expr:
        token = self.take()
        if token is None:
            self.fail("operand missing at the end")
        if token == "(":
            expr = self.or_expr()
            if self.take() != ")":
                self.fail("unbalanced parentheses")
            return expr
        if token in _OPERATORS:
            self.fail(f"operator {token!r} where an operand is expected")
        if token in ("0", "1"):
            return ("const", token == "1")
        return ("pin", token)


def parse_function(text: str) -> Expr:
    return _Parser(text).parse()


def evaluate(expr: Expr, values: Mapping[str, bool]) -> bool:
    kind = expr[0]
    if kind == "pin":
        if expr[1] not in values:
            raise FunctionError(f"pin {expr[1]} has no value")
        return bool(values[expr[1]])
    if kind == "const":
        return expr[1]
    if kind == "not":
        return not evaluate(expr[1], values)
    left = evaluate(expr[1], values)
    right = evaluate(expr[2], values)
    if kind == "and":
        return left and right
    if kind == "or":
        return left or right
    return left != right


def pins_of(expr: Expr) -> frozenset[str]:
    kind = expr[0]
    if kind == "pin":
        return frozenset([expr[1]])
    if kind == "const":
        return frozenset()
    return frozenset().union(*(pins_of(operand) for operand in expr[1:]))


def when_of(state: State) -> str:
    if not state:
        raise ValueError("an empty state has no when string")
    return "&".join(name if value else f"!{name}" for name, value in state)


def state_tag(state: State) -> str:
    """A side state as a file-name-safe word, such as A2hi_B1lo."""
    return "_".join(f"{name}{'hi' if value else 'lo'}" for name, value in state) or "none"


def input_states(inputs: Sequence[str]) -> list[State]:
    return [tuple(zip(inputs, values))
            for values in itertools.product((False, True), repeat=len(inputs))]


@dataclass(frozen=True)
class Arc:
    related_pin: str
    output: str
    sense: str
    state: State

    def __post_init__(self):
        if self.sense not in SENSES:
            raise ValueError(f"arc {self.related_pin} to {self.output} has sense {self.sense!r}")

    @property
    def when(self) -> str | None:
        return when_of(self.state) if self.state else None

    @property
    def sdf_cond(self) -> str | None:
        if not self.state:
            return None
        return " && ".join(f"{name} == 1'b{int(value)}" for name, value in self.state)

    @property
    def output_edge_for_rising_input(self) -> str:
        return "rise" if self.sense == "positive_unate" else "fall"


def arcs_of(function: str, inputs: Sequence[str], output: str) -> dict[str, list[Arc]]:
    expr = parse_function(function)

    # check the pin list against the function
    if len(set(inputs)) != len(inputs):
        raise FunctionError(f"inputs {list(inputs)} name a pin twice")
    if output in inputs:
        raise FunctionError(f"output {output} is also listed as an input")
    missing = sorted(pins_of(expr) - set(inputs))
    if missing:
        raise FunctionError(f"function {function!r} uses {missing}, which are not inputs")
    unused = [name for name in inputs if name not in pins_of(expr)]
    if unused:
        raise FunctionError(f"inputs {unused} do not appear in function {function!r}")

    # find the side states that sensitise each pin
    arcs = {}
    for pin in inputs:
        others = [name for name in inputs if name != pin]
        arcs[pin] = []
        for state in input_states(others):
            low = evaluate(expr, {**dict(state), pin: False})
            high = evaluate(expr, {**dict(state), pin: True})
            if low != high:
                sense = "positive_unate" if high else "negative_unate"
                arcs[pin].append(Arc(pin, output, sense, state))
        if not arcs[pin]:
            raise FunctionError(f"input {pin} never changes {output} in function {function!r}")
    return arcs


def group_sense(arcs: Sequence[Arc]) -> str:
    senses = {arc.sense for arc in arcs}
    if not senses:
        raise ValueError("no arcs to take a sense from")
    if len(senses) == 1:
        return senses.pop()
    return "non_unate"
