# ------------------------------------------------------------------
# datasheet.py    datasheet and transimpedance error budget
# ------------------------------------------------------------------

import argparse
import fnmatch
import math
import re
import statistics
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from lestia import find_plots, read_raw
from lestia.measure import db20
from tables import bench_runs, cell, commit, corner_order, last_words, table

BUDGET_CODES = (7, 0)
CODES = range(8)
IM3_CODES = (4, 5, 6, 7)
IREF_RUN = re.compile(r"^(?P<corner>.+)_iref_dc_(?P<value>[0-9.]+)u$")
TEMPLATE = Path(__file__).with_name("datasheet.rst.in")
PART = re.compile(r"^@@ (\w+)$")
UNDERLINE = re.compile(r"^([-~=])\1{2,}$")


# ------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------

@dataclass
class RunSet:
    out: Path
    command: str
    view: str
    benches: dict = field(default_factory=dict, repr=False)

    def __post_init__(self):
        self.out = Path(self.out)
        if not (self.out / "spec").is_dir():
            raise SystemExit(f"datasheet: {self.out}/spec does not exist; "
                             f"run {self.command} first")

    def runs(self, bench: str) -> dict:
        if bench not in self.benches:
            self.benches[bench] = bench_runs(self.out, bench)
        return self.benches[bench]

    def has(self, bench: str) -> bool:
        return (self.out / "spec" / bench).is_dir()

    def value(self, bench: str, figure: str, run: str):
        figures, _ = self.runs(bench).get(run, ({}, None))
        return figures.get(figure)

    def need(self, bench: str, figure: str, run: str) -> float:
        value = self.value(bench, figure, run)
        if value is None:
            raise SystemExit(f"datasheet: {self.out} has no {bench}.{figure} at {run} "
                             f"({self.why(bench, run)})")
        return value

    def why(self, bench: str, run: str) -> str:
        """Last line of the run's post.log or command.log, or of its run.log."""
        name, words = last_words(self.out / "spec" / bench / run)
        return words[:160] if name else words


def merged_value(sets, bench, figure, run):
    """The figure of the first run set that printed it, so a later rerun fills a gap."""
    for runs in sets:
        if runs.has(bench):
            value = runs.value(bench, figure, run)
            if value is not None:
                return value
    return None


# ------------------------------------------------------------------
# Rows and limits
# ------------------------------------------------------------------

@dataclass
class Row:
    name: str
    figure: str
    unit: str
    about: str
    low: float | None = None
    high: float | None = None
    corners: list | None = None
    stretch: bool = False
    samples: int = 0
    binding: bool = True

    @classmethod
    def from_spec(cls, spec: dict, binding: bool):
        return cls(spec["name"], spec["figure"], spec.get("unit", ""), spec.get("about", ""),
                   spec.get("min"), spec.get("max"), spec.get("corners"),
                   spec.get("stretch", False), spec.get("samples", 0), binding)

    @property
    def bench(self) -> str:
        return self.figure.split(".", 1)[0]

    @property
    def key(self) -> str:
        return self.figure.split(".", 1)[1]

    def margin(self, value: float) -> float:
        sides = []
        if self.low is not None:
            sides.append(value - self.low)
        if self.high is not None:
            sides.append(self.high - value)
        return min(sides)

    def worst(self, values: dict):
        """(run, value) with the least margin; runs without a figure are skipped."""
        present = {name: value for name, value in values.items() if value is not None}
        if not present:
            return None, None
        return min(present.items(), key=lambda item: self.margin(item[1]))

    def limit(self) -> str:
        if self.low is not None and self.high is not None:
            text = f"{self.low:g} to {self.high:g}"
        else:
            text = f"at least {self.low:g}" if self.low is not None else f"at most {self.high:g}"
        return text + (f" at {', '.join(self.corners)}" if self.corners else "")

    def label(self) -> str:
        return self.about + (" (stretch)" if self.stretch else "")


