import concurrent.futures
import hashlib
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tie_reach  # noqa: E402

# SETUP
ROOT = Path(__file__).resolve().parent.parent
TAP = "ectile_tap"
BUFFER = "ectile_cmlbuf_1"
BIAS = "ectile_bias"
X2 = "ectile_cmlbuf_2"
X4 = "ectile_cmlbuf_4"
X8 = "ectile_cmlbuf_8"
GDS = {name: Path("build/gds") / f"{name}.gds" for name in (TAP, BUFFER, BIAS, X2, X4, X8)}
# Deck runs go to build/tap_reach unless TAP_REACH_OUT names another folder.
OUT = Path(os.environ.get("TAP_REACH_OUT", "build/tap_reach"))
# CI writes its own copy under build/ so the committed report stays as run.
REPORT = Path(os.environ.get("TAP_REACH_REPORT", "study/tap_reach.txt"))
LIMIT = 40
WORKERS = 2
TABLE = "latchup"
RULE = "LU.b"

# Rows of the larger drives, each run once through the deck, beside six X1
# for comparison.  bias_x8 and x8_x8 probe the deck's nearest-edge reading
# and are no rows we build.
ROWS = (
    ("x1_x6_between", (TAP,) + (BUFFER,) * 6 + (TAP,)),
    ("x2_x4_between", (TAP, X2, X4, TAP)),
    ("x8_between", (TAP, X8, TAP)),
    ("x8_end", (TAP, X8)),
    ("bias_x8_between", (TAP, BIAS, X8, TAP)),
    ("x8_x8_between", (TAP, X8, X8, TAP)),
)


# One failure for both scripts, so that main reports tie_reach's too.
Failure = tie_reach.Failure


def kit_runner():
    if not os.environ.get("PDK_ROOT"):
        raise Failure("PDK_ROOT is not set")
    runner = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
    if not runner.is_file():
        raise Failure(f"kit DRC runner {runner} is missing")
    return runner


# CELLS
def read_cells():
    layout = db.Layout()
    digest = {}
    for name, path in GDS.items():
        if not (ROOT / path).is_file():
            raise Failure(f"{path} is missing; run `make gds` first")
        part = db.Layout()
        part.read(str(ROOT / path))
        tops = [cell.name for cell in part.top_cells()]
        if tops != [name]:
            raise Failure(f"{path} holds top cells {tops}, expected [{name}]")
        layout.read(str(ROOT / path))
        digest[name] = hashlib.sha256((ROOT / path).read_bytes()).hexdigest()[:12]
    boundary = layout.layer(189, 4)
    size = {}
    for name in GDS:
        box = db.Region(layout.cell(name).begin_shapes_rec(boundary)).bbox()
        if box.empty() or box.left != 0 or box.bottom != 0:
            raise Failure(f"{name} has no prBoundary 189/4 from the origin")
        size[name] = (box.width() * layout.dbu, box.height() * layout.dbu)
    if len({round(height, 6) for width, height in size.values()}) != 1:
        raise Failure(f"row heights differ: {size}")
    return layout, size, digest


# ARRAYS
# Rows abut at cell widths; the flipped row mirrors about the shared VSS edge y=0.
def build_array(layout, size, case, count):
    flip = case.endswith("_flip")
    closed = case.startswith("between")
    row = [TAP] + [BUFFER] * count + ([TAP] if closed else [])
    return build_row(layout, size, f"tap_reach_{case}_{count}", row, flip)


def build_row(layout, size, name, row, flip=False):
    array = db.Layout()
    array.dbu = layout.dbu
    top = array.create_cell(name)
    local = {}
    for cell_name in sorted(set(row)):
        local[cell_name] = array.create_cell(cell_name)
        local[cell_name].copy_tree(layout.cell(cell_name))
    for mirror in ([False, True] if flip else [False]):
        x = 0.0
        for cell_name in row:
            trans = db.DTrans(db.DTrans.M0 if mirror else db.DTrans.R0, x, 0.0)
            top.insert(db.DCellInstArray(local[cell_name].cell_index(), trans))
            x += size[cell_name][0]
    path = OUT / f"{name}.gds"
    array.write(str(ROOT / path))
    return name, path, array


