"""Liberty reader and writer."""

from __future__ import annotations

import bisect
import gc
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

__all__ = [
    "Attribute",
    "Complex",
    "Group",
    "LibertyError",
    "dump",
    "format_number",
    "format_numbers",
    "parse",
    "parse_text",
]


class LibertyError(Exception):
    """A Liberty file that cannot be read, reported as `path:line: what is wrong`.

    Line 0 stands for the file as a whole, for example a file that does not exist.
    """

    def __init__(self, path: str | Path, line: int, reason: str):
        self.path = str(path)
        self.line = line
        self.reason = reason
        super().__init__(f"{self.path}:{line}: {reason}")


@dataclass
class Attribute:
    """A simple attribute, `name : value ;`.

    `quoted` says whether the value is written in quotes. None lets `dump`
    decide: numbers go out bare and every other value in quotes.
    """

    name: str
    value: str | float | bool
    line: int = field(default=0, compare=False)
    quoted: bool | None = None


@dataclass
class Complex:
    """A complex attribute, `name(value, value, ...) ;`, such as index_1 or voltage_map."""

    name: str
    values: list
    line: int = field(default=0, compare=False)
    quoted: list[bool] | None = None


class Group:
    """A Liberty group, `kind (args) { ... }`, with its children in file order."""

    __slots__ = ("kind", "args", "line", "path", "quoted", "attributes", "complex", "groups", "children")

    def __init__(self, kind: str, args: list | None = None, line: int = 0,
                 path: str = "", quoted: list[bool] | None = None):
        self.kind = kind
        self.args = list(args or [])
        self.line = line
        self.path = path
        self.quoted = quoted
        self.attributes: list[Attribute] = []
        self.complex: list[Complex] = []
        self.groups: list[Group] = []
        self.children: list[Attribute | Complex | Group] = []

    def __repr__(self) -> str:
        args = ", ".join(str(arg) for arg in self.args)
        return f"Group({self.kind} ({args}), line {self.line}, {len(self.children)} children)"

    def __eq__(self, other: object) -> bool:
        if not isinstance(other, Group):
            return NotImplemented
        return (self.kind == other.kind and self.args == other.args
                and self._quoting() == other._quoting() and self.children == other.children)

    __hash__ = None

    def _quoting(self) -> list[bool]:
        if self.quoted is not None:
            return list(self.quoted)
        return [not isinstance(arg, str) or _NUMBER.fullmatch(arg) is None for arg in self.args]

    @property
    def name(self) -> str | None:
        """The first argument, the name of a cell, pin or template."""
        return str(self.args[0]) if self.args else None

    def add(self, child: Attribute | Complex | Group) -> Attribute | Complex | Group:
        """Append a child and return it."""
        if isinstance(child, Group):
            self.groups.append(child)
        elif isinstance(child, Complex):
            self.complex.append(child)
        elif isinstance(child, Attribute):
            self.attributes.append(child)
        else:
            raise TypeError(f"a group holds attributes and groups, not {type(child).__name__}")
        self.children.append(child)
        return child

    def add_attribute(self, name: str, value, quoted: bool | None = None) -> Attribute:
        """Append a simple attribute."""
        return self.add(Attribute(name, value, quoted=quoted))

    def add_complex(self, name: str, values: list, quoted: list[bool] | None = None) -> Complex:
        """Append a complex attribute."""
        return self.add(Complex(name, list(values), quoted=quoted))

    def add_group(self, kind: str, args: list | None = None) -> Group:
        """Append an empty child group and return it."""
        return self.add(Group(kind, args, path=self.path))

    def attr(self, name: str):
        """The value of the first simple attribute called `name`, or None."""
        for attribute in self.attributes:
            if attribute.name == name:
                return attribute.value
        return None

    def attribute(self, name: str) -> Attribute | None:
        """The first simple attribute called `name`, or None."""
        for attribute in self.attributes:
            if attribute.name == name:
                return attribute
        return None

    def complex_of(self, name: str) -> list[Complex]:
        """Every complex attribute called `name`, in file order."""
        return [item for item in self.complex if item.name == name]

    def first_complex(self, name: str) -> Complex | None:
        """The first complex attribute called `name`, or None."""
        for item in self.complex:
            if item.name == name:
                return item
        return None

    def groups_of(self, kind: str) -> list[Group]:
        """Every child group of this kind, in file order."""
        return [group for group in self.groups if group.kind == kind]

    def group(self, kind: str, arg: str | None = None) -> Group | None:
        """The first child group of this kind whose first argument is `arg`, or None."""
        for group in self.groups:
            if group.kind == kind and (arg is None or (group.args and group.args[0] == arg)):
                return group
        return None


