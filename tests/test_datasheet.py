# ------------------------------------------------------------------
# test_datasheet.py    datasheet error budget and row tests
# ------------------------------------------------------------------

import math
from argparse import Namespace
from pathlib import Path

import pytest

import datasheet
from datasheet import (TEMPLATE, Datasheet, Row, RunSet, Term, Text, beyond, crossing_pairs, escape,
                       read_pending, spread, status, sums, tidy)

SIGNOFF = ["tt", "ss_cold", "ss_hot", "ff_cold"]
CROSSINGS = ["ss_reslow_hot", "ff_reshigh_cold"]

# code 7 and code 0 at 100 MHz, dBohm, by run
ZT = {
    "tt":              (62.0, 33.0),
    "ss_cold":         (63.0, 38.0),
    "ss_hot":          (63.5, 37.0),
    "ff_cold":         (60.5, 27.0),
    "ss_reslow_hot":   (60.2, 36.0),
    "ff_reshigh_cold": (63.0, 38.5),
}
SCHEMATIC = (62.1, 32.9)
IREF = {"90u": (61.9, 32.0), "110u": (62.15, 33.5)}
MISMATCH = [62.0, 62.2, 62.4]
MODEL = {7: (62.8, 62.5), 0: (33.4, 33.5)}


# ------------------------------------------------------------------
# Sums and terms
# ------------------------------------------------------------------

def test_sums_known_answer():
    terms = [Term("offset", 0.5, 0.5, "", "", offset=True),
             Term("a", -1.0, 2.0, "", ""),
             Term("b", -2.0, 1.0, "", ""),
             Term("absent", None, None, "", "")]
    worst, root = sums(10.0, terms, "low")
    assert worst == pytest.approx(7.5)
    assert root == pytest.approx(10.5 - math.sqrt(5.0))
    worst, root = sums(10.0, terms, "high")
    assert worst == pytest.approx(13.5)
    assert root == pytest.approx(10.5 + math.sqrt(5.0))


def test_sums_refuse_a_bad_side_and_an_uneven_offset():
    with pytest.raises(ValueError):
        sums(1.0, [Term("a", -1.0, 1.0, "", "")], "worst")
    with pytest.raises(ValueError):
        sums(1.0, [Term("offset", -1.0, 1.0, "", "", offset=True)], "low")


@pytest.mark.parametrize("values", [[1.0, 3.0, 2.5], [2.5, 3.0, 1.0]])
def test_spread_in_both_orders(values):
    assert spread(values, 2.0) == (pytest.approx(-1.0), pytest.approx(1.0))


def test_spread_is_zero_on_a_side_no_value_reaches():
    assert spread([2.5, 3.0], 2.0) == (0.0, pytest.approx(1.0))
    with pytest.raises(ValueError):
        spread([], 2.0)


def test_beyond_counts_only_the_reach_past_the_envelope():
    assert beyond([1.5, 2.5], [1.0, 3.0]) == (0.0, 0.0)
    assert beyond([0.25, 3.5], [3.0, 1.0]) == (pytest.approx(-0.75), pytest.approx(0.5))


# ------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------

@pytest.mark.parametrize("values", [{"a": 61.0, "b": 60.5, "c": 62.0},
                                    {"c": 62.0, "b": 60.5, "a": 61.0}])
def test_worst_of_a_lower_bound_in_both_orders(values):
    row = Row("zt_top", "ac.zt_c7_db", "dBohm", "", low=60.0)
    assert row.worst(values) == ("b", 60.5)


def test_worst_of_an_upper_and_a_two_sided_bound():
    upper = Row("im3", "im3.im3_dbc", "dBc", "", high=-45.0)
    assert upper.worst({"a": -48.0, "b": -44.0, "c": None}) == ("b", -44.0)
    window = Row("vcm_error", "headroom.vcm_err_mv", "mV", "", low=-10.0, high=10.0)
    assert window.worst({"a": 4.0, "b": -7.0, "c": 6.0}) == ("b", -7.0)
    assert window.margin(-7.0) == pytest.approx(3.0)
    assert window.limit() == "-10 to 10"


