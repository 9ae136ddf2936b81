"""Threshold mismatch for FinFET netlists: a seeded delvtrand on every device."""
import math
import re

import numpy as np

SIGMA_ONE_FIN = 0.015

NFIN = re.compile(r"\bnfin\s*=\s*([0-9.eE+-]+)", re.I)


def sigma(nfin):
    return SIGMA_ONE_FIN / math.sqrt(nfin)


def apply(netlist_text, seed):
    """Return the netlist with delvtrand=<volts> appended to every N device line."""
    generator = np.random.default_rng(seed)
    lines = netlist_text.splitlines()
    out = []
    for number, line in enumerate(lines, 1):
        stripped = line.lstrip()
        if stripped[:1] not in ("N", "n"):
            out.append(line)
            continue
        if number < len(lines) and lines[number].lstrip().startswith("+"):
            raise ValueError(f"line {number}: continued device lines are not supported: {line}")
        if re.search(r"\bdelvtrand\s*=", line, re.I):
            raise ValueError(f"line {number}: mismatch already applied: {line}")
        found = NFIN.search(line)
        if not found:
            raise ValueError(f"line {number}: device without nfin: {line}")
        nfin = float(found.group(1))
        if not nfin > 0:
            raise ValueError(f"line {number}: nfin must be positive: {line}")
        offset = generator.normal(0.0, sigma(nfin))
        out.append(f"{line.rstrip()} delvtrand={offset:.6e}")
    return "\n".join(out) + ("\n" if netlist_text.endswith("\n") else "")
