# Listed misses

from pathlib import Path

PENDING = Path(__file__).resolve().parent.parent / "signoff" / "pending"


def listed(key):
    """Whether signoff/pending holds the row bamboo-tank:KEY."""
    rows = [line.split()[0] for line in PENDING.read_text().splitlines() if line.strip() and not line.startswith("#")]
    return f"bamboo-tank:{key}" in rows


def expect_listed(passed, key):
    """Pass a comparison, or a miss that signoff/pending lists, and nothing stale."""
    if passed:
        assert not listed(key), f"bamboo-tank:{key} is listed in signoff/pending but passes now; remove the row"
    else:
        assert listed(key), f"the comparison misses and signoff/pending has no row bamboo-tank:{key}"
        print(f"listed miss: bamboo-tank:{key}")
