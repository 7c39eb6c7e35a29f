# ============================================================================
# power_up.py  -  conversions after a slow supply ramp
# ============================================================================

import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .measure import MeasureError, crossing, expected_count
from .spice_run import run_folder

VECTORS = ("v(vdda)", "v(vddd)", "v(rst_n)", "v(done)", "v(overflow)", "v(early_trip)",
           "v(xmacro.ramp_rst_x)", "v(xmacro.clk_i)", "v(xmacro.cmp_i)", "count_level")
VDDA_MIN_V = 3.0
RESET_LOW_S = 5e-6
RELEASE_LEAD_S = 5e-9
READ_DELAY_S = 5e-9
ANALYSIS_TIME = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$", re.M)


@dataclass
class Conversion:
    release_s: float
    trip_s: float | None
    done_s: float
    count: int
    expected: int | None
    overflow: bool
    early_trip: bool

    @property
    def error_lsb(self):
        return None if self.expected is None else abs(self.count - self.expected)

    @property
    def good(self):
        return self.error_lsb is not None and self.error_lsb <= 1 and not (self.overflow or self.early_trip)


# ----------------------------------------------------------------------------
# Raw file
# ----------------------------------------------------------------------------

def read_raw(path):
    """The vectors of an ngspice binary raw file holding one real plot."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no raw file at '{path}'")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: no 'Binary:' line")
    header = data[:marker].decode(errors="replace").splitlines()

    fields = {}
    names = []
    in_variables = False
    for line in header:
        if line.startswith("Variables:"):
            in_variables = True
        elif in_variables:
            words = line.split()
            if len(words) < 3 or words[0] != str(len(names)):
                raise MeasureError(f"{path}: unparsed variable line '{line.strip()}'")
            names.append(words[1])
        elif ":" in line:
            key, _, value = line.partition(":")
            fields[key.strip()] = value.strip()

    if fields.get("Flags") != "real":
        raise MeasureError(f"{path}: flags '{fields.get('Flags')}', expected real")
    try:
        variables = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no variable or point count") from None
    if variables != len(names):
        raise MeasureError(f"{path}: {len(names)} variables listed, {variables} declared")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * variables * points:
        raise MeasureError(f"{path}: {len(body)} bytes of data, expected {8 * variables * points}")
    table = np.frombuffer(body, dtype="<f8").reshape(points, variables)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    return {name: table[:, index].copy() for index, name in enumerate(names)}


# ----------------------------------------------------------------------------
# Conversions
# ----------------------------------------------------------------------------

def level_at(time, value, when):
    """The first sample at or after `when`."""
    index = int(np.searchsorted(time, when))
    if index >= len(time):
        raise MeasureError(f"no sample after {when:g} s")
    return float(value[index])


def conversions(time, wave, after):
    """Each conversion released after `after` that ends within the run, and
    whether one was still running at the end."""
    half = wave["v(vddd)"][-1] / 2
    found = []
    start = after
    while True:
        try:
            fall = crossing(time, wave["v(xmacro.ramp_rst_x)"], half, "fall", after=start)
        except MeasureError:
            return found, False
        release = crossing(time, wave["v(xmacro.clk_i)"], half, "rise", after=fall - RELEASE_LEAD_S)
        try:
            done = crossing(time, wave["v(done)"], half, "rise", after=release)
        except MeasureError:
            return found, True
        try:
            trip = crossing(time, wave["v(xmacro.cmp_i)"], half, "rise", after=release)
        except MeasureError:
            trip = None
        if trip is not None and trip > done:
            trip = None

        read = done + READ_DELAY_S
        level = level_at(time, wave["count_level"], read)
        if level != round(level) or not 0 <= level <= 2047:
            raise MeasureError(f"count level {level:g} at {read:g} s is not a count")
        found.append(Conversion(
            release_s=release,
            trip_s=trip,
            done_s=done,
            count=int(round(level)),
            expected=None if trip is None else expected_count(trip, release),
            overflow=level_at(time, wave["v(overflow)"], read) > half,
            early_trip=level_at(time, wave["v(early_trip)"], read) > half,
        ))
        start = done


def reset_timing(time, wave):
    """Release of rst_n, and its distance from VDDA reaching 3.0 V and VDDD
    reaching 90 % of its final value, whichever came later."""
    half = wave["v(vddd)"][-1] / 2
    release = crossing(time, wave["v(rst_n)"], half, "rise")
    in_range = np.nonzero(wave["v(vdda)"] >= VDDA_MIN_V - 1e-3)[0]
    vddd_up = np.nonzero(wave["v(vddd)"] >= 0.9 * wave["v(vddd)"][-1])[0]
    if in_range.size == 0 or vddd_up.size == 0:
        raise MeasureError("a supply never reaches its range")
    supplies_s = max(time[in_range[0]], time[vddd_up[0]])
    if np.any(wave["v(done)"][time < release] > half):
        raise MeasureError("done rose while rst_n was low")
    return release, release - supplies_s


def describe(number, conversion):
    trip = "none" if conversion.trip_s is None else f"{conversion.trip_s * 1e6:.4f} us"
    expected = "none" if conversion.expected is None else str(conversion.expected)
    flags = [name for name, value in (("overflow", conversion.overflow), ("early_trip", conversion.early_trip)) if value]
    return (f"conversion {number}: release {conversion.release_s * 1e6:.4f} us, trip {trip}, "
            f"count {conversion.count}, expected {expected}, flags {' '.join(flags) or 'none'}")


def main():
    folder = run_folder()
    wave = read_raw(folder / "power_up.raw")
    missing = [name for name in VECTORS if name not in wave]
    if missing:
        raise MeasureError(f"power_up.raw has no {', '.join(missing)}")
    time = wave["time"]

    release, lead = reset_timing(time, wave)
    found, running = conversions(time, wave, release)
    if not found:
        raise MeasureError("no conversion ended after rst_n rose")
    for number, conversion in enumerate(found, 1):
        print(describe(number, conversion))

    errors = [conversion.error_lsb for conversion in found if conversion.error_lsb is not None]
    print(f"rstn_after_supplies_us = {lead * 1e6:.4f}")
    print(f"conversions = {len(found)}")
    print(f"still_running = {int(running)}")
    print(f"bad_conversions = {sum(not conversion.good for conversion in found)}")
    print(f"count_error_lsb = {max(errors) if errors else 2047}")
    print(f"first_release_us = {found[0].release_s * 1e6:.4f}")
    print(f"first_count = {found[0].count}")
    print(f"last_count = {found[-1].count}")

    times = ANALYSIS_TIME.findall((folder / "run.log").read_text(errors="replace"))
    if times:
        print(f"cpu_s = {float(times[-1]):.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"power_up: {error}")
