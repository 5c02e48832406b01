# Strict reader for the Liberty files that char/ writes

import re
from dataclasses import dataclass
from pathlib import Path

CONTINUATION = re.compile(r"\\[ \t\r]*\n")
WORD = re.compile(r'(?:[^\s(){}:;,"\\/]|/(?!\*))+')
PUNCTUATION = "(){}:;,"


class LibertyError(Exception):
    def __init__(self, path, line, message):
        super().__init__(f"{path}:{line}: {message}")
        self.path = path
        self.line = line
        self.message = message


@dataclass
class Attribute:
    name: str
    value: object  # str for a simple attribute, list of str for a complex one
    line: int
    complex: bool


class Group:
    def __init__(self, kind, args, path, line, parent=None):
        self.kind = kind
        self.args = args
        self.path = path
        self.line = line
        self.parent = parent
        self.attributes = []
        self.groups = []

    def __repr__(self):
        return f"Group({self.kind!r}, {self.args!r}, line {self.line})"

    @property
    def name(self):
        return self.args[0] if self.args else None

    def children(self, kind=None):
        return [group for group in self.groups if kind is None or group.kind == kind]

    def find(self, kind, name=None):
        for group in self.groups:
            if group.kind == kind and (name is None or group.name == name):
                return group
        return None

    def entry(self, name):
        for attribute in self.attributes:
            if attribute.name == name:
                return attribute
        return None

    def entries(self, name):
        return [attribute for attribute in self.attributes if attribute.name == name]

    def attribute(self, name, default=None):
        found = self.entry(name)
        return default if found is None else found.value

    def library(self):
        group = self
        while group.parent is not None:
            group = group.parent
        return group

    def error(self, message, line=None):
        return LibertyError(self.path, self.line if line is None else line, message)


@dataclass
class Table:
    index_1: list
    index_2: list
    values: list  # values[i][j]: i along index_1, j along index_2; an absent axis has one entry

    def at(self, row, column):
        return self.values[row][column]

    def largest(self):
        return max(max(row) for row in self.values)


# Tokens

def _tokens(text, path):
    tokens = []
    line, at, end = 1, 0, len(text)
    while at < end:
        char = text[at]
        if char == "\n":
            line += 1
            at += 1
        elif char in " \t\r\f\v":
            at += 1
        elif char == "\\":
            match = CONTINUATION.match(text, at)
            if not match:
                raise LibertyError(path, line, "backslash that does not end the line")
            line += 1
            at = match.end()
        elif text.startswith("/*", at):
            close = text.find("*/", at + 2)
            if close < 0:
                raise LibertyError(path, line, "comment is not closed")
            line += text.count("\n", at, close)
            at = close + 2
        elif char == '"':
            start, at, chars = line, at + 1, []
            while True:
                if at >= end or text[at] == "\n":
                    raise LibertyError(path, start, "string is not closed")
                if text[at] == '"':
                    break
                match = CONTINUATION.match(text, at) if text[at] == "\\" else None
                if match:
                    line += 1
                    at = match.end()
                else:
                    chars.append(text[at])
                    at += 1
            tokens.append(("string", "".join(chars), start))
            at += 1
        elif char in PUNCTUATION:
            tokens.append((char, char, line))
            at += 1
        else:
            match = WORD.match(text, at)
            if not match:
                raise LibertyError(path, line, f"unexpected character {char!r}")
            tokens.append(("word", match.group(), line))
            at = match.end()
    return tokens, tokens[-1][2] if tokens else 1


# Statements

