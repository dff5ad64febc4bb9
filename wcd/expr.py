# SPICE expression evaluation

import ast
import math
import re


class WcdError(Exception):
    pass


SUFFIXES = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
    "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}

NUMBER = re.compile(
    r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*(?![\w.])"
)
NUMBER_ONLY = re.compile(
    r"^\s*([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*\s*$"
)


def parse_number(text):
    """Value of a SPICE number with an optional scale suffix, or None."""
    match = NUMBER_ONLY.match(text.lower())
    if not match:
        return None
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIXES[match.group(2)]
    return value


def _agauss(nominal, deviation, sigmas, draw):
    return nominal + deviation / sigmas * draw


def _gauss(nominal, relative, sigmas, draw):
    return nominal * (1 + relative / sigmas * draw)


FUNCTIONS = {
    "sqrt": math.sqrt, "abs": abs, "min": min, "max": max, "exp": math.exp,
    "log": math.log, "ln": math.log, "log10": math.log10, "pow": math.pow,
    "floor": math.floor, "ceil": math.ceil, "int": int, "nint": round,
    "sin": math.sin, "cos": math.cos, "tan": math.tan, "atan": math.atan,
    "sinh": math.sinh, "cosh": math.cosh, "tanh": math.tanh,
}
RANDOM_FUNCTIONS = {"agauss": _agauss, "gauss": _gauss}

BINARY = {
    ast.Add: lambda a, b: a + b,
    ast.Sub: lambda a, b: a - b,
    ast.Mult: lambda a, b: a * b,
    ast.Div: lambda a, b: a / b,
    ast.Pow: lambda a, b: a ** b,
}


def to_python(text):
    """Rewrite a SPICE expression as Python source."""
    source = text.strip().lower()
    if len(source) >= 2 and source[0] == source[-1] and source[0] in "'\"":
        source = source[1:-1]
    source = source.replace("{", "(").replace("}", ")").replace("^", "**")

    def number(match):
        value = float(match.group(1))
        if match.group(2):
            value *= SUFFIXES[match.group(2)]
        return repr(value)

    return NUMBER.sub(number, source)


def evaluate(text, lookup, draw=0.0):
    """Evaluate a SPICE expression; names are resolved by lookup(name).

    Every agauss or gauss call returns its nominal value moved by draw
    standard deviations, so draw=0 gives the nominal circuit.
    """
    source = to_python(text)
    try:
        tree = ast.parse(source, mode="eval")
    except SyntaxError as error:
        raise WcdError(f"cannot parse expression '{text}'") from error

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.BinOp) and type(node.op) in BINARY:
            return BINARY[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = walk(node.operand)
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.Name):
            return float(lookup(node.id))
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and not node.keywords:
            arguments = [walk(argument) for argument in node.args]
            name = node.func.id
            if name in RANDOM_FUNCTIONS:
                return RANDOM_FUNCTIONS[name](*arguments, draw)
            if name in FUNCTIONS:
                return float(FUNCTIONS[name](*arguments))
            raise WcdError(f"unknown function '{name}' in '{text}'")
        raise WcdError(f"unsupported construct in expression '{text}'")

    try:
        return walk(tree)
    except (ZeroDivisionError, OverflowError, ValueError, TypeError) as error:
        raise WcdError(f"cannot evaluate '{text}': {error}") from error


class Scope:
    """Parameters of one level, evaluated lazily, with a parent level."""

    def __init__(self, parent=None, label="global", draw=0.0):
        self.parent = parent
        self.label = label
        self.draw = draw
        self.expressions = {}
        self.values = {}
        self.busy = set()

    def define(self, name, expression):
        name = name.lower()
        self.expressions[name] = expression
        self.values.pop(name, None)

    def set_value(self, name, value):
        name = name.lower()
        self.expressions.pop(name, None)
        self.values[name] = float(value)

    def has(self, name):
        name = name.lower()
        return name in self.values or name in self.expressions

    def lookup(self, name):
        name = name.lower()
        if name in self.values:
            return self.values[name]
        if name in self.expressions:
            if name in self.busy:
                raise WcdError(f"parameter '{name}' refers to itself ({self.label})")
            self.busy.add(name)
            try:
                value = evaluate(self.expressions[name], self.lookup, self.draw)
            finally:
                self.busy.discard(name)
            self.values[name] = value
            return value
        if self.parent is not None:
            return self.parent.lookup(name)
        raise WcdError(f"unknown parameter '{name}' ({self.label})")

    def evaluate(self, expression):
        return evaluate(expression, self.lookup, self.draw)
