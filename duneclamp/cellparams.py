import math
from dataclasses import dataclass, fields, replace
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
class StringParams:
    R: float = 1.2e6        # ohm, each shunt or bias resistor
    kind: str = "rhigh"
    segments: int = 4       # per resistor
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


@dataclass(frozen=True)
class Rs4Params(StringParams):
    pass


RS4 = Rs4Params()


# Each of the two bias resistors of mr4 is R, from bias to Q1's collector and
# from there to the shared collector of Q2 and Q3.
@dataclass(frozen=True)
class Mr4Params(StringParams):
    R: float = 6.0e5
    segments: int = 2


MR4 = Mr4Params()


# TRIGGER DEVICES

@dataclass(frozen=True)
class MosKind:
    min_width: Decimal      # um, each finger
    max_width: Decimal      # um, each finger
    min_length: Decimal     # um
    max_length: Decimal     # um
    max_fingers: int


# Limits are the kit's PCell parameters in sg13g2_tech.json (pmosHV_minW and
# so on), with widths taken per finger because the PCell draws w over ng
# fingers. It snaps each finger and l down to the 5 nm grid, so a size off
# that grid would be drawn smaller than asked.
TRIGGER_KINDS = {
    "sg13_hv_pmos": MosKind(Decimal("0.30"), Decimal("10"), Decimal("0.40"), Decimal("10"), 100),
    "sg13_hv_nmos": MosKind(Decimal("0.30"), Decimal("10"), Decimal("0.45"), Decimal("10"), 100),
}
NO_TRIGGER = "none"
MOS_GRID = Decimal("0.005")


def check_whole(name, value, low):
    if isinstance(value, bool) or not isinstance(value, int) or value < low:
        raise CellParamError(f"{name} must be a whole number of at least {low}, got {value!r}")


def check_grid(name, value):
    if value % MOS_GRID:
        raise CellParamError(f"{name} {value.normalize()} um is off the kit's {MOS_GRID} um grid")


# RAIL CLAMP