# DECK RUN
# A run counts only with a fresh report that holds the LU.b category and a log
# that shows the rule executed; run_drc.py exits 1 for both errors and crashes.
def run_deck(runner, name, path):
    run_dir = OUT / name
    if (ROOT / run_dir).exists():
        shutil.rmtree(ROOT / run_dir)
    command = [
        "python3", str(runner), f"--path={path}", f"--table={TABLE}",
        f"--run_dir={run_dir}", f"--topcell={name}", "--mp=1",
    ]
    shown = " ".join(["python3", "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"] + command[2:])
    try:
        # The deck prints rule names with a micro sign; its output is read as
        # UTF-8, and a byte that is not UTF-8 becomes U+FFFD, whatever the locale.
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                                encoding="utf-8", errors="replace")
    except OSError as error:
        raise Failure(f"{name}: deck did not start: {error}")
    if result.returncode not in (0, 1):
        raise Failure(f"{name}: deck exited {result.returncode}\n{result.stderr[-2000:]}")
    reports = sorted((ROOT / run_dir).glob("*.lyrdb"))
    if len(reports) != 1:
        raise Failure(f"{name}: expected one report in {run_dir}, found {len(reports)}\n{result.stderr[-2000:]}")
    logs = "".join(log.read_text(encoding="utf-8", errors="replace") for log in (ROOT / run_dir).glob("*.log"))
    if f"Executing rule {RULE}" not in logs or f"tables '{TABLE}' completed" not in logs:
        raise Failure(f"{name}: log shows no completed {RULE} run")
    database = rdb.ReportDatabase("")
    try:
        database.load(str(reports[0]))
    except Exception as error:
        raise Failure(f"{name}: unreadable report {reports[0]}: {error}")
    # category_by_path would split "LU.b" at the dot
    category = next((c for c in database.each_category() if c.name() == RULE), None)
    if category is None:
        raise Failure(f"{name}: report has no {RULE} category")
    flagged = []
    for item in database.each_item_per_category(category.rdb_id()):
        for value in item.each_value():
            if value.is_polygon():
                flagged.append(value.polygon())
            elif value.is_box():
                flagged.append(db.DPolygon(value.box()))
    total = sum(1 for _ in database.each_item())
    if (result.returncode == 0) != (total == 0):
        raise Failure(f"{name}: exit {result.returncode} disagrees with {total} report items")
    if len(flagged) != category.num_items():
        raise Failure(f"{name}: {RULE} items without a polygon")
    return category.num_items(), flagged, shown


# SEARCH
def search(layout, size, runner, layers, lu_b, case):
    runs = []
    for count in range(1, LIMIT + 1):
        name, path, array = build_array(layout, size, case, count)
        errors, flagged, shown = run_deck(runner, name, path)
        runs.append({"count": count, "errors": errors, "flagged": flagged,
                     "array": array, "command": shown, "far": far_count(array, layers, lu_b)})
        if errors:
            break
    else:
        raise Failure(f"{case}: no {RULE} error up to {LIMIT} buffers")
    if len(runs) >= 2 and (runs[-2]["errors"] != 0 or runs[-1]["errors"] == 0):
        raise Failure(f"{case}: boundary not confirmed")
    return runs


# LU.b AS WORDED
# N+ portions beyond LU.b of every ptap (tech/tie_reach.py).
def far_count(array, layers, lu_b):
    ptap, nact = tie_reach.regions(array, array.top_cell(), layers)
    return len(tie_reach.far_portions(array, ptap, nact, lu_b))


# The largest count whose array has no far portion.  A count passes only
# if every smaller one does, and no larger one may pass again; the search
# stops at the deck's first error, which the wording reaches no later.
def worded(case, runs):
    count = 0
    for run in runs:
        if run["far"] == 0 and count == run["count"] - 1:
            count = run["count"]
        elif run["far"] == 0:
            raise Failure(f"{case}: {run['count']} buffers pass LU.b's wording after a smaller count failed")
    if count == 0:
        raise Failure(f"{case}: one buffer already breaks LU.b's wording")
    if count == runs[-1]["count"]:
        raise Failure(f"{case}: the deck's first error passes LU.b's wording")
    return count


# GEOMETRY
# The deck's ptap and nact_fet (tech/tie_reach.py), as boxes for distances.
def regions(array, layers):
    ptap, nact = tie_reach.regions(array, array.top_cell(), layers)
    dbu = array.dbu
    return ([p.bbox().to_dtype(dbu) for p in ptap.each()],
            [p.bbox().to_dtype(dbu) for p in nact.each()])


def gap(box, taps):
    return min(max(0.0, box.left - tap.right, tap.left - box.right) for tap in taps)


