"""Write doc/crossed_corners.md from the logs of `make crossed`.

Usage: python3 scripts/crossed_table.py crossed/coquina.toml crossed/core.toml build/crossed/logs doc/crossed_corners.md
"""

import dataclasses
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LOCKED = ("tt", "ss_cold", "ff_hot")
WHOLE_CHANNEL = ("sweep_fine", "sweep_coarse", "strike", "power", "nobias")

ROW = re.compile(r"row (?P<name>\w+), (?P<status>met|missed)[^:]*: (?P<figure>\S+)(?: [^(]*)? "
                 r"\(at (?:least|most) [^)]+\) at (?P<corner>\S+)")
UNMEASURED = re.compile(r"row (?P<name>\w+), not measured: (?P<reason>.*)")
SCHEMATIC = re.compile(r"Not a sign-off\. Schematic of (?P<blocks>[^;]+);")


@dataclasses.dataclass
class Outcome:
    status: str
    figure: str = ""
    reason: str = ""

    @property
    def failed(self):
        return self.status not in ("met", "missed")


@dataclasses.dataclass
class Run:
    bench: str
    corner: str
    commit: str
    exit_status: int
    rows: dict
    first_line: str
    schematic: str


def load_config(path, root=ROOT):
    """Corners and rows of a configuration, with its includes."""
    config = tomllib.loads(pathlib.Path(path).read_text())
    corners, rows = [], []
    included = config.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more_corners, more_rows = load_config(root / name, root)
        corners += more_corners
        rows += more_rows
    return corners + config.get("corner", []), rows + config.get("spec", [])


def load_configs(paths, root=ROOT):
    """Corners of every configuration, once each by name, and the rows of all of them."""
    corners, rows = {}, []
    for path in paths:
        found_corners, found_rows = load_config(path, root)
        corners |= {corner["name"]: corner for corner in found_corners}
        rows += found_rows
    return list(corners.values()), rows


def parse_log(path):
    bench, corner = path.name.removesuffix(".log").split(".")
    lines = path.read_text().splitlines()
    if len(lines) < 2 or not lines[0].startswith("commit ") or not re.fullmatch(r"exit \d+", lines[-1]):
        raise ValueError(f"{path}: not a log of scripts/crossed_run.sh")
    body = lines[1:-1]

    rows = {}
    for line in body:
        if not line.startswith("row "):
            continue
        if match := ROW.fullmatch(line):
            if match["corner"] != corner:
                raise ValueError(f"{path}: row at {match['corner']} in the log of {corner}")
            float(match["figure"])
            rows[match["name"]] = Outcome(match["status"], match["figure"])
        elif match := UNMEASURED.fullmatch(line):
            rows[match["name"]] = Outcome("failed", reason=match["reason"])
        else:
            raise ValueError(f"{path}: unreadable row line: {line}")

    # signoff names the blocks it simulated from their schematic, the others from their extracted layout
    schematic = next((match["blocks"] for line in body if (match := SCHEMATIC.match(line))), "")
    return Run(bench, corner, lines[0].split()[1], int(lines[-1].split()[1]), rows,
               body[0] if body else "no output", schematic)


def outcome(run, row):
    if run is None:
        return Outcome("failed", reason="not run")
    if row in run.rows:
        return run.rows[row]
    if run.rows:
        return Outcome("failed", reason="the run printed no figure for this row")
    return Outcome("failed", reason=f"exit status {run.exit_status}, {run.first_line}")


def limit_text(spec):
    unit = f" {spec['unit']}" if "unit" in spec else ""
    bounds = []
    if "min" in spec:
        bounds.append(f"at least {spec['min']}{unit}")
    if "max" in spec:
        bounds.append(f"at most {spec['max']}{unit}")
    text = " and ".join(bounds)
    return f"{text} (stretch)" if spec.get("stretch") else text


def cell_text(result, note):
    if result.failed:
        return f"failed ({note})"
    return f"{float(result.figure):.4g} {result.status}"


