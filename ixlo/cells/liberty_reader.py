"""Liberty reader."""

import re
from dataclasses import dataclass, field
from pathlib import Path

WORD = re.compile(r"[A-Za-z_][A-Za-z0-9_.\[\]!&|^*+\-]*|[-+]?[0-9.][0-9.eE+\-]*")
MARKS = "{}():;,"
STRING_END = re.compile(r'(?:[^"\\]|\\.)*"')


class LibertyReadError(ValueError):
    """A Liberty file that cannot be read."""


@dataclass
class Group:
    """One Liberty group: its name and arguments, simple and complex attributes, and the groups inside it.

    complex holds every occurrence of a complex attribute, as a list of argument lists in file order. line is the line
    of the group's name, lines the lines of each attribute's occurrences, and end_line the line of the closing brace,
    or of the first cell group where only the library header was read. Two groups of the same content are equal
    wherever they stand in their files.
    """

    name: str
    arguments: list
    simple: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)
    line: int = field(default=0, compare=False)
    lines: dict = field(default_factory=dict, compare=False)
    end_line: int = field(default=0, compare=False)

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

    def attribute(self, key):
        """The arguments of a complex attribute that the group holds once."""
        found = self.complex.get(key, [])
        if len(found) != 1:
            raise LibertyReadError(f"{self.name} ({', '.join(self.arguments)}): "
                                   + (f"no {key}" if not found else f"{key} given {len(found)} times"))
        return found[0]

    def table(self):
        """index_1, index_2 and values of a table group, as lists of numbers."""
        def numbers(key):
            rows = self.attribute(key)
            try:
                return [[float(item) for item in row.split(",")] for row in rows]
            except ValueError:
                raise LibertyReadError(f"{self.name} ({', '.join(self.arguments)}): {key} holds a non-number") from None

        index_1, index_2 = numbers("index_1")[0], numbers("index_2")[0]
        values = numbers("values")
        if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
            raise LibertyReadError(f"{self.name} ({', '.join(self.arguments)}): values are not "
                                   f"{len(index_1)} by {len(index_2)}")
        return index_1, index_2, values


def _tokens(lines, path):
    """(kind, value, line) of each token, read line by line as far as the caller goes.

    A comment or a quoted string may run over several lines, and a backslash at the end of a line joins the next.
    """
    in_comment, string = False, None
    for number, raw in lines:
        text, position = raw.rstrip("\r\n"), 0
        if string is not None:
            start, before = string
            end = STRING_END.match(text)
            if not end:
                string = (start, before + (text[:-1] + " " if text.endswith("\\") else text + "\n"))
                continue
            yield "text", before + text[:end.end() - 1], start
            string, position = None, end.end()
        while position < len(text):
            if in_comment:
                end = text.find("*/", position)
                if end < 0:
                    break
                in_comment, position = False, end + 2
                continue
            if text[position].isspace():
                position += 1
            elif text.startswith("/*", position):
                in_comment, position = True, position + 2
            elif text[position] == '"':
                end = STRING_END.match(text, position + 1)
                if not end:
                    rest = text[position + 1:]
                    string = (number, rest[:-1] + " " if rest.endswith("\\") else rest + "\n")
                    break
                yield "text", text[position + 1:end.end() - 1], number
                position = end.end()
            elif text[position] in MARKS:
                yield "mark", text[position], number
                position += 1
            elif text[position] == "\\" and not text[position + 1:].strip():
                break
            else:
                word = WORD.match(text, position)
                if not word:
                    raise LibertyReadError(f"{path}: cannot read line {number} near {text[position:position + 30]!r}")
                yield "word", word.group(), number
                position = word.end()
    if string is not None:
        raise LibertyReadError(f"{path}: the quoted text of line {string[0]} has no end")


def _lines(path):
    """(line number, line) of a file, read as far as the caller goes."""
    try:
        with open(path, encoding="utf-8") as handle:
            yield from enumerate(handle, start=1)
    except (OSError, UnicodeDecodeError) as problem:
        raise LibertyReadError(f"{path}: cannot read the file ({problem})") from None


class _Parser:
    """Groups from a stream of tokens, one token of look-ahead."""

    def __init__(self, tokens, path, header):
        self.tokens, self.path, self.header = tokens, path, header
        self.ahead = next(self.tokens, None)
        self.count = 0
        self.stopped = False

    def peek(self):
        return self.ahead[1] if self.ahead else None

    def take(self, kind=None, value=None):
        if self.ahead is None:
            if self.header:
                raise LibertyReadError(f"{self.path}: no cell group, so the library header has no end")
            raise LibertyReadError(f"{self.path}: the file ends inside a group")
        token = self.ahead
        if (kind and token[0] != kind) or (value and token[1] != value):
            raise LibertyReadError(f"{self.path}: expected {value or kind} at token {self.count}, found {token[1]!r}")
        self.ahead = next(self.tokens, None)
        self.count += 1
        return token

    def arguments(self):
        self.take("mark", "(")
        found = []
        while self.peek() != ")":
            found.append(self.take()[1])
            if self.peek() == ",":
                self.take()
        self.take("mark", ")")
        return found

    def group(self, name, arguments, line, depth):
        result = Group(name, arguments, line=line)
        self.take("mark", "{")
        while self.peek() != "}":
            _, key, line = self.take("word")

            # Stop at the first cell where only the library header is read
            if self.header and depth == 1 and key == "cell" and self.peek() == "(":
                result.end_line, self.stopped = line, True
                return result

            if self.peek() == ":":
                self.take()
                value = self.take()[1]
                if self.peek() != ";":
                    raise LibertyReadError(f"{self.path}:{line}: unparsed line, {key} : {value} has no closing ;")
                self.take()
                if depth == 1 and result.simple.get(key, value) != value:
                    raise LibertyReadError(f"{self.path}:{line}: {key} repeated with another value "
                                           f"(line {result.lines[key][-1]})")
                result.simple[key] = value
                result.lines.setdefault(key, []).append(line)
            elif self.peek() == "(":
                found = self.arguments()
                if self.peek() == "{":
                    result.groups.append(self.group(key, found, line, depth + 1))
                else:
                    result.complex.setdefault(key, []).append(found)
                    result.lines.setdefault(key, []).append(line)
                    if self.peek() == ";":
                        self.take()
            else:
                raise LibertyReadError(f"{self.path}: expected : or ( after {key!r}, found {self.peek()!r}")
        result.end_line = self.take("mark", "}")[2]
        return result


def read_liberty(path, header=False):
    """The library group of a Liberty file; with header, only what stands before the first cell group."""
    path = Path(path)
    parser = _Parser(_tokens(_lines(path), path), path, header)
    _, name, line = parser.take("word")
    library = parser.group(name, parser.arguments(), line, 1)
    if header and not parser.stopped:
        raise LibertyReadError(f"{path}: no cell group, so the library header has no end")
    if not header and parser.ahead is not None:
        raise LibertyReadError(f"{path}: text after the library group")
    if library.name != "library":
        raise LibertyReadError(f"{path}: the top group is {library.name}, not library")
    return library
