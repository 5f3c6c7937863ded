"""Reader of the macros of a LEF file: size, pins with their rectangles, and obstructions."""

import re
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

NUMBER = re.compile(r"[-+]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][-+]?\d+)?")
TOKEN = re.compile(r'"[^"]*"|#.*|[^\s"#]+')


class LefError(Exception):
    pass


@dataclass(frozen=True)
class Token:
    text: str
    line: int


@dataclass(frozen=True)
class Rect:
    layer: str
    box: tuple[Decimal, Decimal, Decimal, Decimal]
    line: int


@dataclass
class Pin:
    name: str
    line: int
    use: str | None = None
    rects: list[Rect] = field(default_factory=list)


@dataclass
class Macro:
    name: str
    line: int
    size: tuple[Decimal, Decimal] | None = None
    pins: dict[str, Pin] = field(default_factory=dict)
    obstructions: list[Rect] = field(default_factory=list)


def tokenize(text: str) -> list[Token]:
    tokens = []
    for number, line in enumerate(text.splitlines(), 1):
        for match in TOKEN.finditer(line):
            word = match.group()
            if word.startswith("#"):
                break
            if word != ";" and word.endswith(";") and not word.startswith('"'):
                tokens.append(Token(word[:-1], number))
                word = ";"
            tokens.append(Token(word, number))
    return tokens


