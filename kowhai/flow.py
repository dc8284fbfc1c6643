import math
import re

ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(?:\s+[\d.]+%)?\s*$")


def route_violations(log, markers):
    """Detailed-route violations: the router's last count, which must equal the markers in its DRC report."""
    counts = ROUTE_VIOLATIONS.findall(log)
    if not counts:
        raise ValueError("the routing log gives no violation count")
    count = int(counts[-1])
    listed = sum(1 for line in markers.splitlines() if line.startswith("violation type"))
    if listed != count:
        raise ValueError(f"the router counts {count} violations but its report lists {listed}")
    return count


def leakage_power(report):
    """Leakage in watts from the Total row of OpenSTA's report_power."""
    rows = [POWER_TOTAL.match(line) for line in report.splitlines() if line.startswith("Total")]
    rows = [row for row in rows if row]
    if len(rows) != 1:
        raise ValueError(f"the power report has {len(rows)} total rows, not one")
    try:
        internal, switching, leakage, total = (float(value) for value in rows[0].groups())
    except ValueError:
        raise ValueError(f"garbled total row: {rows[0][0]!r}") from None
    if not all(math.isfinite(value) and value >= 0 for value in (internal, switching, leakage, total)):
        raise ValueError(f"garbled total row: {rows[0][0]!r}")
    if not math.isclose(internal + switching + leakage, total, rel_tol=0.02, abs_tol=1e-12):
        raise ValueError(f"the total row does not add up: {rows[0][0]!r}")
    return leakage


def worst(corners, name):
    """The smallest value of a figure over the corners."""
    if not corners:
        raise ValueError("no corner to compare")
    return min(figures[name] for figures in corners.values())
