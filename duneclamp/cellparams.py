from dataclasses import dataclass
from decimal import ROUND_HALF_UP, Decimal


# KIT RESISTORS

@dataclass(frozen=True)
class ResistorKind:
    sheet: Decimal          # ohm/sq, typical corner
    width_offset: Decimal   # um, weff = w + offset
    min_width: Decimal      # um
    min_length: Decimal     # um


# Sheet resistance and width offset are the typical-corner values of the kit's
# ngspice resistor models. The minimum width and length come from the layout
# rules Rhi.a, Rhi.f, Rppd.a and Rppd.e. The rhigh PCell asks for at least
# 0.96 um, which is stricter than the rule and is not enforced here.
# Note that the model card applies the width offset again (its xw) on top of
# weff, so ngspice reads a default rhigh segment as 328.9 kOhm at typ and 27 C.
RESISTOR_KINDS = {
    "rhigh": ResistorKind(Decimal("1360"), Decimal("-0.04"), Decimal("0.5"), Decimal("0.5")),
    "rppd": ResistorKind(Decimal("260"), Decimal("0.006"), Decimal("0.5"), Decimal("0.5")),
}


# The range of the kit's npn13G2 PCell (its Nx spec)
NPN13G2_NX = (1, 10)


class CellParamError(ValueError):
    pass


def _decimal(value) -> Decimal:
    return Decimal(repr(value)) if isinstance(value, float) else Decimal(value)


def segment_length(R, kind, segments, width) -> Decimal:
    """Drawn length in um of one of `segments` equal pieces making up R ohms."""
    if kind not in RESISTOR_KINDS:
        names = " or ".join(RESISTOR_KINDS)
        raise CellParamError(f"resistor kind {kind!r} is not {names}")
    if not R > 0:
        raise CellParamError(f"shunt R must be above 0 ohm, got {R}")
    if isinstance(segments, bool) or not isinstance(segments, int) or segments < 1:
        raise CellParamError(f"segments must be a whole number of at least 1, got {segments!r}")

    device = RESISTOR_KINDS[kind]
    width = _decimal(width)
    if width < device.min_width:
        raise CellParamError(f"{kind} width {width} um is under the minimum of {device.min_width} um")

    squares = _decimal(R) / segments / device.sheet
    length = (squares * (width + device.width_offset)).quantize(Decimal("0.01"), ROUND_HALF_UP)
    if length < device.min_length:
        raise CellParamError(
            f"{kind} segment length {length} um is under the minimum of {device.min_length} um "
            f"(R = {R} ohm in {segments} segments of width {width} um)"
        )
    return length.normalize()


# STRINGS

def check_nx(Nx):
    low, high = NPN13G2_NX
    if isinstance(Nx, bool) or not isinstance(Nx, int) or not low <= Nx <= high:
        raise CellParamError(f"Nx must be a whole number from {low} to {high}, got {Nx!r}")


@dataclass(frozen=True)
class Rs4Params:
    R: float = 1.2e6        # ohm, whole shunt
    kind: str = "rhigh"
    segments: int = 4
    width: float = 0.5      # um
    Nx: int = 1

    def __post_init__(self):
        check_nx(self.Nx)
        segment_length(self.R, self.kind, self.segments, self.width)

    @property
    def length(self) -> Decimal:
        return segment_length(self.R, self.kind, self.segments, self.width)

    @property
    def drawn_width(self) -> Decimal:
        return _decimal(self.width).normalize()


RS4 = Rs4Params()


# Each of the two bias resistors of mr4 is R, from bias to Q1's collector and
# from there to the shared collector of Q2 and Q3.
@dataclass(frozen=True)
class Mr4Params:
    R: float = 6.0e5        # ohm, each bias resistor
    kind: str = "rhigh"
    segments: int = 2       # per bias resistor
    width: float = 0.5      # um
    Nx: int = 1

    def __post_init__(self):
        check_nx(self.Nx)
        segment_length(self.R, self.kind, self.segments, self.width)

    @property
    def length(self) -> Decimal:
        return segment_length(self.R, self.kind, self.segments, self.width)

    @property
    def drawn_width(self) -> Decimal:
        return _decimal(self.width).normalize()


MR4 = Mr4Params()
