"""Runs one ngspice deck in batch and checks that it ran."""

import re
import subprocess
from pathlib import Path


class SpiceError(RuntimeError):
    pass


def run(deck, lines, timeout):
    """Write lines to deck, run ngspice on it in the deck's folder, and return its log."""
    deck = Path(deck)
    deck.write_text("\n".join(lines) + "\n")
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent, stdout=handle,
                                stderr=subprocess.STDOUT, timeout=timeout)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*error\b", text, re.IGNORECASE | re.MULTILINE):
        raise SpiceError(f"{deck.name} failed, see {log}")
    return text