# The array floor of 45 devices is the 2 kV HBM sizing. The defaults are the
# point chosen by make esd-study (doc/esd_study.md), except N. The study chose
# 225 devices, and the drawn cell holds 228, 12 rows of 19.
@dataclass(frozen=True)
class Rs4TrigParams:
    N: int = 228                    # npn13G2 clamp devices
    Nx: int = 10                    # clamp emitters
    Ro: float = 1.0e4               # ohm, base to vss
    ro_kind: str = "rppd"
    ro_segments: int = 1
    ro_width: float = 0.5           # um
    trigger: str = "sg13_hv_pmos"   # or "sg13_hv_nmos", or "none"
    trigger_w: float = 10.0         # um, all fingers
    trigger_l: float = 10.0         # um
    trigger_ng: int = 1
    trigger_m: int = 25             # 2500 um2, about 9.8 pF at 1.32 V in accumulation (mos_tt)
    K: int = 16                     # diodevss_2kv
    string: Rs4Params = RS4

    def __post_init__(self):
        if isinstance(self.N, bool) or not isinstance(self.N, int) or self.N < 45:
            raise CellParamError(f"N must be a whole number of at least 45 (2 kV HBM), got {self.N!r}")
        check_nx(self.Nx)
        self._ro_length()
        self._trigger_area()
        check_whole("K", self.K, 1)
        if not isinstance(self.string, Rs4Params):
            raise CellParamError(f"string must be Rs4Params, got {self.string!r}")

    @property
    def ro_length(self) -> Decimal:
        return self._ro_length()

    @property
    def trigger_area(self) -> Decimal:
        """Gate area in um2 of the trigger capacitor, 0 without one."""
        return self._trigger_area()

    def _ro_length(self) -> Decimal:
        try:
            return segment_length(self.Ro, self.ro_kind, self.ro_segments, self.ro_width)
        except CellParamError as error:
            raise CellParamError(f"Ro: {error}") from None

    @property
    def ro_drawn_width(self) -> Decimal:
        return _decimal(self.ro_width).normalize()

    def _trigger_area(self) -> Decimal:
        if self.trigger == NO_TRIGGER:
            return Decimal(0)
        if self.trigger not in TRIGGER_KINDS:
            names = ", ".join([*TRIGGER_KINDS, NO_TRIGGER])
            raise CellParamError(f"trigger {self.trigger!r} is not one of {names}")

        device = TRIGGER_KINDS[self.trigger]
        check_whole("trigger_ng", self.trigger_ng, 1)
        if self.trigger_ng > device.max_fingers:
            raise CellParamError(f"trigger_ng {self.trigger_ng} is over the kit's {device.max_fingers} fingers")
        if self.trigger_m == 0:
            raise CellParamError(f"trigger_m is 0; write trigger={NO_TRIGGER} for a cell without a trigger")
        check_whole("trigger_m", self.trigger_m, 1)

        width, length = _decimal(self.trigger_w), _decimal(self.trigger_l)
        finger = width / self.trigger_ng
        if finger < device.min_width:
            raise CellParamError(
                f"{self.trigger} finger width {finger.normalize()} um (w {width} um over {self.trigger_ng}) "
                f"is under the minimum of {device.min_width} um"
            )
        if finger > device.max_width:
            raise CellParamError(
                f"{self.trigger} finger width {finger.normalize()} um (w {width} um over {self.trigger_ng}) "
                f"is over the maximum of {device.max_width} um"
            )
        if length < device.min_length:
            raise CellParamError(f"{self.trigger} l {length} um is under the minimum of {device.min_length} um")
        if length > device.max_length:
            raise CellParamError(f"{self.trigger} l {length} um is over the maximum of {device.max_length} um")
        check_grid(f"{self.trigger} finger width", finger)
        check_grid(f"{self.trigger} l", length)
        return (width * length * self.trigger_m).normalize()

    @property
    def trigger_size(self) -> tuple:
        """w and l in um as drawn, ng and m."""
        return (_decimal(self.trigger_w).normalize(), _decimal(self.trigger_l).normalize(),
                self.trigger_ng, self.trigger_m)


RS4_TRIG = Rs4TrigParams()


# SETTINGS

def with_settings(params, settings):
    """A copy of params with KEY=VALUE settings applied, string.KEY for the string's own."""
    changes, string_changes = {}, {}
    for setting in settings:
        key, equals, text = setting.partition("=")
        key, text = key.strip(), text.strip()
        if not equals or not key or not text:
            raise CellParamError(f"setting {setting!r} is not KEY=VALUE")

        target, name = params, key
        if key.startswith("string.") and isinstance(getattr(params, "string", None), Rs4Params):
            target, name = params.string, key[len("string."):]
        known = [field.name for field in fields(target) if not isinstance(field.default, Rs4Params)]
        if name not in known:
            names = [field if target is params else f"string.{field}" for field in known]
            if target is params and isinstance(getattr(params, "string", None), Rs4Params):
                names += [f"string.{field.name}" for field in fields(Rs4Params)]
            raise CellParamError(f"unknown parameter {key!r} for {type(params).__name__}; known: {', '.join(names)}")
        value = setting_value(key, text, type(getattr(target, name)))
        (string_changes if target is not params else changes)[name] = value

    if string_changes:
        changes["string"] = replace(params.string, **string_changes)
    return replace(params, **changes)


def setting_value(key, text, kind):
    if kind is int:
        try:
            return int(text)
        except ValueError:
            raise CellParamError(f"{key}={text}: not a whole number") from None
    if kind is float:
        try:
            value = float(text)
        except ValueError:
            raise CellParamError(f"{key}={text}: not a number") from None
        if not math.isfinite(value):
            raise CellParamError(f"{key}={text}: not a finite number")
        return value
    return text
