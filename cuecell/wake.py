import math
import os
import sys
from pathlib import Path

from cuecell.spice import figures

GM_TOLERANCE = 0.01
CM_TOLERANCE = 0.010
RAIL_MARGIN = 0.1
SLEEP_CURRENT = 1e-6
SLEEP_SETTLE = 1e-6
SLEEP_AVERAGE = 1e-6
RAW = "wake.raw"
LOGS = ("run.log", "run.out")
NEEDED = ("vod_settled", "vcm_settled", "t_release", "v_test", "r_test")


class WakeError(Exception):
    pass


def read_raw(path):
    """Return the vectors of an ascii ngspice raw file as {name: [values]}, time first."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise WakeError(f"{path}: no raw file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise WakeError(f"{path}: unreadable raw file ({error})") from None

    # header
    header = {}
    number = 0
    while number < len(lines) and lines[number].strip() != "Variables:":
        key, colon, value = lines[number].partition(":")
        if not colon:
            raise WakeError(f"{path} line {number + 1}: not a header line: {lines[number]!r}")
        header[key.strip()] = value.strip()
        number += 1
    if number == len(lines):
        raise WakeError(f"{path}: no variable list")
    if header.get("Flags") != "real":
        raise WakeError(f"{path}: flags {header.get('Flags')!r}, expected real data")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise WakeError(f"{path}: the variable or point count is missing or garbled") from None
    if count < 2 or points < 2:
        raise WakeError(f"{path}: {count} variables and {points} points, too few for a transient")

    # variable list
    names = []
    for index in range(count):
        number += 1
        fields = lines[number].split() if number < len(lines) else []
        if len(fields) != 3 or fields[0] != str(index):
            raise WakeError(f"{path} line {number + 1}: expected variable {index}, got {' '.join(fields)!r}")
        if fields[1] in names:
            raise WakeError(f"{path} line {number + 1}: variable {fields[1]} appears twice")
        names.append(fields[1])
    number += 1
    if names[0] != "time":
        raise WakeError(f"{path}: the first variable is {names[0]}, not time; not a transient")
    if number >= len(lines) or lines[number].strip() != "Values:":
        raise WakeError(f"{path} line {number + 1}: expected 'Values:'")

    # values: each point is its index and then one value a line
    tokens = "\n".join(lines[number + 1:]).split()
    width = count + 1
    if len(tokens) != points * width:
        raise WakeError(f"{path}: {len(tokens)} entries after 'Values:', expected {points} points of {count} variables")
    for point in range(points):
        if tokens[point * width] != str(point):
            raise WakeError(f"{path}: expected point {point}, got {tokens[point * width]!r}")
    vectors = {}
    for index, name in enumerate(names):
        column = tokens[index + 1::width]
        try:
            values = list(map(float, column))
        except ValueError:
            point, token = next((point, token) for point, token in enumerate(column) if not _is_number(token))
            raise WakeError(f"{path}: {name} at point {point} is {token!r}, not a number") from None
        if not all(map(math.isfinite, values)):
            point = next(point for point, value in enumerate(values) if not math.isfinite(value))
            raise WakeError(f"{path}: {name} at point {point} is {values[point]}")
        vectors[name] = values

    time = vectors["time"]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise WakeError(f"{path}: time does not increase from point to point")
    return vectors


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def vector(vectors, name):
    try:
        return vectors[name]
    except KeyError:
        raise WakeError(f"the raw file has no vector {name}") from None


def apparent_gm(vod, v_test, r_test):
    """Gm of the cell connected as a resistor, from the differential output voltage."""
    return (v_test - vod) / (r_test * vod)


def gm_band(gm, v_test, r_test, tolerance=GM_TOLERANCE):
    """The v_od range in which apparent_gm stays within tolerance of gm (it falls as v_od rises)."""
    return v_test / (1 + (1 + tolerance) * gm * r_test), v_test / (1 + (1 - tolerance) * gm * r_test)


def settling_time(time, values, low, high, start, name="the signal"):
    """Time after start from which values stay inside [low, high], interpolated between points."""
    first = next((index for index, now in enumerate(time) if now >= start), None)
    if first is None:
        raise WakeError(f"the run ends before {start:.4g} s")
    outside = [index for index in range(first, len(time)) if not low <= values[index] <= high]
    if not outside:
        return 0.0
    last = outside[-1]
    if last == len(time) - 1:
        raise WakeError(f"{name} is not settled by the end of the run ({values[last]:.6g} at {time[last]:.6g} s, "
                        f"band {low:.6g} to {high:.6g})")
    bound = high if values[last] > high else low
    step = (bound - values[last]) / (values[last + 1] - values[last])
    return time[last] + step * (time[last + 1] - time[last]) - start


def check_sleep(vectors, supply, vdd, release, margin=RAIL_MARGIN, current_limit=SLEEP_CURRENT,
                settle=SLEEP_SETTLE):
    """Fail unless every node stays near the rails while asleep and VDD draws little before release.

    supply is the name of the VDD source's branch current, negative while the source delivers current.
    """
    time = vector(vectors, "time")
    pd = vector(vectors, "v(pd)")
    current = vector(vectors, supply)

    # last rise of PD before release
    before = [index for index, now in enumerate(time) if now <= release]
    low = [index for index in before if pd[index] < vdd / 2]
    if not low:
        raise WakeError("PD is high from the start of the run")
    if low[-1] == before[-1]:
        raise WakeError("PD is not asserted before release")
    start = time[low[-1] + 1] + settle
    window = [index for index in before if time[index] >= start]
    if not window:
        raise WakeError(f"PD is asserted for less than {settle:.3g} s before release")

    for name, values in vectors.items():
        if not name.startswith("v("):
            continue
        for index in window:
            if not -margin <= values[index] <= vdd + margin:
                raise WakeError(f"asleep, {name} is {values[index]:.4f} V at {time[index]:.6g} s, "
                                f"outside -{margin} to vdd + {margin} V")

    # trapezoidal integration leaves the supply current ringing from point to point (about 0.7 uA
    # in a sleeping transistor core), so the current is averaged over the last microsecond
    tail = [index for index in window if time[index] >= release - SLEEP_AVERAGE]
    if len(tail) < 2:
        raise WakeError(f"fewer than two points in the last {SLEEP_AVERAGE:.3g} s before release")
    charge = sum((time[later] - time[earlier]) * (current[earlier] + current[later]) / 2
                 for earlier, later in zip(tail, tail[1:]))
    drawn = -charge / (time[tail[-1]] - time[tail[0]])
    if not abs(drawn) <= current_limit:
        raise WakeError(f"VDD current {1e6 * drawn:.4g} uA just before release is over {1e6 * current_limit:.4g} uA, "
                        f"so the cell is not asleep while PD is high")


def run_folder(argv):
    if len(argv) > 1:
        raise WakeError("usage: python3 -m cuecell.wake [RUN_FOLDER]")
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WakeError("no run folder given and SIGNOFF_DIR is not set")
    return Path(folder)


def read_figures(folder):
    """The bench's printed figures, from run.log as signoff names it or run.out as cuecell.spice does."""
    for name in LOGS:
        path = folder / name
        if path.is_file():
            try:
                values = figures(path.read_text(errors="replace"))
            except OSError as error:
                raise WakeError(f"{path}: cannot read the run log ({error.strerror})") from None
            break
    else:
        raise WakeError(f"{folder}: no run log ({' or '.join(LOGS)})")
    missing = [name for name in NEEDED if name not in values]
    if missing:
        raise WakeError(f"{path}: no figure {', '.join(missing)}")
    for name in NEEDED:
        if not math.isfinite(values[name]):
            raise WakeError(f"{path}: {name} is {values[name]}")
    return values


