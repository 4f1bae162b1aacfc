"""Numbers as SPICE writes them."""

import re

EXPONENT = {"a": -18, "f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "k": 3, "meg": 6, "g": 9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[afpnumkg])?([a-z]*)$", re.IGNORECASE)


def value(text, exponent=0, unit_letters=False):
    # The number with its scale suffix, in units of 10**exponent. Unit letters after the
    # suffix (17.26nH) are taken only where they are asked for, else they make it unreadable.
    match = NUMBER.match(text.strip())
    if not match or (match.group(3) and not unit_letters):
        raise ValueError(f"unreadable number {text!r}")
    suffix = (match.group(2) or "").lower()
    return float(match.group(1)) * 10.0 ** (EXPONENT.get(suffix, 0) - exponent)


def ngspice_failure(log, returncode, also=()):
    # Name the first error line of an ngspice log, or its exit code; also adds phrases that fail a line
    bad = [line for line in log.splitlines()
           if re.match(r"\s*(error|fatal)\b", line, re.I) or "Timestep too small" in line
           or any(phrase in line for phrase in also)]
    if bad:
        return bad[0]
    return f"exit {returncode}" if returncode != 0 else None