# Tokens of the Liberty text
_TOKEN = re.compile(
    r"""
    \s*(?:(?:\\[ \t]*\r?\n | /\*.*?\*/)\s*)*
    (?:
        "(?P<string>[^"\\\n]*(?:\\.[^"\\\n]*)*)"
      | (?P<word>(?:[^\s{}():;,"\\/\[] | \[[^\]\s"]*\] | /(?!\*))
                 [^\s{}():;,"\\/\[]*(?:(?:\[[^\]\s"]*\] | /(?!\*))[^\s{}():;,"\\/\[]*)*)
      | (?P<punct>[{}():;,])
      | (?P<bad>/\*|["\\]|\S)
    )
    """,
    re.VERBOSE | re.DOTALL,
)
_CONTINUATION = re.compile(r"\\\r?\n")
_NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")

_END, _STRING, _WORD = "end", "string", "word"


def parse(path: str | Path) -> Group:
    """Read a Liberty file and return its top group, normally `library`."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8", errors="replace")
    except FileNotFoundError:
        raise LibertyError(path, 0, "no such file") from None
    except OSError as error:
        raise LibertyError(path, 0, f"cannot read the file ({error.strerror or error})") from None
    return parse_text(text, str(path))


def parse_text(text: str, path: str = "<text>") -> Group:
    """Read Liberty text; `path` names it in error messages."""
    # Pause the cyclic garbage collector while the tree grows. The tree has no
    # cycles, and the collector's passes over it cost a fifth of the parse time.
    collecting = gc.isenabled()
    gc.disable()
    try:
        return _Parser(text, path).top()
    finally:
        if collecting:
            gc.enable()


class _Parser:
    def __init__(self, text: str, path: str):
        self.text = text
        self.path = path
        self.newlines = [match.start() for match in re.finditer("\n", text)]
        self.tokens = self._tokenize()

    def line(self, position: int) -> int:
        return bisect.bisect_left(self.newlines, position) + 1

    def fail(self, position: int, reason: str):
        raise LibertyError(self.path, self.line(position), reason)

    def _tokenize(self) -> list[tuple[str, str, int]]:
        tokens = []
        append = tokens.append
        for match in _TOKEN.finditer(self.text):
            kind = match.lastgroup
            if kind == "word":
                append((_WORD, match.group("word"), match.start("word")))
            elif kind == "string":
                value = match.group("string")
                if "\\" in value:
                    value = _CONTINUATION.sub("", value)
                append((_STRING, value, match.start("string") - 1))
            elif kind == "punct":
                punct = match.group("punct")
                append((punct, punct, match.start("punct")))
            else:
                self._bad(match)
        append((_END, "", max(len(self.text) - 1, 0)))
        return tokens

    def _bad(self, match: re.Match):
        found = match.group("bad")
        if found == "/*":
            self.fail(match.start("bad"), "comment is not closed with */")
        if found == '"':
            self.fail(match.start("bad"), "string is not closed with a quote on its line")
        if found == "\\":
            self.fail(match.start("bad"), "backslash is not followed by the end of the line")
        if found == "[":
            self.fail(match.start("bad"), "'[' is not closed with ']' in the same word")
        self.fail(match.start("bad"), f"unexpected character {found!r}")

    @staticmethod
    def describe(token: tuple[str, str, int]) -> str:
        kind, text, _ = token
        if kind == _END:
            return "the end of the file"
        if kind == _STRING:
            return f'"{text}"'
        return f"'{text}'"

    def arguments(self, index: int, name: str) -> tuple[list[str], list[bool], int]:
        """Read `value, value)` from index; return the values, their quoting and the index after ')'."""
        tokens = self.tokens
        values: list[str] = []
        quoted: list[bool] = []
        kind, text, position = tokens[index]
        if kind == ")":
            return values, quoted, index + 1
        while True:
            if kind != _STRING and kind != _WORD:
                self.fail(position, f"expected a value in {name}(...), found {self.describe(tokens[index])}")
            values.append(text)
            quoted.append(kind == _STRING)
            following = tokens[index + 1][0]
            if following == ")":
                return values, quoted, index + 2
            if following != ",":
                self.fail(position, f"expected ',' or ')' in {name}(...), found {self.describe(tokens[index + 1])}")
            index += 2
            kind, text, position = tokens[index]

    def top(self) -> Group:
        tokens = self.tokens
        path = self.path
        line = self.line

        # open the top group
        kind, text, position = tokens[0]
        if kind == _END:
            raise LibertyError(path, 1, "the file holds no Liberty group")
        if kind != _WORD or tokens[1][0] != "(":
            self.fail(position, f"expected a group such as library (name) {{, found {self.describe(tokens[0])}")
        args, quoted, index = self.arguments(2, text)
        if tokens[index][0] != "{":
            self.fail(position, f"{text}(...) is not followed by '{{'; the file must hold one group")
        top = Group(text, args, line(position), path, quoted)
        stack = [top]
        index += 1

        while stack:
            group = stack[-1]
            kind, text, position = tokens[index]

            # close the group
            if kind == "}":
                stack.pop()
                index += 1
                continue
            if kind == _END:
                raise LibertyError(path, line(position),
                                   f"the file ends inside {_title(group)}, which opens on line {group.line}; "
                                   "a '}' is missing")
            if kind != _WORD:
                self.fail(position, f"expected an attribute or group name in {_title(group)}, "
                                    f"found {self.describe(tokens[index])}")
            separator = tokens[index + 1][0]

            # read a simple attribute
            if separator == ":":
                value_kind, value, value_position = tokens[index + 2]
                if value_kind != _STRING and value_kind != _WORD:
                    self.fail(position, f"attribute {text} has no value before {self.describe(tokens[index + 2])}")
                if tokens[index + 3][0] != ";":
                    self.fail(value_position, f"missing ';' after the value of attribute {text}")
                attribute = Attribute(text, value, line(position), value_kind == _STRING)
                group.attributes.append(attribute)
                group.children.append(attribute)
                index += 4
                continue
            if separator != "(":
                self.fail(position, f"expected ':' or '(' after {text}, found {self.describe(tokens[index + 1])}")
            args, quoted, index = self.arguments(index + 2, text)
            ending = tokens[index][0]

            # read a complex attribute
            if ending == ";":
                item = Complex(text, args, line(position), quoted)
                group.complex.append(item)
                group.children.append(item)
                index += 1
                continue
            if ending != "{":
                self.fail(tokens[index - 1][2], f"missing ';' after complex attribute {text}(...)")

            # open a child group
            child = Group(text, args, line(position), path, quoted)
            for parent in stack:
                if parent.kind == text:
                    raise LibertyError(path, parent.line,
                                       f"{_title(parent)} is not closed before {_title(child)} "
                                       f"opens on line {child.line}; a '}}' is missing")
            group.groups.append(child)
            group.children.append(child)
            stack.append(child)
            index += 1

        # refuse text after the last brace
        if tokens[index][0] != _END:
            self.fail(tokens[index][2], f"{self.describe(tokens[index])} follows the end of {_title(top)}, "
                                        f"which opens on line {top.line}; a '}}' above may be one too many")
        return top


def _title(group: Group) -> str:
    args = ",".join(f'"{arg}"' for arg in group.args)
    return f"{group.kind} ({args})"


def format_number(value: float) -> str:
    """Write a number with 10 significant figures in positional notation, as the kit writes its tables."""
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"cannot write {value} into Liberty")
    if value == 0:
        return "0.0000000000"
    mantissa, exponent_text = f"{value:.9e}".split("e")
    sign = "-" if mantissa.startswith("-") else ""
    digits = mantissa.lstrip("-").replace(".", "")
    exponent = int(exponent_text)
    if exponent < 0:
        text = "0." + "0" * (-exponent - 1) + digits
    elif exponent >= len(digits) - 1:
        text = digits + "0" * (exponent - len(digits) + 1) + ".0"
    else:
        text = digits[:exponent + 1] + "." + digits[exponent + 1:]
    return sign + text


def format_numbers(values) -> str:
    """Write a row of numbers the way index_1, index_2 and values hold them."""
    return ", ".join(format_number(value) for value in values)


def _value_text(value, quoted: bool | None) -> str:
    if isinstance(value, bool):
        return '"true"' if value else '"false"'
    if not isinstance(value, str):
        return format_number(value)
    if quoted is None:
        quoted = _NUMBER.fullmatch(value) is None
    return f'"{value}"' if quoted else value


def dump(group: Group) -> str:
    """Write a group tree as Liberty text with 4-space indentation."""
    lines: list[str] = []
    _dump_group(group, 0, lines)
    return "\n".join(lines) + "\n"


def _dump_group(group: Group, depth: int, lines: list[str]):
    pad = "    " * depth
    quoting = group._quoting()
    args = ",".join(_value_text(arg, quoted) for arg, quoted in zip(group.args, quoting))
    lines.append(f"{pad}{group.kind} ({args}) {{")
    inner = pad + "    "
    for child in group.children:
        if isinstance(child, Attribute):
            lines.append(f"{inner}{child.name} : {_value_text(child.value, child.quoted)};")
        elif isinstance(child, Complex):
            _dump_complex(child, inner, lines)
        else:
            if child.kind == "cell" and depth == 0:
                lines.append("")
            _dump_group(child, depth + 1, lines)
    lines.append(f"{pad}}}")


def _dump_complex(item: Complex, pad: str, lines: list[str]):
    quoting = item.quoted if item.quoted is not None else [None] * len(item.values)
    texts = [_value_text(value, quoted) for value, quoted in zip(item.values, quoting)]

    # write a table one row a line
    if item.name == "values" and len(texts) > 1:
        lines.append(f"{pad}{item.name}({texts[0]}, \\")
        for text in texts[1:-1]:
            lines.append(f"{pad}    {text}, \\")
        lines.append(f"{pad}    {texts[-1]});")
        return

    separator = "," if item.name in ("define", "define_group") else ", "
    lines.append(f"{pad}{item.name}({separator.join(texts)});")
