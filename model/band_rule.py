# -----------------------------------------------------------------------------
# band_rule.py    band search's acceptance rule on a measured curve
# -----------------------------------------------------------------------------
import math
import numbers
import re
from dataclasses import dataclass
from pathlib import Path

ROOT        = Path(__file__).resolve().parent.parent
F_REF       = 312.5e6
OUTQ_DIVIDE = 16
DIVIDERS    = range(10, 17)
BANDS       = 4

# Band search counts rises of a free-running outq in a fixed window, so a
# frequency whose count lies this close to a threshold can read either side
# of it with outq's phase.
SPREAD      = 1.5


class BandRuleError(ValueError):
    pass


@dataclass(frozen=True)
class Search:
    window:       int
    top_count:    int
    bottom_count: int
    floor_code:   int
    top_codes:    tuple

    def codes(self, band):
        """Floor and top DCO codes of a band, the only codes band search runs it at."""
        if band not in range(BANDS):
            raise BandRuleError(f"band {band!r} outside 0..{BANDS - 1}")
        return self.floor_code, self.top_codes[band]


@dataclass(frozen=True)
class Unread:
    expression: str


@dataclass(frozen=True)
class Choice:
    n_div:        int
    band:         object
    legal:        tuple
    top_counts:   dict
    floor_counts: dict
    margin:       float

    @property
    def ambiguous(self):
        return len(self.legal) > 1

    @property
    def others(self):
        return tuple(outcome for outcome in self.legal if outcome != self.band)


# =============================================================================
# Constants from the logic
# =============================================================================

def _literal(text):
    """Value of a SystemVerilog integer literal (720, 10'd720, 'h2d0)."""
    match = re.fullmatch(r"\s*(?:\d+)?'([sS]?)([dDhHbB])([0-9a-fA-F_]+)\s*|\s*(\d+)\s*", text)
    if not match:
        raise BandRuleError(f"{text.strip()!r} is not an integer literal")
    if match.group(4) is not None:
        return int(match.group(4))
    base = {"d": 10, "h": 16, "b": 2}[match.group(2).lower()]
    return int(match.group(3).replace("_", ""), base)


def _code(text):
    """SystemVerilog text without its comments."""
    return re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)


def module_parameters(text, module):
    """Default value of every integer parameter and localparam of one module."""
    text = _code(text)
    body = re.search(rf"^\s*module\s+{module}\b(.*?)^\s*endmodule", text, re.M | re.S)
    if not body:
        raise BandRuleError(f"no module {module}")
    values = {}
    pattern = (r"\b(?:parameter|localparam)\s+(?:int\s+unsigned\s+|int\s+|bit\s+|logic\s*(?:\[[^\]]*\])?\s*)?"
               r"(\w+)\s*=\s*([^,;\n]+)")
    for name, value in re.findall(pattern, body.group(1)):
        try:
            values[name] = _literal(value.rstrip(") "))
        except BandRuleError:
            values[name] = Unread(value.strip())
    return values


def instance_overrides(text, module, instance):
    """Parameter overrides of one named instance: {parameter: expression}."""
    text = _code(text)
    match = re.search(rf"\b{module}\s*#\s*\((.*?)\)\s*{instance}\s*\(", text, re.S)
    if not match:
        raise BandRuleError(f"no instance {instance} of {module}")
    return dict(re.findall(r"\.(\w+)\s*\(\s*([^()]+?)\s*\)", match.group(1)))


def _resolve(expression, scope):
    if expression in scope:
        return scope[expression]
    try:
        return _literal(expression)
    except BandRuleError:
        return Unread(expression)


def effective_parameters(child_text, child, parent_text, instance, parent_scope):
    """The child's parameters as the parent's instance sets them; what can't be read stays Unread."""
    values = module_parameters(child_text, child)
    for name, expression in instance_overrides(parent_text, child, instance).items():
        values[name] = _resolve(expression, parent_scope)
    return values


def rtl_search(root=ROOT):
    """Window, thresholds and probe codes of band search as the logic top builds it."""
    rtl = Path(root) / "rtl"
    try:
        top_text = (rtl / "kavrel_logic.sv").read_text()
        sequencer_text = (rtl / "sequencer.sv").read_text()
        search_text = (rtl / "band_search.sv").read_text()
    except OSError as error:
        raise BandRuleError(f"cannot read the logic: {error}") from None

    top = module_parameters(top_text, "kavrel_logic")
    sequencer = effective_parameters(sequencer_text, "sequencer", top_text, "u_sequencer", top)
    search = effective_parameters(search_text, "band_search", sequencer_text, "u_band_search", sequencer)
    needed = {name: search.get(name) for name in
              ["WINDOW", "TOP_COUNT", "BOTTOM_COUNT", "FLOOR"] + [f"CEILING_{band}" for band in range(BANDS)]}
    needed["OPEN_FINE"] = top.get("OPEN_FINE")
    unread = [f"{name} ({'absent' if value is None else value.expression})"
              for name, value in needed.items() if not isinstance(value, int)]
    if unread:
        raise BandRuleError(f"band search constants not read from the logic: {', '.join(unread)}")

    # The open-loop DCR code is {coarse, OPEN_FINE}, eight fine codes a coarse step.
    code = lambda coarse: 8 * coarse + needed["OPEN_FINE"]
    return Search(window=needed["WINDOW"], top_count=needed["TOP_COUNT"], bottom_count=needed["BOTTOM_COUNT"],
                  floor_code=code(needed["FLOOR"]),
                  top_codes=tuple(code(needed[f"CEILING_{band}"]) for band in range(BANDS)))