class _Parser:
    def __init__(self, text, path):
        self.path = path
        self.tokens, self.last_line = _tokens(text, path)
        self.at = 0

    def peek(self):
        return self.tokens[self.at] if self.at < len(self.tokens) else None

    def take(self):
        token = self.peek()
        self.at += 1
        return token

    def fail(self, line, message):
        raise LibertyError(self.path, line, message)

    def value(self, after):
        token = self.take()
        if token is None:
            self.fail(self.last_line, f"file ends after {after}")
        if token[0] not in ("word", "string"):
            self.fail(token[2], f"expected a value after {after}, found {token[1]!r}")
        return token

    def library(self):
        if not self.tokens:
            self.fail(1, "file is empty")
        top = Group("", [], self.path, 1)
        self.body(top)
        if len(top.groups) != 1 or top.attributes:
            line = (top.attributes or top.groups[1:] or [top])[0].line
            self.fail(line, "file must hold exactly one library group")
        library = top.groups[0]
        if library.kind != "library":
            self.fail(library.line, f"top group is {library.kind}, not library")
        library.parent = None
        return library

    def body(self, group):
        while True:
            token = self.take()
            if token is None:
                if group.kind:
                    self.fail(self.last_line, f"file ends inside {group.kind} group opened at line {group.line}")
                return
            kind, text, line = token
            if kind == "}":
                if not group.kind:
                    self.fail(line, "'}' closes no group")
                return
            if kind != "word":
                self.fail(line, f"expected an attribute or group name, found {text!r}")
            self.statement(group, text, line)

    def statement(self, group, name, line):
        token = self.take()
        if token is None:
            self.fail(line, f"file ends after {name}")
        if token[0] == ":":
            value = self.value(f"{name} :")
            end = self.take()
            if end is None or end[0] != ";":
                self.fail(value[2], f"missing ';' after attribute {name}")
            previous = group.entry(name)
            if previous is not None and not previous.complex:
                self.fail(line, f"attribute {name} is repeated (first at line {previous.line})")
            group.attributes.append(Attribute(name, value[1], line, False))
            return
        if token[0] != "(":
            self.fail(token[2], f"expected ':' or '(' after {name}, found {token[1]!r}")

        args = []
        close = self.take()
        if close is not None and close[0] != ")":
            self.at -= 1
            while True:
                args.append(self.value(f"{name} (")[1])
                close = self.take()
                if close is None or close[0] != ",":
                    break
        if close is None or close[0] != ")":
            self.fail(close[2] if close else self.last_line, f"missing ')' in {name} (...)")

        after = self.take()
        if after is not None and after[0] == "{":
            child = Group(name, args, self.path, line, group)
            group.groups.append(child)
            self.body(child)
        elif after is not None and after[0] == ";":
            group.attributes.append(Attribute(name, args, line, True))
        else:
            self.fail(close[2], f"missing ';' or '{{' after {name} (...)")


def parse(text, path="<text>"):
    library = _Parser(text, str(path)).library()
    _check_tables(library)
    return library


def read(path):
    return parse(Path(path).read_text(encoding="utf-8"), path)


# Tables

def _template(group):
    if group.name is None:
        raise group.error(f"{group.kind} names no template")
    if group.name == "scalar":
        return None
    for candidate in group.library().groups:
        if candidate.kind.endswith("_template") and candidate.name == group.name:
            return candidate
    raise group.error(f"{group.kind} uses template {group.name}, which the library does not define")


def _numbers(text, group, line, what):
    words = [word.strip() for word in text.split(",")]
    try:
        return [float(word) for word in words]
    except ValueError:
        raise group.error(f"{what} of {group.kind} holds a word that is no number: {text!r}", line) from None


def _index(group, template, axis):
    found = group.entry(f"index_{axis}") or (template.entry(f"index_{axis}") if template else None)
    if found is None:
        return None, None
    if not found.complex or len(found.value) != 1:
        raise group.error(f"index_{axis} must hold one quoted list", found.line)
    numbers = _numbers(found.value[0], group, found.line, f"index_{axis}")
    if any(later <= earlier for earlier, later in zip(numbers, numbers[1:])):
        raise group.error(f"index_{axis} of {group.kind} does not rise", found.line)
    return numbers, found.line


def table(group):
    """The group's Table, with indexes taken from its template where the group leaves them out."""
    template = _template(group)
    axes = len([name for name in ("variable_1", "variable_2", "variable_3") if template and template.entry(name)])
    index_1, _ = _index(group, template, 1)
    index_2, _ = _index(group, template, 2)
    index_3, line_3 = _index(group, template, 3)
    if index_3 is not None or axes > 2:
        raise group.error(f"{group.kind} has three axes, which this reader does not take", line_3)
    found = [index for index in (index_1, index_2) if index is not None]
    if len(found) != axes or (index_2 is not None and index_1 is None):
        raise group.error(f"{group.kind} has {len(found)} index lists, and template {group.name} has {axes} variables")

    values = group.entry("values")
    if values is None or not values.complex:
        raise group.error(f"{group.kind} has no values")
    rows = [_numbers(text, group, values.line, "values") for text in values.value]
    if index_2 is not None:
        shape = (len(index_1), len(index_2))
    elif index_1 is not None:
        shape = (1, len(index_1))
    else:
        shape = (1, 1)
    if len(rows) != shape[0] or any(len(row) != shape[1] for row in rows):
        counts = ", ".join(str(len(row)) for row in rows)
        raise group.error(f"values of {group.kind} hold rows of {counts}, and its indexes need "
                          f"{shape[0]} row(s) of {shape[1]}", values.line)
    if index_2 is None and index_1 is not None:
        rows = [[number] for number in rows[0]]
    return Table(index_1 or [], index_2 or [], rows)


def _check_tables(group):
    for child in group.groups:
        if child.entry("values") is not None:
            table(child)
        _check_tables(child)