def load_rows(config: Path):
    """Rows of the configuration and its included limits, and the sign-off corners."""
    data = tomllib.loads(config.read_text())
    included = data.get("include", [])
    included = [included] if isinstance(included, str) else included
    rows, corners = [], []
    for path in included:
        locked = tomllib.loads(Path(path).read_text())
        rows += [Row.from_spec(spec, binding=True) for spec in locked.get("spec", [])]
        corners += locked.get("corner", [])
    rows += [Row.from_spec(spec, binding=False) for spec in data.get("spec", [])]
    corners += data.get("corner", [])
    if not corners:
        raise SystemExit(f"datasheet: {config} and its includes define no corner")
    return rows, corners


def read_pending(path: Path):
    """(key, text) of every row of the pending list."""
    rows = []
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        parts = line.split(None, 1)
        rows.append((parts[0], parts[1].strip() if len(parts) > 1 else ""))
    return rows


def is_pending(pending, config_name: str, row: Row) -> bool:
    item = f"{config_name}:spec:{row.name}"
    return any(fnmatch.fnmatchcase(item, key) for key, _ in pending)


def status(row: Row, values: dict, judged, pending, config_name: str) -> str:
    missed = [name for name in judged
              if values.get(name) is not None and row.margin(values[name]) < 0]
    absent = [name for name in judged if values.get(name) is None]
    parts = []
    if missed:
        parts.append("missed at " + ", ".join(missed))
    if absent:
        parts.append("no figure at " + ", ".join(absent))
    if not parts:
        return "met"
    text = " and ".join(parts)
    return text + (", pending" if is_pending(pending, config_name, row) else "")


# ------------------------------------------------------------------
# Error budget
# ------------------------------------------------------------------

@dataclass
class Term:
    name: str
    low: float | None
    high: float | None
    run: str
    view: str
    offset: bool = False

    @property
    def measured(self) -> bool:
        return self.low is not None and self.high is not None


def spread(values, reference: float):
    """(low, high) of values about reference, zero on a side that no value reaches."""
    values = list(values)
    if not values:
        raise ValueError("spread of no value")
    return min(0.0, min(values) - reference), max(0.0, max(values) - reference)


def beyond(values, envelope):
    """(low, high) by which values reach past the range of envelope."""
    values, envelope = list(values), list(envelope)
    if not values or not envelope:
        raise ValueError("no value or no envelope")
    return min(0.0, min(values) - min(envelope)), max(0.0, max(values) - max(envelope))


def sums(nominal: float, terms, side: str):
    """(worst-case sum, root-sum-square) on the low or the high side.

    An offset term is a known shift and is added in full to both; the
    other measured terms are added, or combined as a root-sum-square.
    """
    if side not in ("low", "high"):
        raise ValueError(f"side {side!r} is not low or high")
    shift = sum(term.low for term in terms if term.offset and term.measured)
    if any(term.offset and term.low != term.high for term in terms if term.measured):
        raise ValueError("an offset term must have equal low and high sides")
    sides = [getattr(term, side) for term in terms if term.measured and not term.offset]
    worst = nominal + shift + sum(sides)
    root = math.sqrt(sum(value * value for value in sides))
    return worst, nominal + shift + (root if side == "high" else -root)


def crossing_pairs(design: dict, signoff: list[str]):
    """{crossing: sign-off corner} where the two differ in the resistor corner alone."""
    corners = {corner["name"]: corner for corner in design.get("corner", [])}
    pairs = {}
    for name, corner in corners.items():
        if name in signoff:
            continue
        for other in signoff:
            base = corners.get(other, {})
            if all(base.get(key) == corner.get(key) for key in ("process", "vdd", "temp")) \
                    and base.get("res") != corner.get("res"):
                pairs[name] = other
    return pairs


# ------------------------------------------------------------------
# Fixed text
# ------------------------------------------------------------------