_search = {}


def search_constants(root=ROOT):
    key = str(Path(root).resolve())
    if key not in _search:
        _search[key] = rtl_search(root)
    return _search[key]


# =============================================================================
# Rule
# =============================================================================

def _n_div(n_div):
    if isinstance(n_div, bool) or not isinstance(n_div, int) or n_div not in DIVIDERS:
        raise BandRuleError(f"N must be an integer from {DIVIDERS[0]} to {DIVIDERS[-1]}, not {n_div!r}")
    return n_div


def _frequency(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise BandRuleError(f"{what} must be a frequency in Hz, not {value!r}")
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise BandRuleError(f"{what} must be positive and finite, not {value!r}")
    return value


def count(f_hz, n_div, search=None):
    """Rises of outq that band search's window holds for a DCO running at f_hz."""
    search = search or search_constants()
    f_hz = _frequency(f_hz, "frequency")
    return search.window * f_hz / (OUTQ_DIVIDE * _n_div(n_div) * F_REF)


def target_n(f_target_hz):
    """Divider of a target on the reference grid."""
    f_target_hz = _frequency(f_target_hz, "target")
    n_div = round(f_target_hz / F_REF)
    if abs(n_div * F_REF / f_target_hz - 1) > 1e-9:
        raise BandRuleError(f"{f_target_hz / 1e9:.6g} GHz is not a multiple of the reference")
    return _n_div(n_div)


def _reading(mapping, band, what):
    try:
        value = mapping[band]
    except (KeyError, IndexError, TypeError):
        raise BandRuleError(f"no {what} frequency of band {band}") from None
    return _frequency(value, f"band {band} {what} frequency")


def select(n_div, top_hz, floor_hz, search=None, spread=SPREAD):
    """Band that band search selects for N from each band's frequency at its top and floor codes.

    top_hz and floor_hz map a band to its frequency, and are read only for
    the bands that band search would visit, so either may compute its
    readings on demand. Where a count lies within spread of its threshold the
    comparison may go either way, and every outcome so reachable is legal.
    An outcome of None is a failed search.
    """
    search = search or search_constants()
    n_div = _n_div(n_div)
    if isinstance(spread, bool) or not isinstance(spread, (int, float)) or not spread >= 0:
        raise BandRuleError(f"spread must be a count of 0 or more, not {spread!r}")
    tops, floors = {}, {}

    def top(band):
        if band not in tops:
            tops[band] = count(_reading(top_hz, band, "top"), n_div, search)
        return tops[band]

    def floor(band):
        if band not in floors:
            floors[band] = count(_reading(floor_hz, band, "floor"), n_div, search)
        return floors[band]

    def ways(value, threshold, at_least, width):
        if width > 0 and abs(value - threshold) <= width:
            return {True, False}
        return {value >= threshold} if at_least else {value <= threshold}

    def outcomes(band, width):
        found = set()
        passes = ways(top(band), search.top_count, True, width)
        if True in passes:
            kept = ways(floor(band), search.bottom_count, False, width)
            found |= {band} if True in kept else set()
            found |= {None} if False in kept else set()
        if False in passes:
            found |= {None} if band == BANDS - 1 else outcomes(band + 1, width)
        return found

    nominal = outcomes(0, 0.0)
    if len(nominal) != 1:
        raise BandRuleError(f"the rule at face value gave {nominal}")
    band = nominal.pop()
    legal = outcomes(0, spread) | {band}

    # least distance to a threshold along band search's own path
    distances, visit = [], 0
    while True:
        distances.append(abs(top(visit) - search.top_count))
        if top(visit) >= search.top_count:
            distances.append(abs(floor(visit) - search.bottom_count))
            break
        if visit == BANDS - 1:
            break
        visit += 1
    ordered = tuple(sorted(legal, key=lambda outcome: -1 if outcome is None else outcome))
    return Choice(n_div=n_div, band=band, legal=ordered, top_counts=dict(tops), floor_counts=dict(floors),
                  margin=min(distances))


def check(choice, band):
    """Refuse a band that band search could not select; True where it is band search's own."""
    if not isinstance(choice, Choice):
        raise BandRuleError(f"a Choice is needed, not {choice!r}")
    if band not in choice.legal:
        shown = ", ".join("none" if outcome is None else str(outcome) for outcome in choice.legal)
        raise BandRuleError(f"N = {choice.n_div}: band {band} is not one band search selects ({shown})")
    return band == choice.band


def top_margin(f_hz, n_div, search=None):
    """Counts by which a top code's frequency clears the acceptance threshold at N."""
    search = search or search_constants()
    return count(f_hz, n_div, search) - search.top_count


def floor_margin(f_hz, n_div, search=None):
    """Counts by which a floor code's frequency stays under the floor threshold at N."""
    search = search or search_constants()
    return search.bottom_count - count(f_hz, n_div, search)


def figures(choice, prefix):
    """Printable figures of a choice; a failed search reads as band -1."""
    number = lambda outcome: -1 if outcome is None else outcome
    values = {f"{prefix}rule_band": number(choice.band),
              f"{prefix}rule_margin_counts": choice.margin,
              f"{prefix}rule_ambiguous": int(choice.ambiguous)}
    for index, outcome in enumerate(choice.others):
        values[f"{prefix}rule_other{index}_band"] = number(outcome)
    return values
