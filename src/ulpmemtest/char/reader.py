"""A small reader of Liberty group syntax, enough for the files that char writes."""

import re


class LibertyError(Exception):
    pass


TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))', re.S)


def _tokens(text):
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip():
                raise LibertyError(f"unreadable text at offset {position}")
            return
        position = match.end()
        comment, string, punctuation, continuation, word = match.groups()
        if comment or continuation:
            continue
        if string is not None:
            yield ("string", string[1:-1])
        elif punctuation:
            yield ("punct", punctuation)
        elif word:
            yield ("word", word)


class Group:
    def __init__(self, kind, names):
        self.kind, self.names = kind, names
        self.attributes, self.groups = {}, []

    def find(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and (name is None or name in g.names)]

    def __repr__(self):
        return f"Group({self.kind}, {self.names})"


def parse(text):
    tokens = list(_tokens(text))
    position = 0

    def take():
        nonlocal position
        if position >= len(tokens):
            raise LibertyError("file ends inside a group")
        position += 1
        return tokens[position - 1]

    def body(group):
        while True:
            kind, value = take()
            if kind == "punct" and value == "}":
                return group
            if kind not in ("word",):
                raise LibertyError(f"unexpected '{value}' in {group.kind}")
            name = value
            kind, value = take()
            if value == ":":
                kind, value = take()
                group.attributes[name] = value
                if tokens[position][1] == ";":
                    take()
            elif value == "(":
                arguments = []
                while True:
                    kind, value = take()
                    if value == ")":
                        break
                    if value != ",":
                        arguments.append(value)
                kind, value = take()
                if value == "{":
                    group.groups.append(body(Group(name, arguments)))
                elif value == ";":
                    group.attributes.setdefault(name, []).append(arguments)
                else:
                    raise LibertyError(f"unexpected '{value}' after {name}(...)")
            else:
                raise LibertyError(f"unexpected '{value}' after {name}")

    kind, value = take()
    if value != "library":
        raise LibertyError("no library group")
    take()
    kind, name = take()
    take()
    if take()[1] != "{":
        raise LibertyError("no library body")
    library = body(Group("library", [name]))
    if position != len(tokens):
        raise LibertyError("text after the library group")
    return library


def numbers(text):
    try:
        return [float(v) for v in text.replace("\\", " ").split(",") if v.strip()]
    except ValueError as error:
        raise LibertyError(f"not a number list: {text}") from error


def table(group):
    """index lists and rows of a table group."""
    indexes = {key: numbers(group.attributes[key][0][0]) for key in ("index_1", "index_2")
               if key in group.attributes}
    rows = [numbers(row) for row in group.attributes.get("values", [[]])[0]]
    if not rows or any(len(r) != len(rows[0]) for r in rows):
        raise LibertyError(f"{group.kind}: ragged or empty values")
    return indexes, rows
