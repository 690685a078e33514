import argparse
import json
import shlex
import sys
from pathlib import Path

from plovt.plan import PlanError, load_plan


def names(text):
    return [name for name in text.split(",") if name] if text else None


def characterise_command(arguments):
    from plovt.characterise import SliceError, characterise

    plan = load_plan(arguments.plan)
    cells, corners = plan.slice(names(arguments.cells), names(arguments.corners))
    command = "plovt characterise " + " ".join(shlex.quote(word) for word in arguments.words)
    tables = None if arguments.tables is None else arguments.tables.split(",")
    try:
        record = characterise(plan, cells, corners, arguments.lib, arguments.build, command,
                              cache=not arguments.fresh, limit=arguments.jobs, tables=tables,
                              index_dir=arguments.index)
    except SliceError as error:
        print(f"plovt: {error}", file=sys.stderr)
        return 2
    runs = Path(arguments.runs)
    runs.mkdir(parents=True, exist_ok=True)
    path = runs / f"{record['run_id']}.json"
    path.write_text(json.dumps(record, indent=1) + "\n")
    for cell, corners_done in record["cells"].items():
        for corner, figures in corners_done.items():
            print(f"{cell} {corner}: {figures['transients']} transients, {figures['cached']} from cache, "
                  f"{figures['cpu_seconds']} CPU s")
    print(f"run {record['run_id']}: {record['wall_seconds']} s wall on {record['cores']} cores, record {path}")
    return 1 if unlisted(record, cells, corners, arguments.pending, tables) else 0


def unlisted(record, cells, corners, pending, tables=None):
    """Prints every piece left out of the library; true where one is not listed as a miss, or a listed one is back.

    A table slice answers only for the rows of its own tables.
    """
    listed = set()
    try:
        lines = Path(pending).read_text().splitlines()
    except OSError as error:
        print(f"plovt: cannot read the pending list {pending}: {error.strerror or error}", file=sys.stderr)
        return True
    present = set()
    for line in lines:
        if line.startswith("miss:"):
            listed.add(line.split()[0])
        elif line.startswith("plovt:liberty:") and line.split()[0].endswith("/present"):
            present.add(line.split()[0].removeprefix("plovt:liberty:").removesuffix("/present"))
    # the pieces of a cell kept out of the library stand under the cell's present row
    for cell, corners_done in record.get("cells", {}).items():
        for corner, figures in corners_done.items():
            if "kept_out" in figures:
                state = "listed" if f"{cell}/{corner}" in present else "NOT LISTED"
                print(f"plovt: {cell} {corner} kept out of the library ({state} as present in {pending}), "
                      f"written to {figures['kept_out']['library']}: "
                      f"{len(figures['kept_out']['missing'])} timing tables missing", file=sys.stderr)
                if f"{cell}/{corner}" in present:
                    listed |= {item["key"] for item in record["left_out"]
                               if item["key"].startswith(f"miss:{cell}/{corner}/")}
            elif f"{cell}/{corner}" in present:
                print(f"plovt: {cell} {corner} stands as present in {pending}, but this run wrote it", file=sys.stderr)
    kept = {f"{cell}/{corner}" for cell, corners_done in record.get("cells", {}).items()
            for corner, figures in corners_done.items() if "kept_out" in figures}
    written = {f"{cell}/{corner}" for cell, corners_done in record.get("cells", {}).items()
               for corner in corners_done} - kept
    found = {item["key"] for item in record["left_out"]}
    for item in record["left_out"]:
        state = "listed" if item["key"] in listed else "NOT LISTED"
        print(f"plovt: left out of the library ({state} in {pending}): {item['key']}: {item['reason']}",
              file=sys.stderr)
    ours = {key for key in listed
            if any(key.startswith(f"miss:{cell}/{corner}/") for cell in cells for corner in corners)}
    if tables is not None:
        ours = {key for key in ours if any(key.split("/", 3)[-1] == name or key.split("/", 3)[-1].startswith(f"{name}.")
                                           for name in tables)}
    for key in sorted(ours - found):
        print(f"plovt: {key} is listed in {pending}, but this run wrote it", file=sys.stderr)
    return bool(found - listed or ours - found or kept - present or written & present)


def merge_command(arguments):
    from plovt.liberty import merge

    folder = Path(arguments.lib) / arguments.corner
    out = folder / f"plovt_{arguments.corner}.lib"
    paths = sorted(path for path in folder.glob("*.lib") if path != out)
    merge(paths, out, arguments.corner)
    print(f"merged {len(paths)} cells into {out}")
    return 0


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    parser = argparse.ArgumentParser(prog="plovt")
    commands = parser.add_subparsers(dest="command", required=True)

    run = commands.add_parser("characterise", help="characterise a slice of a corner plan")
    run.add_argument("plan")
    run.add_argument("--cells", help="comma-separated cells of the plan (default: all)")
    run.add_argument("--corners", help="comma-separated output corners of the plan (default: all)")
    run.add_argument("--lib", default="lib", help="Liberty folder")
    run.add_argument("--build", default="build", help="decks, raw files and cache")
    run.add_argument("--runs", default="runs", help="run records")
    run.add_argument("--fresh", action="store_true", help="simulate everything, on an empty cache of its own")
    run.add_argument("--index", help="the plan's index of table lines to replay (default: index in --lib); "
                                     "the run writes its own beside --lib")
    run.add_argument("--jobs", type=int, help="worker limit (default: the plan's pool limit)")
    run.add_argument("--tables", help="comma-separated tables of one cell and corner to rebuild in its library "
                                      "in --lib (default: the whole cell)")
    run.add_argument("--pending", default="signoff/pending",
                     help="pending list; a piece left out of the library must stand in it as a miss row")
    run.set_defaults(handler=characterise_command)

    merge = commands.add_parser("merge", help="merge the per-cell files of one corner")
    merge.add_argument("corner")
    merge.add_argument("--lib", default="lib")
    merge.set_defaults(handler=merge_command)

    arguments = parser.parse_args(argv)
    arguments.words = argv[1:]
    try:
        return arguments.handler(arguments)
    except PlanError as error:
        print(f"plovt: {error}", file=sys.stderr)
        return 2