def wake_time(folder, current_limit=SLEEP_CURRENT):
    """Return {'gm': s, 'cm': s, 'wake': s}, the settling times after release."""
    values = read_figures(folder)
    v_test, r_test, release = values["v_test"], values["r_test"], values["t_release"]
    vod_settled, vcm_settled = values["vod_settled"], values["vcm_settled"]
    vectors = read_raw(folder / RAW)
    time = vectors["time"]
    if not time[0] < release < time[-1]:
        raise WakeError(f"t_release = {release} s is outside the run, {time[0]} to {time[-1]} s")

    # the sleep check goes first, because a PD of the wrong polarity also spoils the settled values
    vdd = vector(vectors, "v(vdd)")[0]
    check_sleep(vectors, "i(vsupply)", vdd, release, current_limit=current_limit)
    if not (v_test > 0 and r_test > 0):
        raise WakeError(f"test signal {v_test} V through {r_test} ohm is not usable")
    if not 0 < vod_settled < v_test:
        raise WakeError(f"vod_settled = {vod_settled} V is not between 0 and v_test = {v_test} V")

    outp, outn = vector(vectors, "v(outp)"), vector(vectors, "v(outn)")
    vod = [plus - minus for plus, minus in zip(outp, outn)]
    vcm = [(plus + minus) / 2 for plus, minus in zip(outp, outn)]
    low, high = gm_band(apparent_gm(vod_settled, v_test, r_test), v_test, r_test)
    times = {
        "gm": settling_time(time, vod, low, high, release, "v_od"),
        "cm": settling_time(time, vcm, vcm_settled - CM_TOLERANCE, vcm_settled + CM_TOLERANCE, release, "v_cm"),
    }
    times["wake"] = max(times.values())
    return times


def main(argv=None, current_limit=SLEEP_CURRENT):
    argv = sys.argv[1:] if argv is None else list(argv)
    try:
        times = wake_time(run_folder(argv), current_limit)
    except WakeError as error:
        print(f"cuecell.wake: {error}", file=sys.stderr)
        return 1
    print(f"t_wake_gm = {1e6 * times['gm']:.6f}")
    print(f"t_wake_cm = {1e6 * times['cm']:.6f}")
    print(f"t_wake = {1e6 * times['wake']:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