class Text:
    """Named parts of the datasheet template, each a string.Template."""

    def __init__(self, path: Path):
        self.path = Path(path)
        if not self.path.is_file():
            raise SystemExit(f"datasheet: the template {self.path} does not exist")
        self.parts, name = {}, None
        for line in self.path.read_text().splitlines():
            match = PART.match(line)
            if match:
                name = match.group(1)
                if name in self.parts:
                    raise SystemExit(f"datasheet: {self.path} holds part {name} twice")
                self.parts[name] = []
            elif name:
                self.parts[name].append(line)
        self.parts = {name: Template("\n".join(lines).strip("\n"))
                      for name, lines in self.parts.items()}

    def fill(self, part: str, /, **values) -> str:
        """The part with every placeholder filled; a gap or a spare value fails."""
        template = self.parts.get(part)
        if template is None:
            raise SystemExit(f"datasheet: {self.path} has no part {part}")
        if not template.is_valid():
            raise SystemExit(f"datasheet: part {part} of {self.path} holds a malformed $")
        wanted = set(template.get_identifiers())
        unfilled = sorted(wanted - set(values))
        spare = sorted(set(values) - wanted)
        if unfilled or spare:
            faults = ([f"leaves {', '.join(unfilled)} unfilled"] if unfilled else []) + \
                ([f"has no place for {', '.join(spare)}"] if spare else [])
            raise SystemExit(f"datasheet: part {part} of {self.path} {' and '.join(faults)}")
        return template.substitute({key: "\n".join(value) if isinstance(value, list) else
                                    str(value) for key, value in values.items()})

    def lines(self, part: str, /, **values) -> list:
        return self.fill(part, **values).split("\n") + [""]


def tidy(lines) -> str:
    """One blank line between blocks, and every title underline as long as its title."""
    result = []
    for line in lines:
        if not line.strip() and (not result or not result[-1].strip()):
            continue
        if UNDERLINE.match(line) and result and result[-1].strip() and \
                not result[-1].startswith(" ") and len(result[-1]) > len(line):
            line = line[0] * len(result[-1])
        result.append(line)
    return "\n".join(result).rstrip("\n") + "\n"


# ------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------

