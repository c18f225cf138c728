"""Liberty Boolean functions: parsing, evaluation, senses and the side states that sensitise an arc."""

import itertools
import re
from dataclasses import dataclass

TOKEN = re.compile(r"\s*(?:([A-Za-z_][\w\[\]]*|[01])|([!'^&*|+()]))")

# Tighter binding first; a blank between two operands is an AND
BINARY = {"|": ("or", 1), "+": ("or", 1), "&": ("and", 2), "*": ("and", 2), "^": ("xor", 3)}


class FunctionError(ValueError):
    pass


def tokens(text):
    found, at = [], 0
    text = text.strip()
    while at < len(text):
        match = TOKEN.match(text, at)
        if not match or match.end() == at:
            raise FunctionError(f"cannot read {text[at:]!r} in the function {text!r}")
        found.append(match[1] or match[2])
        at = match.end()
    return found


def parse(text):
    """A tree of ('pin', name), ('const', 0|1), ('not', a) and (operator, a, b)."""
    words = tokens(text)
    if not words:
        raise FunctionError("the function is empty")
    position = 0

    def peek():
        return words[position] if position < len(words) else None

    def take():
        nonlocal position
        position += 1
        return words[position - 1]

    def operand():
        word = take() if peek() is not None else None
        if word == "!":
            tree = ("not", operand())
        elif word == "(":
            tree = expression(0)
            if peek() != ")":
                raise FunctionError(f"unbalanced parenthesis in {text!r}")
            take()
        elif word in ("0", "1"):
            tree = ("const", int(word))
        elif word and re.match(r"[A-Za-z_]", word):
            tree = ("pin", word)
        else:
            raise FunctionError(f"expected a pin, a constant or '(' in {text!r}")
        while peek() == "'":
            take()
            tree = ("not", tree)
        return tree

    def expression(least):
        tree = operand()
        while True:
            word = peek()
            if word in BINARY:
                operator, strength = BINARY[word]
            elif word is not None and (word in "(!" or re.match(r"[A-Za-z_01]", word)):
                operator, strength = "and", 2
            else:
                return tree
            if strength <= least:
                return tree
            if word in BINARY:
                take()
            tree = (operator, tree, expression(strength))

    tree = expression(0)
    if position != len(words):
        raise FunctionError(f"unexpected {words[position]!r} in {text!r}")
    return tree


def evaluate(tree, levels):
    kind = tree[0]
    if kind == "const":
        return tree[1]
    if kind == "pin":
        if tree[1] not in levels:
            raise FunctionError(f"the function names {tree[1]}, which is not an input")
        return int(bool(levels[tree[1]]))
    if kind == "not":
        return 1 - evaluate(tree[1], levels)
    left, right = evaluate(tree[1], levels), evaluate(tree[2], levels)
    return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


def pins(tree):
    if tree[0] == "pin":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(pins(part) for part in tree[1:]))


def verilog(tree):
    kind = tree[0]
    if kind == "const":
        return f"1'b{tree[1]}"
    if kind == "pin":
        return tree[1]
    if kind == "not":
        return f"~{verilog(tree[1])}"
    symbol = {"and": "&", "or": "|", "xor": "^"}[kind]
    return f"({verilog(tree[1])} {symbol} {verilog(tree[2])})"


def condition(levels):
    """A Liberty when string for fixed levels, such as B&!C."""
    return "&".join(pin if level else f"!{pin}" for pin, level in levels.items())


@dataclass(frozen=True)
class SideState:
    """Levels of the other inputs under which the related pin switches the output."""

    related: str
    output: str
    levels: tuple  # (pin, level) pairs in input order
    sense: str  # positive_unate or negative_unate

    @property
    def when(self):
        return condition(dict(self.levels))

    def vector(self, inputs, related_level):
        levels = dict(self.levels) | {self.related: related_level}
        return {pin: levels[pin] for pin in inputs}

    def output_edge(self, input_edge):
        """1 for a rising output, given 1 for a rising input."""
        return input_edge if self.sense == "positive_unate" else 1 - input_edge


def side_states(function, inputs, related, output):
    tree = parse(function)
    if unknown := pins(tree) - set(inputs):
        raise FunctionError(f"the function of {output} names {', '.join(sorted(unknown))}, which are not inputs")
    others = [pin for pin in inputs if pin != related]
    found = []
    for values in itertools.product((0, 1), repeat=len(others)):
        levels = dict(zip(others, values))
        low, high = (evaluate(tree, levels | {related: level}) for level in (0, 1))
        if low != high:
            found.append(SideState(related, output, tuple(levels.items()), "positive_unate" if high else "negative_unate"))
    return found


def quiet_states(function, inputs, related):
    """Levels of the other inputs under which the related pin leaves the output alone."""
    tree = parse(function)
    others = [pin for pin in inputs if pin != related]
    return [dict(zip(others, values)) for values in itertools.product((0, 1), repeat=len(others))
            if evaluate(tree, dict(zip(others, values)) | {related: 0}) == evaluate(tree, dict(zip(others, values)) | {related: 1})]


def states(inputs):
    return [dict(zip(inputs, values)) for values in itertools.product((0, 1), repeat=len(inputs))]
