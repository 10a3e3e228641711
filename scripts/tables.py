# ------------------------------------------------------------------
# tables.py    corner and mismatch tables from signoff sim runs
# ------------------------------------------------------------------

import argparse
import re
import statistics
import subprocess
import tomllib
from pathlib import Path

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_.]*) = (\S+)$")
PER_CODE = re.compile(r"_c\d(_|$)")

# table order: the corners and crossings in the order that the design runs list them
DESIGN = Path(__file__).resolve().parents[1] / "benches" / "design.toml"
CORNERS = [corner["name"] for corner in tomllib.loads(DESIGN.read_text())["corner"]]

# limits that the mismatch table counts against
MISMATCH_LIMITS = {
    "zt_c7_db": ("min", 60.0),
    "zt_c0_db": ("max", 42.0),
    "hd2_dbc":  ("max", -50.0),
}


# ------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------

def read_run(folder: Path):
    """(figures, error) of one run folder; error is None when it printed figures."""
    figures = {}
    # a deck's figures are in post.log, a command bench's in command.log
    lines = []
    for name in ("post.log", "command.log"):
        log = folder / name
        if log.exists():
            lines = log.read_text().splitlines()
            break
    for line in lines:
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    if figures:
        return figures, None

    # no figure: the last words of whichever log exists say why
    name, words = last_words(folder)
    return {}, f"{name}: {words[:120]}" if name else words


def last_words(folder: Path):
    """(log name, last non-blank line) of a run's post, command or simulator log."""
    for name in ("post.log", "command.log", "run.log"):
        path = folder / name
        if path.exists():
            text = [line.strip() for line in path.read_text().splitlines() if line.strip()]
            if text:
                return name, text[-1]
    return None, "no log"


def bench_runs(out: Path, bench: str):
    """{run name: (figures, error)} for every run folder of a bench."""
    root = out / "spec" / bench
    if not root.is_dir():
        raise SystemExit(f"tables: {root} does not exist; the runs did not happen")
    return {folder.name: read_run(folder) for folder in sorted(root.iterdir())
            if folder.is_dir()}


def commit(written: str) -> str:
    """HEAD, and whether files other than the one being written differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                          text=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no",
                            "--", ".", f":!{written}"],
                           capture_output=True, text=True, check=True).stdout.strip()
    return f"{head} with uncommitted changes" if dirty else head


# ------------------------------------------------------------------
# reStructuredText
# ------------------------------------------------------------------

def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return lines + [""]


def cell(value):
    return f"{value:.4g}" if isinstance(value, float) else value


def corner_order(name: str):
    base = next((corner for corner in sorted(CORNERS, key=len, reverse=True)
                 if name == corner or name.startswith(corner + "_")), name)
    rank = CORNERS.index(base) if base in CORNERS else len(CORNERS)
    return (rank, name)


def bench_section(bench: str, runs: dict, command: str):
    names = sorted(runs, key=corner_order)
    figures = sorted({figure for values, _ in runs.values() for figure in values
                      if not PER_CODE.search(figure)})
    lines = [bench, "-" * len(bench), "",
             f"From ``{command}``.", ""]
    rows = []
    for figure in figures:
        rows.append([f"``{figure}``"] + [
            cell(runs[name][0][figure]) if figure in runs[name][0]
            else ("failed" if runs[name][1] else "") for name in names])
    failures = [f"``{name}``: {runs[name][1]}" for name in names if runs[name][1]]
    if rows:
        lines += ["The figures of each run are listed below.", ""]
        lines += table(["Figure"] + [f"``{name}``" for name in names], rows)
    if failures:
        lines += ["The runs below printed no figure."] + [""] + \
                 [f"- {text}" for text in failures] + [""]
    return lines


def write_corners(args):
    lines = [".. ------------------------------------------------------------------",
             ".. corners.rst    bench figures at the corners and crossings",
             ".. ------------------------------------------------------------------",
             "",
             "=======================",
             "lestia corner figures",
             "=======================",
             "",
             "This file is generated by ``scripts/tables.py``, the last step of ``make corners``,"
             f" at commit {commit(args.rst)}. The core is simulated from its extracted"
             " layout and the other blocks from their schematics. Figures whose name ends"
             " in a code number are left out; the run folders under ``build/``"
             " hold them." + (f" {args.note}" if args.note else ""),
             ""]
    for out, command in zip(args.out, args.command):
        out = Path(out)
        for bench in sorted(path.name for path in (out / "spec").iterdir() if path.is_dir()):
            lines += bench_section(bench, bench_runs(out, bench), command)
    Path(args.rst).write_text("\n".join(lines))


def write_mismatch(args):
    runs = bench_runs(Path(args.out[0]), "mismatch")
    figures = sorted({figure for values, _ in runs.values() for figure in values})
    failed = [name for name, (_, error) in runs.items() if error]
    if not figures:
        raise SystemExit("tables: no mismatch sample printed a figure")

    rows = []
    for figure in figures:
        values = [values[figure] for values, _ in runs.values() if figure in values]
        bound = MISMATCH_LIMITS.get(figure)
        if bound and bound[0] == "min":
            worst, outside = min(values), sum(value < bound[1] for value in values)
        elif bound:
            worst, outside = max(values), sum(value > bound[1] for value in values)
        else:
            worst, outside = max(values, key=abs), None
        limit = f"{bound[0]} {bound[1]:g}" if bound else "none"
        rows.append([f"``{figure}``", str(len(values)), cell(statistics.mean(values)),
                     cell(statistics.stdev(values)) if len(values) > 1 else "",
                     cell(worst), limit, "" if outside is None else str(outside)])

    lines = [".. ------------------------------------------------------------------",
             ".. mismatch.rst    mismatch samples at the typical corner",
             ".. ------------------------------------------------------------------",
             "",
             "=========================",
             "lestia mismatch figures",
             "=========================",
             "",
             "This file is generated by ``scripts/tables.py``, the last step of ``make mismatch``,"
             f" at commit {commit(args.rst)}, from ``{args.command[0]}``, schematic (the core too),"
             f" {len(runs)} samples with fixed seeds 1 to {len(runs)}. The offset is"
             " the DC differential output at code 7, the transimpedance is at"
             " 100 MHz at every code, and HD2 is one 400 MHz tone of 0.25 Vpp"
             " differential at the output." + (f" {args.note}" if args.note else ""),
             "",
             "The statistics of each figure over the samples that printed it are listed below.",
             ""]
    lines += table(["Figure", "Samples", "Mean", "Sigma", "Worst", "Limit", "Outside"], rows)
    if failed:
        lines += [f"{len(failed)} samples printed no figure."] + [""] + \
                 [f"- ``{name}``: {runs[name][1]}" for name in sorted(failed, key=corner_order)] + [""]
    else:
        lines += ["Every sample printed its figures.", ""]
    Path(args.rst).write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("kind", choices=["corners", "mismatch"])
    parser.add_argument("rst")
    parser.add_argument("--out", action="append", required=True)
    parser.add_argument("--command", action="append", required=True)
    parser.add_argument("--note", default="", help="a sentence on how the runs were made")
    args = parser.parse_args()
    if len(args.out) != len(args.command):
        raise SystemExit("tables: give one --command for each --out")
    (write_corners if args.kind == "corners" else write_mismatch)(args)


if __name__ == "__main__":
    main()