class Datasheet:
    def __init__(self, args):
        self.args = args
        self.text = Text(args.template)
        self.config_name = Path(args.config).stem
        self.rows, corner_defs = load_rows(Path(args.config))
        included = tomllib.loads(Path(args.config).read_text()).get("include", [])
        self.limits_file = included if isinstance(included, str) else ", ".join(included)
        self.corner_defs = {corner["name"]: corner for corner in corner_defs}
        self.signoff = [corner["name"] for corner in corner_defs]
        self.design = tomllib.loads(Path(args.design).read_text())
        self.pending = read_pending(Path(args.pending))

        self.corners = RunSet(*args.corners, "extracted core")
        self.startup = RunSet(*args.startup, "extracted core")
        self.iref = [RunSet(*pair, "extracted core") for pair in args.iref]
        self.mismatch = RunSet(*args.mismatch, "schematic")
        self.schematic = RunSet(*args.schematic, "schematic")
        self.schematic_iref = [RunSet(*pair, "schematic") for pair in args.schematic_iref]
        self.model = RunSet(*args.model, "model")

        names = self.corners.runs("ac")
        missing = [name for name in self.signoff if name not in names]
        if missing:
            raise SystemExit(f"datasheet: {self.corners.out} has no ac run at "
                             f"{', '.join(missing)}")
        self.crossings = sorted((name for name in names if name not in self.signoff),
                                key=corner_order)
        self.failures = []
        self.unlisted = []

    # figure sources

    def source(self, row: Row) -> RunSet:
        return {"startup": self.startup, "model": self.model}.get(row.bench, self.corners)

    def values(self, row: Row, names):
        runs = self.source(row)
        values = {name: runs.value(row.bench, row.key, name) for name in names}
        for name, value in values.items():
            if value is None and name in runs.runs(row.bench):
                self.failures.append((row.bench, name, self.reason(runs, row, name)))
        return values

    def reason(self, runs: RunSet, row: Row, run: str) -> str:
        """Why a run holds no figure for a row, as reStructuredText."""
        figures, _ = runs.runs(row.bench)[run]
        if figures:
            return self.text.fill("absent_figure", figure=row.key)
        return escape(runs.why(row.bench, run))

    def mismatch_values(self, figure: str):
        values = [figures[figure] for figures, _ in self.mismatch.runs("mismatch").values()
                  if figure in figures]
        if len(values) < 2:
            raise SystemExit(f"datasheet: {self.mismatch.out} holds {len(values)} samples "
                             f"of {figure}, too few for a sigma")
        return values

    def one_corner(self, row: Row) -> bool:
        return row.corners is not None and len(row.corners) == 1

    # sections

    def conditions(self):
        supplies = [corner["vdd"] for corner in self.corner_defs.values()]
        temps = [corner["temp"] for corner in self.corner_defs.values()]
        typical = self.corner_defs["tt"]
        currents = sorted({float(IREF_RUN.match(name).group("value"))
                           for runs in self.iref for name in runs.runs(runs_bench(runs))
                           if IREF_RUN.match(name)})
        if not currents:
            raise SystemExit("datasheet: the reference-current runs hold no iref_dc run")
        rows = [["supply ``vdd``", f"{min(supplies):.2f}", f"{typical['vdd']:.2f}",
                 f"{max(supplies):.2f}", "V"],
                ["temperature", f"{min(temps):g}", f"{typical['temp']:g}", f"{max(temps):g}", "C"],
                ["reference current into ``iref``", f"{min(currents):g}", "100",
                 f"{max(currents):g}", "uA"],
                ["photodiode bias slew rate", "", "", "1", "V/ms"],
                ["load resistance, differential", "", "200", "", "ohm"],
                ["load capacitance, each output", "", "0.3", "", "pF"]]

        def worst(figure):
            values = {name: self.startup.value("startup", figure, name) for name in self.signoff}
            name = max((name for name in values if values[name] is not None),
                       key=lambda name: values[name])
            return values[name], name

        fast, fast_at = worst("vox_off_peak_v")
        oxide, oxide_at = worst("vox_slow_off_peak_v")
        moved, moved_at = worst("vin_slow_late_peak_v")
        dip, dip_at = worst("dip_settle_us")
        return dict(iref_low=f"{min(currents):g}", iref_high=f"{max(currents):g}",
                    conditions=table(["Condition", "Min", "Typ", "Max", "Unit"], rows),
                    oxide_fast=f"{fast:.2f}", oxide_fast_at=fast_at,
                    oxide_slow=f"{oxide * 1e3:.1f}", oxide_slow_at=oxide_at,
                    input_move=f"{moved * 1e3:.1f}", input_move_at=moved_at,
                    dip=f"{dip:.1f}", dip_at=dip_at)

    def run_folders(self):
        sets = [self.corners, self.startup] + self.iref + [self.mismatch, self.schematic] + \
            self.schematic_iref + [self.model]
        rows = [[f"``{runs.out}``", f"``{runs.command}``", runs.view] for runs in sets]
        return table(["Folder", "Command", "View"], rows)

    def characteristics(self):
        result = dict(run_folders=self.run_folders(), limits_file=self.limits_file,
                      config=self.args.config)
        for key, binding in (("specification_rows", True), ("project_rows", False)):
            rows, notes = [], []
            for row in (row for row in self.rows if row.binding == binding):
                rows.append(self.characteristic(row, notes))
            result[key] = table(["Parameter", "Min", "Typ", "Max", "Unit", "Limit", "Status",
                                 "View"], rows) + notes
        result.update(self.crossing_table())
        result.update(self.iref_table())
        result["failures"] = self.failure_list()
        return result

    def characteristic(self, row: Row, notes: list):
        judged = row.corners or self.signoff
        pending = is_pending(self.pending, self.config_name, row)
        if row.bench == "hd2":
            values = self.mismatch_values(row.key)
            worst = row.worst(dict(enumerate(values)))[1]
            state = "met" if row.margin(worst) >= 0 else \
                "missed" + (", pending" if pending else "")
            if state != "met" and not pending:
                self.unlisted.append((row, f"{cell(worst)} {row.unit} at tt, {state}"))
            notes += self.text.lines("hd2_note", row=row.name, count=len(values),
                                     folder=self.mismatch.out, samples=row.samples)
            return [row.label(), cell(min(values)), cell(statistics.mean(values)),
                    cell(max(values)), row.unit, row.limit(), state,
                    f"schematic, {len(values)} samples"]

        values = self.values(row, self.signoff)
        present = [value for value in values.values() if value is not None]
        state = status(row, values, judged, self.pending, self.config_name)
        if state != "met" and not pending:
            corner, value = row.worst({name: values.get(name) for name in judged})
            best = f"{cell(value)} {row.unit} at {corner}, " if corner else ""
            self.unlisted.append((row, best + state))
        if row.corners:
            # a sibling row of the same figure that names a corner sets the limit there
            named = {name for other in self.rows if other is not row and
                     other.figure == row.figure for name in other.corners or []}
            for name in self.signoff:
                value = values.get(name)
                if name not in row.corners and name not in named and value is not None \
                        and row.margin(value) < 0:
                    notes += self.text.lines("off_corner_note", row=row.name, value=cell(value),
                                             unit=row.unit, corner=name)
            readings = [self.text.fill("reading", value=cell(values[name]), unit=row.unit,
                                       corner=name)
                        for name in row.corners if values.get(name) is not None]
            if "tt" not in row.corners and readings:
                notes += self.text.lines("untypical_note", row=row.name,
                                         readings=" and ".join(readings))
        return [row.label(),
                cell(min(present)) if present and len(present) > 1 else "",
                cell(values["tt"]) if values.get("tt") is not None else "no figure",
                cell(max(present)) if present and len(present) > 1 else "",
                row.unit, row.limit(), state, self.source(row).view]

    def crossing_table(self):
        rows = []
        for row in self.rows:
            if self.one_corner(row) or row.bench in ("hd2", "model"):
                continue
            values = self.values(row, self.crossings)
            rows.append([row.label(), row.limit()] +
                        [cell(values[name]) if values[name] is not None else "no figure"
                         for name in self.crossings] +
                        [row.unit, status(row, values, self.crossings, [], self.config_name)])
        pairs = crossing_pairs(self.design, self.signoff)
        sentences = [self.text.fill("crossing_pair", crossing=name, corner=pairs[name])
                     for name in self.crossings if name in pairs]
        return dict(crossing_pairs=" ".join(sentences),
                    crossing_rows=table(["Parameter", "Limit"] +
                                        [f"``{name}``" for name in self.crossings] +
                                        ["Unit", "Status"], rows))

    def iref_table(self):
        runs = sorted({name for runs in self.iref for bench in bench_names(runs)
                       for name in runs.runs(bench)}, key=corner_order)
        currents = sorted({IREF_RUN.match(name).group("value") for name in runs}, key=float)
        benches = {bench for runs in self.iref for bench in bench_names(runs)}
        rows = []
        for row in self.rows:
            if row.bench not in benches or self.one_corner(row):
                continue
            judged = row.corners or self.signoff
            cells, states = [], []
            for current in currents:
                values = {}
                for name in judged:
                    run = f"{name}_iref_dc_{current}u"
                    values[name] = merged_value(self.iref, row.bench, row.key, run)
                    if values[name] is None:
                        self.failures.append((row.bench, run, self.iref_reason(row, run)))
                corner, value = row.worst(values)
                cells.append(f"{cell(value)} ({corner})" if corner else "no figure")
                state = status(row, values, judged, [], self.config_name)
                if state != "met":
                    states.append(f"{current} uA {state}")
            rows.append([row.label(), row.limit()] + cells +
                        [row.unit, ", ".join(states) or "met"])
        return dict(iref_levels=" and a ".join(currents),
                    iref_folders=" and ".join(f"``{runs.out}``" for runs in self.iref),
                    iref_rows=table(["Parameter", "Limit"] + [f"{current} uA"
                                                              for current in currents] +
                                    ["Unit", "Status"], rows))

    def iref_reason(self, row: Row, run: str) -> str:
        for runs in reversed(self.iref):
            if runs.has(row.bench) and run in runs.runs(row.bench):
                return self.reason(runs, row, run)
        return "not run"

    def failure_list(self):
        seen = sorted(set(self.failures), key=lambda item: (item[0], corner_order(item[1])))
        if not seen:
            return []
        return self.text.lines("failures", items=[f"- ``{bench}`` at ``{run}``: {text}"
                                                  for bench, run, text in seen])

    def gain_codes(self):
        names = self.signoff + self.crossings
        header = ["Code"] + [f"``{name}``" for name in names] + ["``tt``, schematic"]

        def rows(prefix, digits):
            result = []
            for code in CODES:
                figure = f"{prefix}_c{code}_db"
                values = [self.corners.value("ac", figure, name) for name in names]
                values.append(self.schematic.need("ac", figure, "tt"))
                result.append([str(code)] + [f"{value:.{digits}f}" if value is not None
                                             else "no figure" for value in values])
            return result

        intermodulation = []
        for code in IM3_CODES:
            bench, figure = ("im3", "im3_dbc") if code == 7 else ("im3_codes", f"im3_c{code}_dbc")
            values = [self.corners.value(bench, figure, name) for name in names]
            intermodulation.append([str(code)] + [f"{value:.1f}" if value is not None
                                                  else "no figure" for value in values])

        return dict(code_transimpedance=table(header, rows("zt", 2)),
                    code_flatness=table(header, rows("flat", 3)),
                    code_im3=table(header[:-1], intermodulation))

    def budget_terms(self, code: int):
        figure = f"zt_c{code}_db"
        extracted = {name: self.corners.need("ac", figure, name) for name in self.signoff}
        crossed = [self.corners.need("ac", figure, name) for name in self.crossings]
        schematic = self.schematic.need("ac", figure, "tt")
        tt = extracted["tt"]

        terms = [Term("extraction, extracted less schematic at tt", tt - schematic,
                      tt - schematic, f"``{self.corners.out}``, ``{self.schematic.out}``",
                      "extracted core and schematic", offset=True)]
        terms.append(Term("process, supply and temperature, sign-off corners about tt",
                          *spread(extracted.values(), tt), f"``{self.corners.out}``",
                          "extracted core"))
        terms.append(Term("resistor against transistor corner, crossings beyond the sign-off"
                          " corners", *beyond(crossed, extracted.values()),
                          f"``{self.corners.out}``", "extracted core"))

        currents, levels = [], []
        for runs in self.schematic_iref:
            for name in runs.runs("ac"):
                currents.append(runs.need("ac", figure, name))
                levels.append(IREF_RUN.match(name).group("value") if IREF_RUN.match(name) else name)
        if not currents:
            raise SystemExit("datasheet: the schematic reference-current runs hold no run")
        terms.append(Term(f"reference current {' and '.join(levels)} uA, at tt",
                          *spread(currents, schematic),
                          ", ".join(f"``{runs.out}``" for runs in self.schematic_iref),
                          "schematic"))

        if any(figure in figures for figures, _ in self.mismatch.runs("mismatch").values()):
            sigma = statistics.stdev(self.mismatch_values(figure))
            terms.append(Term("mismatch, 3 sigma at tt", -3 * sigma, 3 * sigma,
                              f"``{self.mismatch.out}``", "schematic"))
        else:
            terms.append(Term("mismatch", None, None, f"``{self.mismatch.out}``", "schematic"))

        error = abs(self.model.need("model", f"zt500_model_c{code}_db", "tt") -
                    self.model.need("model", f"zt500_tran_c{code}_db", "tt"))
        terms.append(Term("model against transistors at 500 MHz, tt", -error, error,
                          f"``{self.model.out}``", "model"))
        return schematic, terms

    def budget(self):
        limits = {code: next((row for row in self.rows if row.figure == f"ac.zt_c{code}_db"),
                             None) for code in BUDGET_CODES}
        for code, row in limits.items():
            if row is None:
                raise SystemExit(f"datasheet: no row judges ac.zt_c{code}_db")

        budgets, summary = [], []
        for part, code in enumerate(BUDGET_CODES, 1):
            row = limits[code]
            side = "low" if row.low is not None else "high"
            nominal, terms = self.budget_terms(code)
            worst, root = sums(nominal, terms, side)
            bound = row.low if side == "low" else row.high
            margin = worst - bound if side == "low" else bound - worst
            rows = [[term.name,
                     signed(term.low) if term.measured else "not measured",
                     signed(term.high) if term.measured else "not measured",
                     term.run, term.view] for term in terms]
            unmeasured = [line for term in terms if not term.measured
                          for line in self.text.lines("unmeasured", term=term.name, code=code)]
            budgets += self.text.lines(
                "budget_code", part=part, code=code, nominal=f"{nominal:.3f}",
                terms=table(["Term", "Below (dB)", "Above (dB)", "Run", "View"], rows),
                unmeasured=unmeasured)
            extracted = nominal + sum(term.low for term in terms if term.offset)
            summary.append([str(code), f"{row.limit()} {row.unit}", f"{nominal:.2f}",
                            f"{extracted:.2f}", f"{worst:.2f}", f"{root:.2f}", f"{margin:+.2f}",
                            "met" if margin >= 0 else "missed"])

        return dict(budgets=budgets, sums_part=len(BUDGET_CODES) + 1,
                    sums=table(["Code", "Limit", "Schematic at tt", "Extracted at tt",
                                "Worst-case sum", "Root-sum-square", "Margin (dB)", "Status"],
                               summary),
                    resistor_moves=self.resistor_moves())

    def resistor_moves(self) -> str:
        pairs = crossing_pairs(self.design, self.signoff)
        moves = []
        for name in (name for name in self.crossings if name in pairs):
            shifts = []
            for code in BUDGET_CODES:
                figure = f"zt_c{code}_db"
                shift = self.corners.need("ac", figure, name) - \
                    self.corners.need("ac", figure, pairs[name])
                shifts.append(self.text.fill("resistor_shift", shift=f"{shift:+.2f}", code=code))
            moves.append(self.text.fill("resistor_move", corner=pairs[name], crossing=name,
                                        shifts=" and ".join(shifts)))
        if not moves:
            return ""
        return " " + self.text.fill("resistor_moves", moves=", and ".join(moves))

    def curves(self):
        rst_dir = Path(self.args.rst).parent
        return dict(response_plot=relative(Path(self.args.response), rst_dir),
                    response_fast_plot=relative(Path(self.args.response_fast), rst_dir),
                    corner_plot=relative(Path(self.args.corner_plot), rst_dir))

    def unmet(self):
        rows = [[f"``{key}``", escape(text)] for key, text in self.pending]
        unlisted = [[f"``{self.config_name}:spec:{row.name}``", escape(text)]
                    for row, text in self.unlisted]
        header = ["Item", "Best figure and state"]
        return dict(pending=self.args.pending, pending_rows=table(header, rows),
                    unlisted=self.text.lines("unlisted", pending=self.args.pending,
                                             rows=table(header, unlisted)) if unlisted else [])

    # plots

    def plot_response(self, png: Path, corner: str):
        raw = self.corners.out / "spec" / "ac" / corner / "ac.raw"
        subprocess.run([sys.executable, str(Path(__file__).parent / "plot_ac.py"), str(raw),
                        "--code", "7", "--corner", corner, "--view", "extracted core",
                        "--png", str(png)], check=True)

    def plot_corners(self, png: Path):
        traces = [(name, self.corners.out / "spec" / "ac" / name / "ac.raw", "-")
                  for name in self.signoff]
        traces.append(("tt, schematic", self.schematic.out / "spec" / "ac" / "tt" / "ac.raw",
                       "--"))
        figure, axes = plt.subplots(1, 2, figsize=(7.2, 3.4), dpi=100)
        for label, raw, style in traces:
            if not raw.exists():
                raise SystemExit(f"datasheet: {raw} does not exist")
            plots = find_plots(read_raw(raw), "AC Analysis")
            for axis, code in zip(axes, BUDGET_CODES):
                plot = plots[code]
                axis.semilogx(plot.scale.real / 1e6,
                              db20(plot.vector("v(outp)") - plot.vector("v(outn)")),
                              style, lw=1.0, label=label)
        for axis, code in zip(axes, BUDGET_CODES):
            axis.axvspan(47, 870, color="0.92", zorder=0)
            axis.set_title(f"code {code}")
            axis.set_xlabel("frequency (MHz)")
            axis.grid(True, which="both", lw=0.3)
        axes[0].set_ylabel("transimpedance (dBohm)")
        axes[1].legend(fontsize=7)
        figure.suptitle("lestia transimpedance, extracted core unless marked", fontsize=10)
        figure.tight_layout()
        png.parent.mkdir(parents=True, exist_ok=True)
        figure.savefig(png)
        plt.close(figure)

    # document

    def render(self) -> str:
        values = dict(commit=commit(self.args.rst),
                      note=f" {self.args.note}" if self.args.note else "",
                      corners_out=self.corners.out, startup_out=self.startup.out,
                      schematic_out=self.schematic.out)
        for section in (self.conditions, self.characteristics, self.gain_codes, self.budget,
                        self.curves, self.unmet):
            values.update(section())
        return tidy(self.text.lines("document", **values))

    def write(self):
        text = self.render()
        self.plot_response(Path(self.args.response), "tt")
        self.plot_response(Path(self.args.response_fast), "ff_cold")
        self.plot_corners(Path(self.args.corner_plot))
        Path(self.args.rst).write_text(text)


# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------

def signed(value: float) -> str:
    return "0.000" if value == 0 else f"{value:+.3f}"


def escape(text: str) -> str:
    """Plain text for reStructuredText, where | * ` and _ are markup."""
    return re.sub(r"([\\|*`_])", r"\\\1", text)


def bench_names(runs: RunSet):
    return sorted(path.name for path in (runs.out / "spec").iterdir() if path.is_dir())


def runs_bench(runs: RunSet) -> str:
    names = bench_names(runs)
    if not names:
        raise SystemExit(f"datasheet: {runs.out}/spec holds no bench")
    return names[0]


def relative(path: Path, start: Path) -> str:
    try:
        return str(path.resolve().relative_to(start.resolve()))
    except ValueError:
        return str(path)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("rst")
    parser.add_argument("--config", default="signoff/tia.toml")
    parser.add_argument("--design", default="benches/design.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--template", default=str(TEMPLATE))
    pair = dict(nargs=2, metavar=("FOLDER", "COMMAND"))
    parser.add_argument("--corners", required=True, **pair)
    parser.add_argument("--startup", required=True, **pair)
    parser.add_argument("--iref", action="append", required=True, **pair)
    parser.add_argument("--mismatch", required=True, **pair)
    parser.add_argument("--schematic", required=True, **pair)
    parser.add_argument("--schematic-iref", action="append", required=True, **pair)
    parser.add_argument("--model", required=True, **pair)
    parser.add_argument("--response", default="doc/response_tt.png")
    parser.add_argument("--response-fast", default="doc/response_ff_cold.png")
    parser.add_argument("--corner-plot", default="doc/zt_corners.png")
    parser.add_argument("--note", default="", help="a sentence on how the runs were made")
    Datasheet(parser.parse_args()).write()


if __name__ == "__main__":
    main()
