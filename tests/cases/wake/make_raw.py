"""Generator of the binary raw files in this folder: runs rc_step.sp in ngspice and spoils copies of rc_step.raw.

Run from the project root with `python3 tests/cases/wake/make_raw.py`.
"""
import math
import shutil
import struct
import subprocess
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
MARKER = b"Binary:\n"
VARIABLES = 4


def value_offset(data, point, column):
    return data.index(MARKER) + len(MARKER) + 8 * (point * VARIABLES + column)


def poke(data, point, column, value):
    offset = value_offset(data, point, column)
    return data[:offset] + struct.pack("<d", value) + data[offset + 8:]


def peek(data, point, column):
    offset = value_offset(data, point, column)
    return struct.unpack("<d", data[offset:offset + 8])[0]


def replace(data, old, new):
    assert data.count(old) == 1, old
    return data.replace(old, new)


def main():
    with tempfile.TemporaryDirectory() as folder:
        shutil.copy(HERE / "rc_step.sp", folder)
        subprocess.run(["ngspice", "-b", "rc_step.sp"], cwd=folder, check=True, capture_output=True,
                       stdin=subprocess.DEVNULL)
        good = (Path(folder) / "rc_step.raw").read_bytes()
        shutil.copy(Path(folder) / "rc_step_ascii.raw", HERE)
    (HERE / "rc_step.raw").write_bytes(good)

    points = int(good.split(b"No. Points: ")[1].split(b"\n")[0])
    spoiled = {
        # cut in the middle of a value, half way through the data
        "truncated": good[:value_offset(good, points // 2, 1) + 3],
        "garbled_header": replace(good, b"No. Points: ", b"No. Points: O"),
        "nan": poke(good, 20, 2, math.nan),
        # time repeats the point before it, the smallest step that does not increase
        "time_repeat": poke(good, 20, 0, peek(good, 19, 0)),
        # the header counts one point fewer than the data holds
        "short_count": replace(good, f"No. Points: {points}\n".encode(), f"No. Points: {points - 1}\n".encode()),
        "trailing_bytes": good + bytes(8),
        "header_cut": good[:good.index(MARKER) - 20],
    }
    for name, data in spoiled.items():
        (HERE / f"rc_step_{name}.raw").write_bytes(data)


if __name__ == "__main__":
    main()
