# ============================================================================
# soa_report.py  -  safe-operating-area warnings of the hv devices
# ============================================================================

import re
import sys
from collections import defaultdict
from pathlib import Path

from .measure import MeasureError

WARNING = re.compile(r"^OSDI\(debug\) (\S+?): \w+: (\w+)=(\S+) has exceeded \w+=(\S+)\s*$")

# The model warns at every evaluation, Newton iterates included, so values
# beyond the highest supply of the run are iterates and are left out.
HIGHEST_SUPPLY_V = 3.6
TERMINAL = ("Vgs", "Vgd", "Vgb", "Vds")


def read_warnings(lines):
    """Worst value and count of each device's exceeded limit."""
    worst = defaultdict(lambda: [0.0, 0.0, 0])
    for line in lines:
        if "has exceeded" not in line:
            continue
        match = WARNING.match(line)
        if not match:
            raise MeasureError(f"unparsed SOA warning: {line.strip()}")
        device, quantity, value, limit = match[1], match[2], abs(float(match[3])), float(match[4])
        if value > HIGHEST_SUPPLY_V + 0.05:
            continue
        entry = worst[(device, quantity)]
        entry[0] = max(entry[0], value)
        entry[1] = limit
        entry[2] += 1
    return dict(worst)


def main(folder):
    logs = sorted(Path(folder).rglob("run.log"))
    if not logs:
        raise MeasureError(f"no run.log under {folder}")
    for log in logs:
        found = read_warnings(log.read_text(errors="replace").splitlines())
        print(f"== {log.parent.relative_to(folder)}: {len(found)} device limits exceeded")
        for (device, quantity), (value, limit, count) in sorted(found.items()):
            print(f"   {device:60s} {quantity:4s} {value:6.3f} V against {limit:g} V ({count} times)")
        terminal = {device for (device, quantity) in found if quantity in TERMINAL}
        junction = {device for (device, quantity) in found if quantity not in TERMINAL}
        print(f"soa_terminal_devices = {len(terminal)}")
        print(f"soa_junction_devices = {len(junction)}")


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except (MeasureError, IndexError) as error:
        sys.exit(f"soa_report: {error}")
