"""Hold every specify delay of a Verilog model to the Liberty entry named beside it.

    python char/specify.py LIB VERILOG...

Each delay line reads (IN => OUT) = (RISE, FALL); // cell_rise[i][j], cell_fall[i][j] of pin OUT.
A delay that differs from its entry, a line that names no entry, a missing entry or a missing
file fails with exit 1 and says which.
"""

import re
import sys
from pathlib import Path

from liberty.parser import parse_liberty

LINE = re.compile(r"^\s*\((\w+)\s*=>\s*(\w+)\)\s*=\s*\(([^,]+),([^)]+)\);\s*//\s*(\w+)\[(\d+)\]\[(\d+)\],\s*(\w+)\[(\d+)\]\[(\d+)\] of pin (\w+)\s*$")
# Printed to six digits on both sides, so a difference past this is real.
SHARE = 1e-9


def entry(library, cell, pin, kind, row, column):
    group = library.get_group("cell", cell)
    if group is None:
        raise LookupError(f"the Liberty has no cell {cell}")
    found = group.get_group("pin", pin)
    if found is None:
        raise LookupError(f"{cell} has no pin {pin} in the Liberty")
    for timing in found.get_groups("timing"):
        table = timing.get_group(kind)
        if table is not None:
            values = table.get_array("values")
            if row >= values.shape[0] or column >= values.shape[1]:
                raise LookupError(f"{cell} {pin} {kind} has no entry [{row}][{column}]")
            return float(values[row][column])
    raise LookupError(f"{cell} {pin} has no {kind}")


def check(lib_path, verilog_path):
    """The faults of one Verilog file, as lines of text, and the number of delays read."""
    library = parse_liberty(Path(lib_path).read_text())
    text = Path(verilog_path).read_text()
    module = re.search(r"\bmodule\s+(\w+)", text)
    if not module:
        return [f"{verilog_path}: no module"], 0
    cell, faults, count = module[1], [], 0
    body = re.search(r"(?s)\bspecify\b(.*?)\bendspecify\b", text)
    for line in (body[1].strip().split("\n") if body else []):
        match = LINE.match(line)
        if not match:
            faults.append(f"{verilog_path}: a specify line names no entry: {line.strip()}")
            continue
        source, pin, rise, fall, rise_kind, i, j, fall_kind, k, m, named = match.groups()
        if named != pin:
            faults.append(f"{verilog_path}: ({source} => {pin}) names the entries of pin {named}")
            continue
        for kind, stated, row, column in ((rise_kind, rise, i, j), (fall_kind, fall, k, m)):
            count += 1
            try:
                wanted = entry(library, cell, pin, kind, int(row), int(column))
            except LookupError as error:
                faults.append(f"{verilog_path}: {error}")
                continue
            if abs(float(stated) - wanted) > SHARE * abs(wanted):
                faults.append(f"{verilog_path}: ({source} => {pin}) {kind} is {stated.strip()}, and the Liberty entry [{row}][{column}] is {wanted:g}")
    return faults, count


def main(words):
    if len(words) < 2:
        print("usage: python char/specify.py LIB VERILOG...")
        return 2
    lib_path, faults, total = words[0], [], 0
    for path in [lib_path, *words[1:]]:
        if not Path(path).exists():
            print(f"missing: {path}")
            return 1
    for path in words[1:]:
        found, count = check(lib_path, path)
        faults += found
        total += count
    for fault in faults:
        print(fault)
    print(f"{total} delays read, {len(faults)} differ")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