class LefReader:
    def __init__(self, path: Path, tokens: list[Token]):
        self.path = path
        self.tokens = tokens
        self.position = 0

    def error(self, line: int, message: str) -> LefError:
        return LefError(f"{self.path}:{line}: {message}")

    def take(self, inside: str) -> Token:
        if self.position >= len(self.tokens):
            line = self.tokens[-1].line if self.tokens else 0
            raise self.error(line, f"file ends inside {inside}")
        token = self.tokens[self.position]
        self.position += 1
        return token

    def statement(self, start: Token) -> list[Token]:
        words = []
        while self.position < len(self.tokens):
            token = self.tokens[self.position]
            self.position += 1
            if token.text == ";":
                return words
            words.append(token)
        raise self.error(start.line, f"{start.text} statement has no closing ';'")

    def number(self, token: Token, what: str) -> Decimal:
        if not NUMBER.fullmatch(token.text):
            raise self.error(token.line, f"{what} has a non-number {token.text!r}")
        return Decimal(token.text)

    def macro(self, name: str) -> Macro:
        starts = [index for index, token in enumerate(self.tokens[:-1])
                  if token.text == "MACRO" and self.tokens[index + 1].text == name]
        if not starts:
            raise LefError(f"{self.path}: no MACRO {name}")
        if len(starts) > 1:
            again = self.tokens[starts[1]].line
            first = self.tokens[starts[0]].line
            raise self.error(again, f"MACRO {name} defined again (first at line {first})")

        macro = Macro(name, self.tokens[starts[0]].line)
        self.position = starts[0] + 2
        inside = f"MACRO {name}"
        while True:
            token = self.take(inside)
            keyword = token.text
            if keyword == "END":
                self.close(name, inside)
                return macro
            if keyword == "PIN":
                pin = self.pin()
                if pin.name in macro.pins:
                    raise self.error(pin.line, f"PIN {pin.name} defined again in {inside}")
                macro.pins[pin.name] = pin
            elif keyword == "OBS":
                macro.obstructions.extend(self.geometry(f"OBS of {inside}"))
            elif keyword == "SIZE":
                if macro.size is not None:
                    raise self.error(token.line, f"SIZE given again in {inside}")
                macro.size = self.size(token)
            elif keyword == "ORIGIN":
                self.origin(token)
            else:
                self.statement(token)

    def close(self, name: str, inside: str) -> None:
        closing = self.take(inside)
        if closing.text != name:
            raise self.error(closing.line, f"END {closing.text} inside {inside}")

    def size(self, start: Token) -> tuple[Decimal, Decimal]:
        words = self.statement(start)
        if len(words) != 3 or words[1].text != "BY":
            text = " ".join(word.text for word in words)
            raise self.error(start.line, f"SIZE must read 'SIZE width BY height', got 'SIZE {text}'")
        width = self.number(words[0], "SIZE")
        height = self.number(words[2], "SIZE")
        if width <= 0 or height <= 0:
            raise self.error(start.line, f"SIZE {width} BY {height} is not a positive size")
        return width, height

    # Pin and rail figures are taken as drawn, so a shifted origin is refused
    # rather than silently moving every box.
    def origin(self, start: Token) -> None:
        words = self.statement(start)
        if len(words) != 2:
            raise self.error(start.line, "ORIGIN needs two numbers")
        x, y = (self.number(word, "ORIGIN") for word in words)
        if x != 0 or y != 0:
            raise self.error(start.line, f"ORIGIN {x} {y} is not handled, only ORIGIN 0 0")

    def pin(self) -> Pin:
        header = self.take("PIN")
        pin = Pin(header.text, header.line)
        inside = f"PIN {pin.name}"
        while True:
            token = self.take(inside)
            keyword = token.text
            if keyword == "END":
                self.close(pin.name, inside)
                return pin
            if keyword == "PORT":
                pin.rects.extend(self.geometry(f"PORT of {inside}"))
            elif keyword == "USE":
                words = self.statement(token)
                if len(words) != 1:
                    raise self.error(token.line, f"USE in {inside} needs one word")
                pin.use = words[0].text
            else:
                self.statement(token)

    def geometry(self, inside: str) -> list[Rect]:
        layer = None
        rects = []
        while True:
            token = self.take(inside)
            keyword = token.text
            if keyword == "END":
                return rects
            if keyword == "LAYER":
                words = self.statement(token)
                if not words:
                    raise self.error(token.line, f"LAYER without a name in {inside}")
                layer = words[0].text
            elif keyword == "RECT":
                if layer is None:
                    raise self.error(token.line, f"RECT before any LAYER in {inside}")
                rects.append(self.rect(token, layer))
            elif keyword in ("POLYGON", "PATH", "VIA"):
                raise self.error(token.line, f"{keyword} in {inside} is not read, only RECT")
            else:
                self.statement(token)

    def rect(self, start: Token, layer: str) -> Rect:
        words = self.statement(start)
        if words and words[0].text == "MASK":
            words = words[2:]
        if len(words) != 4:
            text = " ".join(word.text for word in words)
            raise self.error(start.line, f"RECT needs 4 numbers, got {len(words)} ('{text}')")
        x0, y0, x1, y1 = (self.number(word, "RECT") for word in words)
        if x0 >= x1:
            raise self.error(start.line, f"RECT x0 {x0} is not below x1 {x1}")
        if y0 >= y1:
            raise self.error(start.line, f"RECT y0 {y0} is not below y1 {y1}")
        return Rect(layer, (x0, y0, x1, y1), start.line)


def read_tokens(path: Path) -> list[Token]:
    path = Path(path)
    try:
        return tokenize(path.read_text())
    except FileNotFoundError:
        raise LefError(f"{path}: no such LEF file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise LefError(f"{path}: cannot read LEF ({error})") from None


def read_macro(path: Path, name: str) -> Macro:
    path = Path(path)
    return LefReader(path, read_tokens(path)).macro(name)


def macro_names(tokens: list[Token]) -> list[str]:
    return [tokens[index + 1].text for index, token in enumerate(tokens[:-1]) if token.text == "MACRO"]


def macro_size(path: Path, name: str | None = None) -> tuple[Decimal, Decimal]:
    """(width, height) in um of the SIZE of MACRO name, or of the only macro when no name is given."""
    path = Path(path)
    tokens = read_tokens(path)
    if name is None:
        names = macro_names(tokens)
        if len(names) != 1:
            raise LefError(f"{path}: {len(names)} macros ({' '.join(names) or 'none'}), expected one")
        name = names[0]
    macro = LefReader(path, tokens).macro(name)
    if macro.size is None:
        raise LefError(f"{path}:{macro.line}: MACRO {name} has no SIZE")
    return macro.size
