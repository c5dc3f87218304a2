"""Run the short benches at the crossing corners and write doc/crossings.md from signoff's report."""

import argparse
import csv
import datetime
import json
import math
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/couvra.toml"
BENCHES = ("residue", "loop", "offset", "startup")
FOLDER = "build/crossings"
DOC = "doc/crossings.md"
NAME = "couvra_crossings"

# corners the specification's ranges allow beyond the locked five (ff at 1.08 V and 100 C with
# best-case passives is now the locked ff_hot, so it runs here with worst-case passives)
CORNERS = [
    {"name": "sf", "process": "sf", "vdd": 1.2, "temp": 27},
    {"name": "fs", "process": "fs", "vdd": 1.2, "temp": 27},
    {"name": "ss_cold_1v32", "process": "ss", "vdd": 1.32, "temp": 0, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
]

# locked corners rerun with their passives swapped
SWAPPED = {"ss_hot": "ss_hot_bcs", "ff_cold": "ff_cold_wcs", "ff_hot": "ff_hot_wcs"}
PASSIVES = ("res", "cap", "hbt")


class ReportError(Exception):
    pass


def load_toml(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def crossing_corners(locked):
    """The crossing corners, the swapped ones taken from the locked corners of the same name."""
    corners = [dict(corner) for corner in CORNERS]
    by_name = {corner["name"]: corner for corner in locked}
    for name, new_name in SWAPPED.items():
        if name not in by_name:
            raise ReportError(f"locked corner {name} not found")
        corner = dict(by_name[name], name=new_name)
        for key in PASSIVES:
            corner[key] = {"wcs": "bcs", "bcs": "wcs"}[corner[key]]
        corners.append(corner)
    return corners


def crossing_config(config, limits, benches, corners):
    """A configuration with the given benches, their rows and the crossing corners, as a dict."""
    known = {bench["name"]: bench for bench in config["bench"]}
    missing = [name for name in benches if name not in known]
    if missing:
        raise ReportError(f"benches not in {CONFIG}: {', '.join(missing)}")
    rows = [dict(row) for row in limits["spec"] if row["figure"].split(".")[0] in benches]
    for row in rows:
        if "corners" in row:
            raise ReportError(f"row {row['name']} names its own corners")
        # mismatch samples run at every crossing corner
        if "samples" in row:
            row["corners"] = [corner["name"] for corner in corners]
            row["reason"] = "crossing runs sample mismatch at every corner"
    # cells, layouts and simulator settings as in the sign-off configuration
    kept = {key: value for key, value in config.items() if key not in ("include", "name", "bench", "fault")}
    return {
        "name": NAME,
        "kind": limits["kind"],
        "kit": limits["kit"],
        "models": dict(limits["models"]),
        **kept,
        "corner": corners,
        "bench": [dict(known[name]) for name in benches],
        "spec": rows,
    }


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise ReportError(f"cannot write {value!r} as TOML")


def is_table_array(value):
    return isinstance(value, list) and bool(value) and all(isinstance(item, dict) for item in value)


def toml_text(config, header):
    """TOML for a dict of values, tables and arrays of tables, after a header comment."""
    lines = [header]
    for key, value in config.items():
        if not isinstance(value, dict) and not is_table_array(value):
            lines.append(f"{key} = {toml_value(value)}")
    for key, value in config.items():
        if isinstance(value, dict):
            lines += ["", f"[{key}]"] + [f"{name} = {toml_value(item)}" for name, item in value.items()]
    for key, value in config.items():
        if is_table_array(value):
            for table in value:
                lines += ["", f"[[{key}]]"] + [f"{name} = {toml_value(item)}" for name, item in table.items()]
    return "\n".join(lines) + "\n"


def read_report(path):
    """Each row's status and text from signoff's report.json, pending-list items left out."""
    try:
        with open(path) as handle:
            report = json.load(handle)
        items = report["checks"]["spec"]["items"]
        statuses = {item["name"]: (item["status"], item["text"]) for item in items
                    if not item["name"].startswith("pending/")}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ReportError(f"cannot read {path}: {error!r}") from error
    if not statuses:
        raise ReportError(f"{path}: no row was judged")
    return statuses


def read_values(path, corners):
    """Values of each row by corner and condition, from the run's spec/values.csv.

    A condition is what follows the corner in the 'where' column, such as a temperature of
    the row's sweep; a row judged by a statistic of its samples has the statistic's two ends.
    """
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error}") from error
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise ReportError(f"{path}: unexpected header")
    values = {}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != 5:
            raise ReportError(f"{path}:{number}: expected 5 fields, found {len(fields)}")
        row, where, value, _, _ = fields
        words = where.split()
        if not words or words[0] not in corners:
            raise ReportError(f"{path}:{number}: unknown corner in {where!r}")
        condition = " ".join(words[1:])
        try:
            number_value = float(value)
        except ValueError as error:
            raise ReportError(f"{path}:{number}: {error}") from error
        if not math.isfinite(number_value):
            raise ReportError(f"{path}:{number}: {row} is not finite")
        values.setdefault((row, words[0], condition), []).append(number_value)
    return values


def outside(value, row):
    return ("min" in row and value < row["min"]) or ("max" in row and value > row["max"])


def limit_text(row):
    unit = f" {row['unit']}" if "unit" in row else ""
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']}{unit}"
    if "min" in row:
        return f"{row['min']}{unit} or more"
    return f"{row['max']}{unit} or less"


def cell(row, values):
    """One corner's entry for one condition: the value, or the range of a statistic's ends."""
    if len(values) == 1:
        text = f"{values[0]:.4g}"
    else:
        text = f"{min(values):.4g} to {max(values):.4g}"
    return f"**{text}**" if any(outside(value, row) for value in values) else text


def netlist_text(config):
    """Which blocks are simulated from their drawn layout and which from the schematic."""
    drawn = [cell["name"] for cell in config.get("cell", []) if "layout" in cell]
    if not drawn:
        return "Every block is simulated from its schematic."
    return (f"{', '.join(drawn)} is simulated from the extraction of its layout, as in {CONFIG}, "
            "and every other block from its schematic.")


def document(config, statuses, values, runs):
    """The text of doc/crossings.md, from the rows of config and one signoff run a bench."""
    corners = [corner["name"] for corner in config["corner"]]
    lines = [
        f"<!-- generated by tools/crossings.py (make crossings) from the runs under {FOLDER}; "
        "edit the generator, not this file -->",
        "# Crossing runs",
        "",
        "The short benches of the first stage, the comparator and the bias generator run once, outside CI, at the "
        "corners that the specification's supply, temperature and process ranges allow beyond the five locked corners. "
        "Each row is the specification's and is held to its own limit. A figure outside its limit is in bold.",
        "",
        "| Corner | Process | Supply (V) | Temperature (C) | Passives |",
        "|---|---|---|---|---|",
    ]
    for corner in config["corner"]:
        passives = corner.get("res", "typical")
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {corner['temp']} | {passives} |")
    if any(bench["name"] == "offset" for bench in config["bench"]):
        lines += [
            "",
            "The offset bench feeds its signal at the output common mode that the loop bench found for stage 1 at "
            "typ, at the temperature it runs at, not at the crossing corner's own.",
        ]
    lines += [
        "",
        "## Results",
        "",
        "| Row | Condition | Limit | " + " | ".join(corners) + " | Status |",
        "|---|---|---|" + "---|" * len(corners) + "---|",
    ]
    for row in config["spec"]:
        status, text = statuses.get(row["name"], ("not judged", "no item in the report"))
        conditions = sorted({condition for (name, _, condition) in values if name == row["name"]}) or [""]
        for condition in conditions:
            entries = []
            for corner in corners:
                samples = values.get((row["name"], corner, condition))
                entries.append(cell(row, samples) if samples else "**no value**")
            label = condition or "corner"
            lines.append(f"| {row['name']} | {label} | {limit_text(row)} | " + " | ".join(entries) + f" | {status}: {text} |")
    lines += [
        "",
        "## Runs",
        "",
        f"Each bench has a signoff run of its own. {netlist_text(config)} The status is signoff's, "
        "for the worst value of the row. signoff also lists the rows of signoff/pending under these "
        "configurations, which name no crossing row and are left out here.",
        "",
        "| Bench | Command | Made by | Source | Ended |",
        "|---|---|---|---|---|",
    ]
    for bench in config["bench"]:
        run = runs[bench["name"]]
        lines.append(f"| {bench['name']} | `{run['command']}` | `{run['generator']}` | {run['source']} | {run['date']} |")
    return "\n".join(lines) + "\n"


def source_text():
    """The commit, or the working tree on it, that a run is made from."""
    def git(*args):
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()

    commit = git("rev-parse", "--short", "HEAD")
    if git("status", "--porcelain", "--untracked-files=no"):
        return f"the working tree of {datetime.date.today().isoformat()} (commit {commit} with local changes)"
    return f"commit {commit}"


def run_bench(bench, corners, samples, jobs, generator):
    """One signoff run of one bench at the crossing corners; its run record."""
    limits = load_toml(ROOT / "signoff/couvra.limits.toml")
    config = crossing_config(load_toml(ROOT / CONFIG), limits, [bench], corners)
    config["name"] = f"{NAME}_{bench}"
    if samples is not None:
        for row in config["spec"]:
            if "samples" in row:
                row["samples"] = samples
    header = (f"# generated by tools/crossings.py from {CONFIG} and its limits, "
              "with the crossing corners in place of the locked ones")
    (ROOT / FOLDER / f"{bench}.toml").write_text(toml_text(config, header))
    command = ["signoff", "run", f"{FOLDER}/{bench}.toml", "--only", "spec", "-j", str(jobs),
               "--out", f"{FOLDER}/{bench}"]
    run = {"command": " ".join(command), "generator": generator, "source": source_text(),
           "folder": f"{FOLDER}/{bench}"}

    # a failed row ends signoff with status 1 and is written up; anything else stops here
    status = subprocess.run(command, cwd=ROOT).returncode
    if status not in (0, 1):
        raise ReportError(f"signoff ended with status {status} on the {bench} bench")
    run["date"] = datetime.date.today().isoformat()
    return run


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--benches", nargs="+", default=list(BENCHES), choices=BENCHES)
    parser.add_argument("--corners", nargs="+", help="a subset of the crossing corners, for a trial")
    parser.add_argument("--samples", type=int, help="mismatch samples in place of the row's, for a trial")
    parser.add_argument("--jobs", type=int, default=2, help="parallel simulations")
    parser.add_argument("--doc", default=DOC)
    parser.add_argument("--written", action="store_true",
                        help="write the document from the runs already made, and run nothing")
    args = parser.parse_args(argv)

    runs_path = ROOT / FOLDER / "runs.json"
    try:
        limits = load_toml(ROOT / "signoff/couvra.limits.toml")
        corners = crossing_corners(limits["corner"])
        if args.corners:
            unknown = set(args.corners) - {corner["name"] for corner in corners}
            if unknown:
                raise ReportError(f"unknown corners: {', '.join(sorted(unknown))}")
            corners = [corner for corner in corners if corner["name"] in args.corners]
        runs = json.loads(runs_path.read_text()) if runs_path.exists() else {}
        if not args.written:
            (ROOT / FOLDER).mkdir(parents=True, exist_ok=True)
            generator = " ".join(["python3 -m tools.crossings", *(argv if argv is not None else sys.argv[1:])])

            # one run a bench, recorded as it ends, so that a stopped bench can be run again alone
            for bench in args.benches:
                runs[bench] = run_bench(bench, corners, args.samples, args.jobs, generator)
                runs_path.write_text(json.dumps(runs, indent=1) + "\n")

        benches = [bench for bench in BENCHES if bench in runs]
        config = crossing_config(load_toml(ROOT / CONFIG), limits, benches, corners)
        statuses, values = {}, {}
        corner_names = [corner["name"] for corner in corners]
        for bench in benches:
            statuses.update(read_report(ROOT / runs[bench]["folder"] / "report.json"))
            values.update(read_values(ROOT / runs[bench]["folder"] / "spec/values.csv", corner_names))
        (ROOT / args.doc).write_text(document(config, statuses, values, runs))
    except (ReportError, OSError, KeyError, ValueError, subprocess.CalledProcessError,
            tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
