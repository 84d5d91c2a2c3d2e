# ---------------------------------------------------------------------------
# registers.py    logic register encodings for gains and presets
# ---------------------------------------------------------------------------
import math

FRAC_BITS      = 15
GAIN_EXPONENT  = 14
MANTISSA_MIN   = 16
MANTISSA_MAX   = 31
SHIFT_MAX      = 15
CODE_LOW       = 8
CODE_HIGH      = 8168


# ---------------------------------------------------------------------------
# SSA wait
# ---------------------------------------------------------------------------
SSA_WAIT_CYCLES = 1024


class RegisterError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Gains
# ---------------------------------------------------------------------------

def gain_value(mantissa, shift):
    """Gain in fine codes per TDC LSB of a (mantissa, shift) pair."""
    if not (isinstance(mantissa, int) and MANTISSA_MIN <= mantissa <= MANTISSA_MAX):
        raise RegisterError(f"mantissa {mantissa!r} is outside {MANTISSA_MIN} to {MANTISSA_MAX}")
    if not (isinstance(shift, int) and 0 <= shift <= SHIFT_MAX):
        raise RegisterError(f"shift {shift!r} is outside 0 to {SHIFT_MAX}")
    return mantissa * 2.0 ** (shift - GAIN_EXPONENT)


def gain_pair(gain):
    """Nearest (mantissa, shift) pair for a gain in fine codes per TDC LSB."""
    if not (isinstance(gain, (int, float)) and math.isfinite(gain) and gain > 0):
        raise RegisterError(f"gain {gain!r} is not a positive number")
    shift = math.floor(math.log2(gain)) + GAIN_EXPONENT - 4
    mantissa = round(gain * 2.0 ** (GAIN_EXPONENT - shift))
    # a gain just under a power of two rounds up to the next octave
    if mantissa > MANTISSA_MAX:
        mantissa, shift = MANTISSA_MIN, shift + 1
    if not 0 <= shift <= SHIFT_MAX:
        low, high = gain_value(MANTISSA_MIN, 0), gain_value(MANTISSA_MAX, SHIFT_MAX)
        raise RegisterError(f"gain {gain:g} is outside {low:g} to {high:g} fine codes per LSB")
    return mantissa, shift


def gain_registers(kp, ki):
    """(mantissa, shift) pairs of kp and ki, both in fine codes per TDC LSB."""
    return gain_pair(kp), gain_pair(ki)


def gains(kp_pair, ki_pair):
    """kp and ki in fine codes per TDC LSB from their (mantissa, shift) pairs."""
    return gain_value(*kp_pair), gain_value(*ki_pair)


# ---------------------------------------------------------------------------
# Preset integrator
# ---------------------------------------------------------------------------

def integrator_word(code):
    """Integrator word (fine codes times 2^15) for a code in fine codes."""
    if not (isinstance(code, (int, float)) and math.isfinite(code)):
        raise RegisterError(f"code {code!r} is not a number")
    if not CODE_LOW <= code <= CODE_HIGH:
        raise RegisterError(f"code {code:g} is outside {CODE_LOW} to {CODE_HIGH}")
    return round(code * 2 ** FRAC_BITS)


def integrator_code(word):
    """Code in fine codes held by an integrator word."""
    if not (isinstance(word, int) and CODE_LOW << FRAC_BITS <= word <= CODE_HIGH << FRAC_BITS):
        raise RegisterError(f"integrator word {word!r} is outside the clamped code range")
    return word / 2 ** FRAC_BITS


# ---------------------------------------------------------------------------
# SSA wait
# ---------------------------------------------------------------------------
SSA_WAIT_CYCLES = 1024