def test_status_names_misses_gaps_and_pending():
    row = Row("flatness", "ac.flat_db", "dB", "", high=1.0)
    pending = [("tia:spec:flat*", "best 1.007 dB")]
    assert status(row, {"tt": 0.9, "ss_hot": 0.95}, ["tt", "ss_hot"], pending, "tia") == "met"
    assert status(row, {"tt": 0.9, "ss_hot": 1.01}, ["tt", "ss_hot"], pending, "tia") == \
        "missed at ss_hot, pending"
    assert status(row, {"tt": 0.9, "ss_hot": None}, ["tt", "ss_hot"], [], "tia") == \
        "no figure at ss_hot"


def test_pending_rows_are_read_as_written(tmp_path):
    path = tmp_path / "pending"
    path.write_text("tia:spec:im3     best -44.1 dBc at ss_cold\n\ndatasheet   not written\n")
    assert read_pending(path) == [("tia:spec:im3", "best -44.1 dBc at ss_cold"),
                                  ("datasheet", "not written")]


def test_crossings_pair_with_the_corner_that_differs_in_resistors_alone():
    design = {"corner": [
        {"name": "ss_hot", "process": "ss", "vdd": 1.71, "temp": 85, "res": "high"},
        {"name": "ss_reslow_hot", "process": "ss", "vdd": 1.71, "temp": 85, "res": "low"},
        {"name": "ff_hot_lowv", "process": "ff", "vdd": 1.71, "temp": 85}]}
    assert crossing_pairs(design, ["ss_hot"]) == {"ss_reslow_hot": "ss_hot"}


# ------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------

def write_log(out: Path, bench: str, run: str, figures: dict):
    folder = out / "spec" / bench / run
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("".join(f"{name} = {value}\n"
                                             for name, value in figures.items()))


IM3 = {4: -31.5, 5: -38.25, 6: -43.0, 7: -52.75}


def make_runs(root: Path, model=True, rows="", headroom=None, pending="") -> Namespace:
    limits = root / "limits.toml"
    limits.write_text("".join(f'[[corner]]\nname = "{name}"\nvdd = 1.8\ntemp = 27\n\n'
                              for name in SIGNOFF) +
                      '[[spec]]\nname = "zt_top"\nfigure = "ac.zt_c7_db"\nmin = 60\n\n'
                      '[[spec]]\nname = "zt_bottom"\nfigure = "ac.zt_c0_db"\nmax = 42\n')
    config = root / "tia.toml"
    config.write_text(f'include = "{limits}"\n' + rows)
    design = root / "design.toml"
    design.write_text("")
    (root / "pending").write_text(pending)

    for run, (top, bottom) in ZT.items():
        write_log(root / "corners", "ac", run, {"zt_c7_db": top, "zt_c0_db": bottom})
        write_log(root / "corners", "im3", run, {"im3_dbc": IM3[7]})
        write_log(root / "corners", "im3_codes", run,
                  {f"im3_c{code}_dbc": IM3[code] for code in (4, 5, 6)})
    for run, figures in (headroom or {}).items():
        write_log(root / "corners", "headroom", run, figures)
    for run in SIGNOFF:
        write_log(root / "startup", "startup", run,
                  {"settle_us": 60.0, "vox_off_peak_v": 2.5, "vox_slow_off_peak_v": 0.017,
                   "vin_slow_late_peak_v": 0.016, "dip_settle_us": 62.0})
    write_log(root / "iref", "headroom", "tt_iref_dc_90u", {"vdd_margin_mv": 100.0})
    for sample, value in enumerate(MISMATCH, 1):
        write_log(root / "mismatch", "mismatch", f"tt_sample_{sample}", {"zt_c7_db": value})
    write_log(root / "schematic", "ac", "tt",
              {"zt_c7_db": SCHEMATIC[0], "zt_c0_db": SCHEMATIC[1],
               **{f"zt_c{code}_db": 33.0 + 4.0 * code for code in range(1, 7)},
               **{f"flat_c{code}_db": 0.5 for code in range(8)}})
    for current, (top, bottom) in IREF.items():
        write_log(root / f"iref{current}", "ac", f"tt_iref_dc_{current}",
                  {"zt_c7_db": top, "zt_c0_db": bottom})
    if model:
        write_log(root / "model", "model", "tt",
                  {f"zt500_{kind}_c{code}_db": pair[index] for code, pair in MODEL.items()
                   for index, kind in enumerate(("model", "tran"))})

    def pair(name):
        return [str(root / name), f"make {name}"]

    return Namespace(rst=str(root / "datasheet.rst"), config=str(config), design=str(design),
                     pending=str(root / "pending"), template=str(TEMPLATE), corners=pair("corners"), startup=pair("startup"),
                     iref=[pair("iref")], mismatch=pair("mismatch"), schematic=pair("schematic"),
                     schematic_iref=[pair("iref90u"), pair("iref110u")], model=pair("model"),
                     response="response.png", response_fast="response_fast.png",
                     corner_plot="corners.png", note="")


