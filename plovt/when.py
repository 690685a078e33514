import itertools
import re


class WhenError(ValueError):
    pass


_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
_CONSTANT = re.compile(r"[01](?![A-Za-z0-9_])")
_OPERATORS = "!'&*|+^()"
_BINARY = {"&": "and", "*": "and", "|": "or", "+": "or", "^": "xor"}


# TOKENS

def _tokens(text):
    if not isinstance(text, str):
        raise WhenError(f"expression {text!r} is not text")
    tokens = []
    position = 0
    while position < len(text):
        character = text[position]
        if character.isspace():
            position += 1
            continue
        match = _NAME.match(text, position) or _CONSTANT.match(text, position)
        if match:
            tokens.append(match.group())
            position = match.end()
        elif character in _OPERATORS:
            tokens.append(character)
            position += 1
        else:
            raise WhenError(f"{text!r}: unknown character {character!r} at {position}")
    if not tokens:
        raise WhenError("empty expression")
    return tokens


# PARSER

class _Parser:
    def __init__(self, text):
        self.text = text
        self.tokens = _tokens(text)
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        if token is None:
            raise WhenError(f"{self.text!r}: expression ends early")
        self.position += 1
        return token

    def binary(self, operators, operand):
        node = operand()
        while self.peek() in operators:
            node = (_BINARY[self.take()], node, operand())
        return node

    # XOR binds tighter than AND, in the order the Liberty Reference Manual gives for
    # the function attribute, so A^B&C reads (A^B)&C.
    def either(self):
        return self.binary(("|", "+"), self.both)

    def both(self):
        return self.binary(("&", "*"), self.exclusive)

    def exclusive(self):
        return self.binary(("^",), self.inverted)

    def inverted(self):
        if self.peek() == "!":
            self.take()
            return ("not", self.inverted())
        node = self.atom()
        while self.peek() == "'":
            self.take()
            node = ("not", node)
        return node

    def atom(self):
        token = self.take()
        if token == "(":
            node = self.either()
            if self.take() != ")":
                raise WhenError(f"{self.text!r}: unbalanced parenthesis")
            return node
        if token in ("0", "1"):
            return ("constant", token == "1")
        if _NAME.fullmatch(token):
            return ("name", token)
        raise WhenError(f"{self.text!r}: operand expected, read {token!r}")


def parse(text):
    parser = _Parser(text)
    node = parser.either()
    if parser.peek() is not None:
        raise WhenError(f"{text!r}: unexpected {parser.peek()!r} (AND is written & or *)")
    return node


# EVALUATION

def _names(node):
    kind = node[0]
    if kind == "name":
        return {node[1]}
    if kind == "constant":
        return set()
    return set().union(*(_names(child) for child in node[1:]))


def _value(node, assignment):
    kind = node[0]
    if kind == "constant":
        return node[1]
    if kind == "name":
        if node[1] not in assignment:
            raise WhenError(f"no value for {node[1]}")
        value = assignment[node[1]]
        if value not in (0, 1):
            raise WhenError(f"{node[1]} is {value!r}, not 0 or 1")
        return bool(value)
    if kind == "not":
        return not _value(node[1], assignment)
    left, right = _value(node[1], assignment), _value(node[2], assignment)
    if kind == "and":
        return left and right
    if kind == "or":
        return left or right
    return left != right


def names(text) -> set:
    return _names(parse(text))


def evaluate(text, assignment: dict[str, int]) -> bool:
    return _value(parse(text), assignment)


def satisfying(text, pins) -> frozenset:
    pins = tuple(pins)
    if len(set(pins)) != len(pins):
        raise WhenError(f"pin list {pins} names a pin twice")
    node = parse(text)
    unknown = _names(node) - set(pins)
    if unknown:
        raise WhenError(f"{text!r}: {', '.join(sorted(unknown))} not among the pins {', '.join(pins)}")
    return frozenset(
        values for values in itertools.product((0, 1), repeat=len(pins))
        if _value(node, dict(zip(pins, values)))
    )
