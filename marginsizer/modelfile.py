import ast
import operator
import re
from functools import lru_cache
from pathlib import Path

from .errors import InputError

OPERATORS = {
    ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
    ast.Div: operator.truediv, ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos,
}


@lru_cache(maxsize=None)
def lines(path):
    # The kit's model files are Latin-1 (a micro sign in a header), which a UTF-8 read refuses.
    try:
        return tuple(Path(path).read_text(encoding="latin-1").splitlines())
    except FileNotFoundError:
        raise InputError(path, "model file not found") from None
    except OSError as error:
        raise InputError(path, f"cannot read the model file: {error.strerror}") from None


def evaluate(expression, names):
    """Value of a SPICE parameter expression made of numbers, names and + - * / **."""
    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in names:
                raise KeyError(node.id)
            return names[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        raise ValueError(ast.dump(node))

    return walk(ast.parse(expression.strip(), mode="eval"))


def scope(path, section=None, subckt=None, model=None):
    """(line number, text) of the part of a model file inside '.LIB section', '.subckt name' or
    the statement '.model name' with its continuation lines; the whole file when none is given."""
    text = lines(path)
    numbered = list(enumerate(text, 1))
    if section is None and subckt is None and model is None:
        return numbered, ""
    if section is not None:
        start = re.compile(r"^\s*\.LIB\s+" + re.escape(section) + r"\s*$", re.I)
        end = re.compile(r"^\s*\.ENDL", re.I)
        where = f" in .LIB {section}"
    elif subckt is not None:
        start = re.compile(r"^\s*\.subckt\s+" + re.escape(subckt) + r"\s", re.I)
        end = re.compile(r"^\s*\.ends", re.I)
        where = f" in .subckt {subckt}"
    else:
        start = re.compile(r"^\s*\.model\s+" + re.escape(model) + r"\s", re.I)
        end = re.compile(r"^\s*[^+\s*]")
        where = f" in .model {model}"
    for index, (number, line) in enumerate(numbered):
        if start.match(line):
            inside = [(number, line[start.match(line).end():])] if model is not None else []
            for following in numbered[index + 1:]:
                if end.match(following[1]):
                    return inside, where
                inside.append(following)
            if model is not None:
                return inside, where
            raise InputError(path, f"{where.strip()} is not closed", number)
    raise InputError(path, f"{where.strip()} not found")


def read_param(path, name, section=None, subckt=None, model=None):
    """Value of 'name = number' (a product of numbers allowed) in a model file, inside the part
    that section, subckt or model names."""
    inside, where = scope(path, section, subckt, model)
    pattern = re.compile(r"(?<![\w.])" + re.escape(name) + r"\s*=\s*'?([^\s()']+)", re.I)
    for number, text in inside:
        if text.lstrip().startswith("*"):
            continue
        found = pattern.search(text)
        if found:
            expression = found.group(1)
            try:
                value = 1.0
                for factor in expression.split("*"):
                    value *= float(factor)
            except ValueError:
                raise InputError(path, f"cannot read {name} = {expression}", number) from None
            return value
    raise InputError(path, f"parameter {name} not found{where}")


def subckt_parameters(path, subckt, elements=()):
    """Parameters of a .subckt as (name, expression, line): its '+ name = value' lines and the
    values of the named elements (R or C lines such as 'Rsub n1 n2 R = expression')."""
    inside, _ = scope(path, subckt=subckt)
    entries = []
    element = re.compile(r"^\s*(" + "|".join(map(re.escape, elements)) + r")\s+\S+\s+\S+\s+[RC]\s*=\s*'([^']+)'",
                         re.I) if elements else None
    for number, text in inside:
        found = re.match(r"^\s*\+\s*(\w+)\s*=\s*'?([^']+?)'?\s*$", text)
        if found:
            entries.append((found.group(1).lower(), found.group(2), number))
            continue
        found = element.match(text) if element else None
        if found:
            entries.append((found.group(1).lower(), found.group(2), number))
    return tuple(entries)
