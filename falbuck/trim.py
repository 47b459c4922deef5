"""Production trim: one VREF measurement at 27 C, taken at code 1000, gives the trim code."""

import argparse
import math
import sys

TARGET_V = 1.200
LSB_V = 0.004 * TARGET_V
MEASURED_CODE = 8
CODES = range(16)

# A reading this far off is a broken part or a broken measurement, not a trim case
PLAUSIBLE_V = (1.0, 1.4)


class TrimError(ValueError):
    """The measurement can't be used."""


class TrimRejected(Exception):
    """The part needs a code outside 0000 to 1111."""

    def __init__(self, vref_v, wanted):
        super().__init__(f"VREF {vref_v:.4f} V needs code {wanted}, outside 0 to 15: reject the part")
        self.wanted = wanted


def parse_measurement(text):
    """A VREF reading in volts, from a tester's text field."""
    try:
        value = float(str(text).strip().removesuffix("V").strip())
    except ValueError:
        raise TrimError(f"VREF reading {text!r} is not a number of volts") from None
    if not math.isfinite(value):
        raise TrimError(f"VREF reading {text!r} is not finite")
    if not PLAUSIBLE_V[0] <= value <= PLAUSIBLE_V[1]:
        raise TrimError(f"VREF reading {value:.4f} V is outside {PLAUSIBLE_V[0]} V to {PLAUSIBLE_V[1]} V")
    return value


def trim_code(vref_v):
    """The code that brings a part reading vref_v at code 1000 nearest to 1.200 V."""
    if isinstance(vref_v, str) or vref_v is None:
        vref_v = parse_measurement(vref_v)
    else:
        vref_v = parse_measurement(repr(float(vref_v)))

    # Half steps round up, so the result never depends on floating-point ties
    steps = math.floor((TARGET_V - vref_v) / LSB_V + 0.5)
    wanted = MEASURED_CODE + steps
    if wanted not in CODES:
        raise TrimRejected(vref_v, wanted)
    return wanted


def bits(code):
    """TRIM3 first."""
    return [(code >> bit) & 1 for bit in (3, 2, 1, 0)]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Turn a VREF reading at 27 C and code 1000 into a trim code.")
    parser.add_argument("vref", help="VREF in volts, as measured at 27 C with TRIM = 1000")
    args = parser.parse_args(argv)
    try:
        code = trim_code(args.vref)
    except TrimError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    except TrimRejected as error:
        print(f"reject: {error}", file=sys.stderr)
        return 3
    print(f"{code:04b}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
