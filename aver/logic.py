"""Liberty boolean functions"""

import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z_0-9\[\]]*)|([01])|(.))")


class FunctionError(ValueError):
    pass


def tokens(text):
    items = []
    for match in TOKEN.finditer(text):
        name, constant, symbol = match.groups()
        if name:
            items.append(("name", name))
        elif constant:
            items.append(("const", int(constant)))
        elif symbol and not symbol.isspace():
            items.append(("op", symbol))
    return items


class Function:
    """A parsed Liberty function such as "(D&!SCE) | (SCD&SCE)"."""

    def __init__(self, text):
        self.text = text
        self._items = tokens(text)
        self._position = 0
        self._tree = self._parse_or()
        if self._position != len(self._items):
            raise FunctionError(f"cannot read function {text!r}")

    # Precedence from lowest: | and +, ^, & and * and juxtaposition, ! and postfix '
    def _peek(self):
        if self._position < len(self._items):
            return self._items[self._position]
        return (None, None)

    def _take(self):
        item = self._peek()
        self._position += 1
        return item

    def _parse_or(self):
        node = self._parse_xor()
        while self._peek() in (("op", "|"), ("op", "+")):
            self._take()
            node = ("or", node, self._parse_xor())
        return node

    def _parse_xor(self):
        node = self._parse_and()
        while self._peek() == ("op", "^"):
            self._take()
            node = ("xor", node, self._parse_and())
        return node

    def _parse_and(self):
        node = self._parse_not()
        while True:
            kind, value = self._peek()
            if (kind, value) in (("op", "&"), ("op", "*")):
                self._take()
                node = ("and", node, self._parse_not())
            elif kind in ("name", "const") or (kind, value) in (("op", "("), ("op", "!")):
                node = ("and", node, self._parse_not())
            else:
                return node

    def _parse_not(self):
        if self._peek() == ("op", "!"):
            self._take()
            return ("not", self._parse_not())
        node = self._parse_atom()
        while self._peek() == ("op", "'"):
            self._take()
            node = ("not", node)
        return node

    def _parse_atom(self):
        kind, value = self._take()
        if kind == "name":
            return ("pin", value)
        if kind == "const":
            return ("const", value)
        if (kind, value) == ("op", "("):
            node = self._parse_or()
            if self._take() != ("op", ")"):
                raise FunctionError(f"unbalanced parenthesis in {self.text!r}")
            return node
        raise FunctionError(f"cannot read function {self.text!r}")

    def pins(self):
        found = []

        def walk(node):
            if node[0] == "pin" and node[1] not in found:
                found.append(node[1])
            for child in node[1:]:
                if isinstance(child, tuple):
                    walk(child)

        walk(self._tree)
        return found

    def __call__(self, levels):
        def value(node):
            kind = node[0]
            if kind == "pin":
                if node[1] not in levels:
                    raise FunctionError(f"{self.text!r} needs pin {node[1]}")
                return 1 if levels[node[1]] else 0
            if kind == "const":
                return node[1]
            if kind == "not":
                return 1 - value(node[1])
            left, right = value(node[1]), value(node[2])
            if kind == "and":
                return left & right
            if kind == "or":
                return left | right
            return left ^ right

        return value(self._tree)
