"""Write the results table of README.md from the spec/table.md of signoff runs, one configuration after another.

Usage: python3 scripts/results.py "RUN DESCRIPTION" build/signoff/coquina build/signoff/core
The table between the README's results markers is replaced; nothing else is touched.
"""

import pathlib
import sys

BEGIN, END = "<!-- results: begin -->", "<!-- results: end -->"


def table(folders, run):
    lines = [f"Figures from {run}. Every bench whose circuit contains the core simulates the core's extracted "
             "netlist, and every other block from its schematic, which is why sign-off's status reads 'on the "
             "schematic'. 'Worst' is the worst value over the corners or samples that the row names.", "",
             "| Row | Limit | Worst | Where | Status |", "|---|---|---|---|---|"]
    every = [line for folder in folders for line in (folder / "spec/table.md").read_text().splitlines()[2:]]
    for line in every:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        about, limit, worst, unit, where, _, _, status = cells
        limit = limit if limit == "no limit" else f"{limit} {unit}".strip()
        worst = f"{worst} {unit}".strip() if worst else "none"
        lines.append(f"| {about} | {limit} | {worst} | {where} | {status} |")
    return "\n".join(lines)


def main(run, *folders):
    if not folders:
        sys.exit("usage: results.py \"RUN DESCRIPTION\" FOLDER [FOLDER ...]")
    folders = [pathlib.Path(folder) for folder in folders]
    readme = pathlib.Path(__file__).resolve().parent.parent / "README.md"
    text = readme.read_text()
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    readme.write_text(f"{head}{BEGIN}\n{table(folders, run)}\n{END}{tail}")


if __name__ == "__main__":
    main(*sys.argv[1:])