def point_gap(x, y, tap):
    dx = max(0.0, tap.left - x, x - tap.right)
    dy = max(0.0, tap.bottom - y, y - tap.top)
    return (dx * dx + dy * dy) ** 0.5


# The greatest distance from any point of an N+ active to its nearest ptap,
# the rule's own wording ("any portion"), as against the deck's reading.
# Along a box the distance peaks at its ends or midway between two taps.
def far_point(array, layers):
    taps, nact = regions(array, layers)
    if not taps:
        raise Failure(f"{array.top_cell().name}: no ptap")
    edges = sorted(x for tap in taps for x in (tap.left, tap.right))
    greatest = 0.0
    for box in nact:
        xs = [box.left, box.right] + [(a + b) / 2.0 for a, b in zip(edges, edges[1:])
                                     if box.left < (a + b) / 2.0 < box.right]
        for x in xs:
            for y in (box.bottom, box.top):
                greatest = max(greatest, min(point_gap(x, y, tap) for tap in taps))
    return greatest


def run_row(layout, size, runner, layers, lu_b, case, row):
    name = f"tap_reach_row_{case}"
    name, path, array = build_row(layout, size, name, row)
    errors, flagged, shown = run_deck(runner, name, path)
    return {"errors": errors, "far": far_point(array, layers), "portions": far_count(array, layers, lu_b), "command": shown}


# Far edge from the nearer tap's ptap edge: over the tails (nearest VSS) and over all.
def far_edges(array, layers):
    taps, nact = regions(array, layers)
    bottom = min(box.bottom for box in nact if box.bottom >= 0)
    tail = whole = 0.0
    for box in nact:
        tap = min(taps, key=lambda t: gap(box, [t]))
        far = box.right - tap.right if box.left >= tap.right else tap.left - box.left
        whole = max(whole, far)
        if abs(box.bottom - bottom) < 1e-6:
            tail = max(tail, far)
    return tail, whole


# Nearest-edge gaps at the first error: the largest that passed, the smallest flagged.
def bracket(run, layers):
    taps, nact = regions(run["array"], layers)
    flagged = {(round(p.bbox().left, 3), round(p.bbox().bottom, 3)) for p in run["flagged"]}
    passed = [gap(b, taps) for b in nact if (round(b.left, 3), round(b.bottom, 3)) not in flagged]
    failed = [gap(p.bbox(), taps) for p in run["flagged"]]
    return max(passed, default=0.0), min(failed), [p.bbox() for p in run["flagged"]]


