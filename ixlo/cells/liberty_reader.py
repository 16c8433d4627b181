"""Liberty reader."""

import re
from dataclasses import dataclass, field
from pathlib import Path

TOKEN = re.compile(r'\s*(?:("(?:[^"\\]|\\.)*")|([A-Za-z_][A-Za-z0-9_.\[\]!&|^*+\-]*|[-+]?[0-9.][0-9.eE+\-]*)|([{}():;,]))')


class LibertyReadError(ValueError):
    """A Liberty file that cannot be read."""


@dataclass
class Group:
    """One Liberty group: its name and arguments, simple and complex attributes, and the groups inside it."""

    name: str
    arguments: list
    simple: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def find(self, name, argument=None):
        """The groups of that name inside this one, with that first argument where given."""
        return [group for group in self.groups
                if group.name == name and (argument is None or (group.arguments and group.arguments[0] == argument))]

    def one(self, name, argument=None):
        found = self.find(name, argument)
        if len(found) != 1:
            label = f"{name} ({argument})" if argument is not None else name
            raise LibertyReadError(f"{self.name} ({', '.join(self.arguments)}): {len(found)} groups {label}, not one")
        return found[0]

    def number(self, key):
        try:
            return float(self.simple[key])
        except KeyError:
            raise LibertyReadError(f"{self.name} ({', '.join(self.arguments)}): no {key}") from None
        except ValueError:
            raise LibertyReadError(f"{self.name} ({', '.join(self.arguments)}): {key} is not a number") from None

    def table(self):
        """index_1, index_2 and values of a table group, as lists of numbers."""
        def numbers(key):
            if key not in self.complex:
                raise LibertyReadError(f"{self.name} ({', '.join(self.arguments)}): no {key}")
            try:
                return [[float(item) for item in row.split(",")] for row in self.complex[key]]
            except ValueError:
                raise LibertyReadError(f"{self.name} ({', '.join(self.arguments)}): {key} holds a non-number") from None

        index_1, index_2 = numbers("index_1")[0], numbers("index_2")[0]
        values = numbers("values")
        if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
            raise LibertyReadError(f"{self.name} ({', '.join(self.arguments)}): values are not "
                                   f"{len(index_1)} by {len(index_2)}")
        return index_1, index_2, values


def _tokens(text, path):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"\\\s*\n", " ", text)
    position, tokens = 0, []
    while True:
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip():
                line = text.count("\n", 0, position) + 1
                raise LibertyReadError(f"{path}: cannot read line {line} near {text[position:position + 30]!r}")
            return tokens
        quoted, word, mark = match.groups()
        tokens.append(("text", quoted[1:-1]) if quoted else ("word", word) if word else ("mark", mark))
        position = match.end()


def read_liberty(path):
    """The library group of a Liberty file."""
    path = Path(path)
    try:
        tokens = _tokens(path.read_text(encoding="utf-8"), path)
    except (OSError, UnicodeDecodeError) as problem:
        raise LibertyReadError(f"{path}: cannot read the file ({problem})") from None
    position = 0

    def take(kind=None, value=None):
        nonlocal position
        if position >= len(tokens):
            raise LibertyReadError(f"{path}: the file ends inside a group")
        token = tokens[position]
        if (kind and token[0] != kind) or (value and token[1] != value):
            raise LibertyReadError(f"{path}: expected {value or kind} at token {position}, found {token[1]!r}")
        position += 1
        return token[1]

    def peek():
        return tokens[position][1] if position < len(tokens) else None

    def arguments():
        take("mark", "(")
        found = []
        while peek() != ")":
            found.append(take())
            if peek() == ",":
                take()
        take("mark", ")")
        return found

    def group(name, args):
        result = Group(name, args)
        take("mark", "{")
        while peek() != "}":
            key = take("word")
            if peek() == ":":
                take()
                result.simple[key] = take()
                if peek() == ";":
                    take()
            elif peek() == "(":
                args_ = arguments()
                if peek() == "{":
                    result.groups.append(group(key, args_))
                else:
                    result.complex[key] = args_
                    if peek() == ";":
                        take()
            else:
                raise LibertyReadError(f"{path}: expected : or ( after {key!r}, found {peek()!r}")
        take("mark", "}")
        return result

    name = take("word")
    library = group(name, arguments())
    if position != len(tokens):
        raise LibertyReadError(f"{path}: text after the library group")
    if library.name != "library":
        raise LibertyReadError(f"{path}: the top group is {library.name}, not library")
    return library