def test_budget_of_code_7_from_run_folders(tmp_path):
    sheet = Datasheet(make_runs(tmp_path))
    assert sheet.crossings == CROSSINGS
    nominal, terms = sheet.budget_terms(7)
    assert nominal == pytest.approx(62.1)
    sides = {term.name.split(",")[0]: (term.low, term.high) for term in terms}
    assert sides["extraction"] == (pytest.approx(-0.1), pytest.approx(-0.1))
    assert sides["process"] == (pytest.approx(-1.5), pytest.approx(1.5))
    assert sides["resistor against transistor corner"] == (pytest.approx(-0.3), 0.0)
    assert sides["reference current 90 and 110 uA"] == (pytest.approx(-0.2), pytest.approx(0.05))
    assert sides["mismatch"] == (pytest.approx(-0.6), pytest.approx(0.6))
    assert sides["model against transistors at 500 MHz"] == (pytest.approx(-0.3),
                                                              pytest.approx(0.3))
    worst, root = sums(nominal, terms, "low")
    assert worst == pytest.approx(62.0 - 1.5 - 0.3 - 0.2 - 0.6 - 0.3)
    assert root == pytest.approx(62.0 - math.sqrt(1.5 ** 2 + 0.3 ** 2 + 0.2 ** 2 + 0.6 ** 2 +
                                                  0.3 ** 2))


def test_budget_of_code_0_leaves_mismatch_unmeasured(tmp_path):
    sheet = Datasheet(make_runs(tmp_path))
    nominal, terms = sheet.budget_terms(0)
    sides = {term.name.split(",")[0]: term for term in terms}
    assert not sides["mismatch"].measured
    assert sides["resistor against transistor corner"].high == pytest.approx(0.5)
    worst, _ = sums(nominal, terms, "high")
    assert worst == pytest.approx(33.0 + 5.0 + 0.5 + 0.6 + 0.1)


def test_im3_of_each_code_from_its_bench(tmp_path):
    rows, row = [], None
    for line in Datasheet(make_runs(tmp_path)).gain_codes()["code_im3"]:
        if line.startswith("   * - "):
            row = [line[7:]]
            rows.append(row)
        elif line.startswith("     - "):
            row.append(line[7:])
    assert [row[0] for row in rows[1:]] == ["4", "5", "6", "7"]
    for row in rows[1:]:
        assert set(row[1:]) == {f"{IM3[int(row[0])]:.1f}"}


def test_missing_model_folder_fails(tmp_path):
    with pytest.raises(SystemExit, match="make model"):
        Datasheet(make_runs(tmp_path, model=False))