# MAIN
def main():
    start = time.time()
    os.chdir(ROOT)
    runner = kit_runner()
    folder = tie_reach.deck_folder()
    layers = tie_reach.deck_layers(folder)
    lu_b = tie_reach.deck_rule(folder)
    layout, size, digest = read_cells()
    (ROOT / OUT).mkdir(parents=True, exist_ok=True)

    cases = ["between", "end", "between_flip", "end_flip"]
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS)
    futures = {case: pool.submit(search, layout, size, runner, layers, lu_b, case) for case in cases}
    row_futures = {case: pool.submit(run_row, layout, size, runner, layers, lu_b, case, row)
                   for case, row in ROWS}
    try:
        runs = {case: futures[case].result() for case in cases}
        row_runs = {case: row_futures[case].result() for case, row in ROWS}
    finally:
        pool.shutdown(wait=True, cancel_futures=True)

    deck = {case: runs[case][-1]["count"] - 1 for case in cases}
    result = {case: worded(case, runs[case]) for case in cases}
    lines = [
        ("gds_sha256_tap", digest[TAP]),
        ("gds_sha256_buffer", digest[BUFFER]),
        ("gds_sha256_bias", digest[BIAS]),
        ("gds_sha256_x2", digest[X2]),
        ("gds_sha256_x4", digest[X4]),
        ("gds_sha256_x8", digest[X8]),
        ("lu_b_um", f"{lu_b:g}"),
        ("tap_width_um", f"{size[TAP][0]:g}"),
        ("buffer_width_um", f"{size[BUFFER][0]:g}"),
        ("m_between", result["between"]),
        ("m_end", result["end"]),
        ("m_between_flipped", result["between_flip"]),
        ("m_end_flipped", result["end_flip"]),
        ("m_between_deck", deck["between"]),
        ("m_end_deck", deck["end"]),
        ("m_between_flipped_deck", deck["between_flip"]),
        ("m_end_flipped_deck", deck["end_flip"]),
    ]
    flagged_rows = {}
    far_inside = True
    for case in ("between", "end"):
        if result[case] > 0:
            tail, whole = far_edges(runs[case][-2]["array"], layers)
            far_inside = far_inside and whole <= lu_b
            lines.append((f"tail_far_{case}_um", f"{tail:.3f}"))
        passed, failed, boxes = bracket(runs[case][-1], layers)
        flagged_rows[case] = sorted({(round(b.bottom, 3), round(b.top, 3)) for b in boxes})
        lines.append((f"gap_passed_{case}_um", f"{passed:.3f}"))
        lines.append((f"gap_flagged_{case}_um", f"{failed:.3f}"))
    for case, row in ROWS:
        lines.append((f"row_{case}_lu_b_items", row_runs[case]["errors"]))
        lines.append((f"row_{case}_far_um", f"{row_runs[case]['far']:.3f}"))
        lines.append((f"row_{case}_far_portions", row_runs[case]["portions"]))
    lines.append(("deck_runs", sum(len(r) for r in runs.values()) + len(ROWS)))
    lines.append(("run_time_s", f"{time.time() - start:.1f}"))

    text = [f"{name} = {value}" for name, value in lines]
    print("\n".join(text))
    taps, _ = regions(runs["end"][0]["array"], layers)
    centred = all(abs(tap.bottom + tap.top) < 1e-6 for tap in taps)
    same = result["between"] == result["between_flip"] and result["end"] == result["end_flip"]
    commands = [run["command"] for case in cases for run in runs[case]]
    commands += [row_runs[case]["command"] for case, row in ROWS]
    short = {TAP: "tap", BUFFER: "X1", BIAS: "bias", X2: "X2", X4: "X4", X8: "X8"}
    report = [
        "Tap reach of ectile_tap under LU.b; generated by tech/tap_reach.py, do not edit.",
        "",
        "We abut ectile_cmlbuf_1 cells beside ectile_tap at their widths and run the",
        f"kit's KLayout deck, table {TABLE}, and tech/tie_reach.py on each array; M counts",
        "buffers. m_* is the largest M with no N+ portion beyond lu_b_um of a ptap, LU.b's",
        "wording, which the template takes; m_*_deck is the largest M the deck passes.",
        "",
        "- between: tap, M buffers, tap.",
        "- end: tap, M buffers, row end.",
        "- *_flip: the same row plus its copy mirrored about the shared VSS edge y=0.",
        "- row_*: one row of the larger drives, run once:",
        *[f"  {case}: {', '.join(short[c] for c in row)}." for case, row in ROWS],
        "",
        "RESULTS",
        *text,
        "",
        "NOTES",
        "- The deck flags an N+ active only if no part of it touches the sized ptap, so the",
        "  nearest edge decides: gap_passed/gap_flagged bracket lu_b_um at the first failing M.",
        "- tail_far is the horizontal distance from the ptap edge to the far edge of the",
        "  farthest buffer's tail diffusion in the last array the deck passes. "
        + ("Every N+ active there" if far_inside else "Some N+ active there"),
        ("  ends inside lu_b_um, so the wording gives the deck's M." if far_inside
         else "  ends beyond lu_b_um, so the wording gives a smaller M than the deck."),
        "- Flagged N+ active at the first failing M, y from-to in um: "
        + ", ".join(f"{case} {' '.join(f'{a:g}-{b:g}' for a, b in flagged_rows[case])}" for case in ("between", "end"))
        + ".",
        "- row_*_lu_b_items counts the deck's LU.b items (0 passes). row_*_far_um is the",
        "  greatest distance from a corner or midpoint of an N+ active's box to the nearest",
        "  ptap's box, and row_*_far_portions counts the N+ portions tech/tie_reach.py finds",
        "  beyond lu_b_um (0 passes the wording). A row with portions passes the deck only",
        "  by its nearest-edge reading. X8 carries its own ptap under VSS.",
        f"- The flipped neighbour row sharing VSS {'changes nothing' if same else 'changes the answer'}."
        + (" Its tap's ptap," if centred else ""),
        *(["  centred on y=0, is the same polygon as ours."] if centred else []),
        "",
        "COMMANDS",
        "$PYTHON_EXE tech/tap_reach.py",
        *commands,
    ]
    (ROOT / REPORT).parent.mkdir(parents=True, exist_ok=True)
    (ROOT / REPORT).write_text("\n".join(report) + "\n", encoding="utf-8")


if __name__ == "__main__":
    try:
        main()
    except Failure as error:
        print(f"tap_reach: {error}", file=sys.stderr)
        sys.exit(1)