def table(configs, logs, root=ROOT):
    corners, specs = load_configs(configs, root)
    crossings = [corner for corner in corners if corner["name"] not in LOCKED]
    names = [corner["name"] for corner in crossings]

    runs = {}
    for path in sorted(pathlib.Path(logs).glob("*.log")):
        run = parse_log(path)
        if run.corner in names:
            runs[run.bench, run.corner] = run
    benches = sorted({bench for bench, _ in runs})
    if not benches:
        raise ValueError(f"{logs}: no log of a crossed corner")

    lines = [
        "# Crossed corners",
        "",
        "The channel is signed off at three corners (tt, ss_cold and ff_hot). The specification's ranges of "
        "supply (1.71 V to 1.89 V) and temperature (-40 C to 125 C) also allow the corners below, where "
        "process, supply, temperature and the resistor and capacitor corner are crossed. Each block's "
        "shortest testbenches were run once at every one of them, outside CI. The Runs table names the "
        "blocks that each bench simulated from their schematic, and a drawn block not named there was "
        "simulated from its extracted layout.",
        "",
        f"This page is generated by scripts/crossed_table.py from the logs of `make crossed`, which runs "
        f"`signoff sim crossed/coquina.toml BENCH --corner CORNER` for each bench and corner, and the hold "
        f"bench of the drawn core through crossed/core.toml. A bench list can be given, for example "
        f"`make crossed BENCHES=\"comparator\" CORE_BENCHES=`, and logs of other benches are kept from their "
        f"last run. The commit of every run is listed under Runs.",
        "",
        "## Corners",
        "",
        "| Corner | Process | Supply | Temperature | res | cap |",
        "|---|---|---|---|---|---|",
    ]
    for corner in crossings:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:.2f} V | {corner['temp']} C "
                     f"| {corner.get('res', 'typical')} | {corner.get('cap', 'typical')} |")

    notes, failures = {}, []
    lines += ["", "## Results", "",
              "Each cell gives the row's figure at that corner, in the unit of its limit, and whether the "
              "limit was met. A run that ended in an error or printed no figure for a row is a failure. "
              "Rows that sign-off judges at one corner only are judged here at every crossed corner.", "",
              "| Row | Limit | " + " | ".join(names) + " |",
              "|---|---|" + "---|" * len(names)]
    for spec in specs:
        bench = spec["figure"].split(".")[0]
        if bench not in benches:
            continue
        cells = []
        for name in names:
            result = outcome(runs.get((bench, name)), spec["name"])
            if result.failed:
                note = notes.setdefault(result.reason, len(notes) + 1)
                failures.append((spec["name"], name, note))
            cells.append(cell_text(result, notes.get(result.reason)))
        lines.append(f"| {spec['name']} | {limit_text(spec)} | " + " | ".join(cells) + " |")

    if notes:
        lines += ["", "Failures:", ""]
        lines += [f"{number}. {reason}" for reason, number in notes.items()]

    lines += ["", "## Runs", "",
              "| Bench | Commit | Schematic of |", "|---|---|---|"]
    for bench in benches:
        commits = sorted({run.commit for (name, _), run in runs.items() if name == bench})
        schematics = sorted({run.schematic for (name, _), run in runs.items() if name == bench and run.schematic})
        lines.append(f"| {bench} | {', '.join(commits)} | {' or '.join(schematics)} |")
    lines += ["", "The whole-channel benches (" + ", ".join(WHOLE_CHANNEL) + ") are not run here, because "
              "each is a whole conversion or more and their rows are judged at the locked corners."]

    return "\n".join(lines) + "\n", failures


def main(*arguments):
    if len(arguments) < 3:
        sys.exit("usage: crossed_table.py CONFIG [CONFIG ...] LOGS OUT")
    *configs, logs, out = arguments
    text, failures = table(configs, logs)
    pathlib.Path(out).write_text(text)
    for row, corner, note in failures:
        print(f"{row} at {corner}: failed ({note})")


if __name__ == "__main__":
    main(*sys.argv[1:])