def test_missing_figure_fails(tmp_path):
    write_log(tmp_path, "model", "tt", {"zt500_model_c7_db": 62.8})
    runs = RunSet(tmp_path, "make model", "model")
    assert runs.need("model", "zt500_model_c7_db", "tt") == pytest.approx(62.8)
    with pytest.raises(SystemExit, match="zt500_tran_c7_db"):
        runs.need("model", "zt500_tran_c7_db", "tt")


def test_garbled_log_gives_no_figure(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("zt500_model_c7_db = about 62\nTraceback: failed\n")
    with pytest.raises(SystemExit, match="Traceback: failed"):
        RunSet(tmp_path, "make model", "model").need("model", "zt500_model_c7_db", "tt")


def test_log_text_is_escaped_for_restructuredtext():
    assert escape("|T| spans a_b *x*") == r"\|T\| spans a\_b \*x\*"


# ------------------------------------------------------------------
# Template
# ------------------------------------------------------------------

def write_template(path: Path, text: str) -> Text:
    path.write_text("# banner, not a part\n@@ greeting\nThe $name row is $state.\n\n" + text)
    return Text(path)


def test_template_part_is_filled(tmp_path):
    text = write_template(tmp_path / "sheet.rst.in", "@@ price\nIt costs $$5 in $place.\n")
    assert text.lines("greeting", name="idd", state="met") == ["The idd row is met.", ""]
    assert text.fill("price", place="CI") == "It costs $5 in CI."


def test_unfilled_placeholder_fails(tmp_path):
    text = write_template(tmp_path / "sheet.rst.in", "")
    with pytest.raises(SystemExit, match="leaves state unfilled"):
        text.fill("greeting", name="idd")


def test_value_without_a_placeholder_fails(tmp_path):
    text = write_template(tmp_path / "sheet.rst.in", "")
    with pytest.raises(SystemExit, match="no place for corner"):
        text.fill("greeting", name="idd", state="met", corner="tt")


def test_missing_part_malformed_placeholder_and_missing_file_fail(tmp_path):
    text = write_template(tmp_path / "sheet.rst.in", "@@ broken\nIt costs $5.\n")
    with pytest.raises(SystemExit, match="no part budget"):
        text.fill("budget")
    with pytest.raises(SystemExit, match="malformed"):
        text.fill("broken")
    with pytest.raises(SystemExit, match="does not exist"):
        Text(tmp_path / "absent.rst.in")


def test_tidy_fits_underlines_and_drops_repeated_blank_lines():
    assert tidy(["====", "lestia datasheet", "====", "", "", "6.10 Sums", "~~~~~~~~", "",
                 "   * - a", "     - -", ""]) == \
        "====\nlestia datasheet\n================\n\n6.10 Sums\n~~~~~~~~~\n\n" \
        "   * - a\n     - -\n"


# ------------------------------------------------------------------
# Whole datasheet
# ------------------------------------------------------------------

VCM_ROWS = "".join(f'[[spec]]\nname = "vcm_{corner}"\nfigure = "headroom.vcm_v"\nmin = {low}\n'
                   f'max = {low + 0.05}\nunit = "V"\nabout = "replica reference"\n'
                   f'corners = ["{corner}"]\n\n'
                   for corner, low in (("tt", 0.735), ("ss_cold", 0.815), ("ss_hot", 0.78),
                                       ("ff_cold", 0.70))) + \
    '[[spec]]\nname = "cmctl_rail"\nfigure = "headroom.cmctl_rail_mv"\nmin = 100\n' \
    'unit = "mV"\nabout = "control node from either rail"\n'
VCM = {"tt": 0.76, "ss_cold": 0.84, "ss_hot": 0.81, "ff_cold": 0.72,
       "ss_reslow_hot": 0.80, "ff_reshigh_cold": 0.73}


def render(tmp_path, monkeypatch, **options) -> str:
    monkeypatch.setattr(datasheet, "commit", lambda written: "abc1234")
    return Datasheet(make_runs(tmp_path, **options)).render()


def test_every_placeholder_is_filled(tmp_path, monkeypatch):
    text = render(tmp_path, monkeypatch)
    assert "$" not in text
    assert "at commit abc1234, from the run folders" in text
    for title, line in (("1. Description", "-"), ("4.3 Crossings", "~"), ("6.1 Code 7", "~"),
                        ("6.2 Code 0", "~"), ("6.3 Sums", "~"), ("8. Unmet rows", "-")):
        assert f"\n\n{title}\n{line * len(title)}\n\n" in text
    assert "\n\n\n" not in text
    assert text.endswith("\n") and not text.endswith("\n\n")


def test_an_unfilled_placeholder_in_the_template_fails(tmp_path, monkeypatch):
    template = tmp_path / "datasheet.rst.in"
    template.write_text(TEMPLATE.read_text().replace("7. Typical curves\n",
                                                     "7. Typical curves at $corner\n"))
    args = make_runs(tmp_path)
    args.template = str(template)
    monkeypatch.setattr(datasheet, "commit", lambda written: "abc1234")
    with pytest.raises(SystemExit, match="document .* leaves corner unfilled"):
        Datasheet(args).render()


def test_rows_of_one_corner_leave_each_other_alone(tmp_path, monkeypatch):
    headroom = {run: {"vcm_v": value, "cmctl_rail_mv": 400.0} for run, value in VCM.items()}
    text = render(tmp_path, monkeypatch, rows=VCM_ROWS, headroom=headroom)
    assert "a corner where no limit applies" not in text
    assert "The ``vcm_ss_cold`` row is not judged at tt, and reads 0.84 V at ss_cold." in text
    assert "``vcm_tt`` row is not judged" not in text
    crossings = text.split("4.3 Crossings")[1].split("4.4 Reference current")[0]
    assert "control node from either rail" in crossings
    assert "replica reference" not in crossings
    assert "have no entry in" not in text


def test_an_off_corner_miss_without_a_sibling_row_is_noted(tmp_path, monkeypatch):
    headroom = {run: {"vcm_v": value, "cmctl_rail_mv": 400.0} for run, value in VCM.items()}
    rows = "[[spec]]".join(part for part in VCM_ROWS.split("[[spec]]")
                           if 'name = "vcm_ss_cold"' not in part)
    text = render(tmp_path, monkeypatch, rows=rows, headroom=headroom)
    assert "The ``vcm_tt`` row reads 0.84 V at ss_cold, a corner where no limit applies" in text
    assert "The ``vcm_ff_cold`` row reads 0.84 V at ss_cold" in text
    assert "at ff_cold, a corner where no limit applies" not in text


def test_a_missed_row_outside_the_pending_list_is_listed(tmp_path, monkeypatch):
    headroom = {run: {"vcm_v": value, "cmctl_rail_mv": 80.0 if run == "ss_hot" else 400.0}
                for run, value in VCM.items()}
    text = render(tmp_path, monkeypatch, rows=VCM_ROWS, headroom=headroom,
                  pending="tia:spec:vcm_*   best 0.84 V\n")
    unmet = text.split("8. Unmet rows")[1]
    assert "``tia:spec:vcm_*``" in unmet
    assert "have no entry in" in unmet
    assert "``tia:spec:cmctl_rail``\n     - 80 mV at ss\\_hot, missed at ss\\_hot" in unmet


def test_a_run_that_left_a_figure_out_is_named(tmp_path, monkeypatch):
    headroom = {run: {"vcm_v": value, "cmctl_rail_mv": 400.0} for run, value in VCM.items()}
    del headroom["ss_hot"]["cmctl_rail_mv"]
    headroom["ff_cold"] = None
    text = render(tmp_path, monkeypatch, rows=VCM_ROWS,
                  headroom={run: figures for run, figures in headroom.items() if figures})
    folder = tmp_path / "corners" / "spec" / "headroom" / "ff_cold"
    assert not folder.exists()
    assert "- ``headroom`` at ``ss_hot``: printed other figures but no ``cmctl_rail_mv``" in text
