import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure import crossings  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# figures and failures of one run

def test_figures_from_the_deck_log():
    figures, missed, problem = crossings.parse(case("crossings_output.log"), case("crossings_run.log"),
                                               "bootstrap_block", "ff_low_hot")
    assert problem is None
    assert missed == []
    assert figures["ron_034"] == (125.2166, 125.2166)
    assert figures["vgs_min"] == (0.9643614, 0.9643614)
    assert figures["ic1"] == (-1.19992e-10, -1.19992e-10)
    assert figures["ron_045_ohm"] == (129.233, 129.233)
    assert "Doing" not in figures and "sample" not in figures
    assert len(figures) == 7


def test_repeated_figure_keeps_its_range_in_either_order():
    for log in ("eval1 = 1.08\neval1 = 8.7e-07\n", "eval1 = 8.7e-07\neval1 = 1.08\n"):
        figures, missed, problem = crossings.parse("latch tt: eval1=8.7e-07..1.08\n", log, "latch", "tt")
        assert problem is None
        assert figures == {"eval1": (8.7e-07, 1.08)}


def test_missed_row_is_listed_with_its_figures():
    figures, missed, problem = crossings.parse(case("crossings_missed.log"), "boot_vds_max = 1.80498\n",
                                               "stress", "ff_cold")
    assert problem is None
    assert missed == ["boot_vds"]
    assert figures == {"boot_vds_max": (1.80498, 1.80498)}


def test_met_rows_are_not_missed():
    figures, missed, problem = crossings.parse(case("crossings_met.log"), "held_error_mv = 1.8532\n",
                                               "hold", "ff_cold")
    assert (missed, problem) == ([], None)


def test_failed_operating_point_is_a_problem():
    figures, missed, problem = crossings.parse(case("crossings_error.log"), case("crossings_failed_run.log"),
                                               "stress", "ff_cold")
    assert "no such variable" in problem
    assert missed == ["boot_vds"]


def test_empty_value_is_a_problem_even_without_signoff_error():
    output = "hold tt: held_error_mv=1.2\n"
    problem = crossings.parse(output, case("crossings_failed_run.log"), "hold", "tt")[2]
    assert "held_error_mv" in problem
    assert "nan" in crossings.parse(output, "held_error_mv = nan\n", "hold", "tt")[2]


def test_missing_or_garbled_input_fails():
    assert crossings.parse("hold tt: a=1\n", "", "hold", "tt")[2] == "no figure printed"
    assert crossings.parse("", "held_error_mv = 1\n", "hold", "tt")[2] == "signoff printed nothing"
    assert "SIGNOFF ERROR" in crossings.parse("SIGNOFF ERROR: bad deck\n", "", "hold", "tt")[2]
    assert "printed as" in crossings.parse("hold tt: a=1\n", "held_error_mv = 1.2.3\n", "hold", "tt")[2]


def test_signoff_error_of_another_run_is_not_read():
    output = "hold ss_cold: ngspice: Error: Transient op failed\n"
    assert crossings.parse(output, "held_error_mv = 2\n", "hold", "ff_cold")[2] is None


# table

def test_table_marks_missing_figures_and_missed_rows_in_either_order():
    results = {
        ("hold", "a"): ({"held_error_mv": (2.0, 2.0)}, [], None),
        ("hold", "b"): ({}, [], "no figure printed"),
        ("stress", "a"): ({"boot_vds_max": (1.2, 1.2)}, [], None),
        ("stress", "b"): ({"boot_vds_max": (1.5, 1.7)}, ["boot_vds"], None),
    }
    text, problems = crossings.table(results, ["a", "b"], ["hold", "stress"])
    assert "| hold | held_error_mv | 2 | none |" in text
    assert "| stress | rows missed |  | boot_vds |" in text
    assert "| stress | boot_vds_max | 1.2 | 1.5 to 1.7 |" in text
    assert problems == ["hold at b: no figure printed"]
    swapped = {("stress", "a"): results["stress", "b"], ("stress", "b"): results["stress", "a"]}
    text, problems = crossings.table(swapped, ["a", "b"], ["stress"])
    assert "| stress | rows missed | boot_vds |  |" in text
    assert "| stress | boot_vds_max | 1.5 to 1.7 | 1.2 |" in text
    assert problems == []


# configuration and decks

def test_configuration_passives_follow_each_crossing():
    text = crossings.configuration(crossings.CROSSINGS, {"latch_block": "build/decks/latch_tb.sp"})
    blocks = text.split("[[corner]]")[1:]
    corners = {block.split('"')[1]: block for block in blocks}
    assert 'res = "bcs"' in corners["ss_cold_bcs"] and 'process = "ss"' in corners["ss_cold_bcs"]
    assert 'cap = "wcs"' in corners["ff_hot_wcs"] and "vdd = 1.32" in corners["ff_hot_wcs"]
    assert 'hbt = "bcs"' in corners["ff_low_hot"] and "vdd = 1.08" in corners["ff_low_hot"]
    assert "res =" not in corners["sf_low_hot"] and "temp = 85" in corners["sf_low_hot"]
    assert "temp = -20" in corners["fs_low_cold"] and 'process = "fs"' in corners["fs_low_cold"]
    assert text.startswith('include = "signoff/hokamp.toml"')
    assert 'name = "latch_block"\ndeck = "build/decks/latch_tb.sp"' in text


def test_corner_free_deck_keeps_everything_else():
    deck = """title
.lib /kit/cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2
.param period=50n
.include /kit/cells.spice
Vdd vdd 0 {vdd}
"""
    text = crossings.corner_free(deck)
    assert text == "title\n.param period=50n\n.include /kit/cells.spice\nVdd vdd 0 {vdd}\n"


def test_relative_include_follows_the_deck():
    deck = "title\n.include ../../build/netlist/latch.spice\n"
    text = crossings.corner_free(deck, "benches/blocks", "build/crossings/decks")
    assert text == "title\n.include ../../netlist/latch.spice\n"


def test_supply_shared_with_other_params_is_refused():
    with pytest.raises(ValueError, match="own"):
        crossings.corner_free("title\n.param vdd=1.2 period=50n\n")


# netlists named in the table's heading

def write_log(out, corner, bench, schematic):
    (out / corner).mkdir(parents=True, exist_ok=True)
    (out / corner / f"{bench}.log").write_text(
        f"row x, met on the schematic: 1 (at least 0) at {corner}\nNot a sign-off. Schematic of {schematic}; runs in here\n")


@pytest.mark.parametrize("order", [("bias", "bias, latch"), ("bias, latch", "bias")])
def test_netlists_join_the_schematic_cells_of_every_run(tmp_path, order):
    write_log(tmp_path, "sf_low_cold", "ota_ac", order[0])
    write_log(tmp_path, "sf_low_cold", "hold", order[1])
    jobs = [("ota_ac", "sf_low_cold"), ("hold", "sf_low_cold")]
    assert crossings.netlists(tmp_path, jobs) == "Schematic of bias, latch, every other cell extracted"


def test_netlists_keep_a_shortened_list_as_printed(tmp_path):
    write_log(tmp_path, "ff_low_hot", "hold", "bias, clkgen, ota and 2 more")
    assert "ota and 2 more" in crossings.netlists(tmp_path, [("hold", "ff_low_hot")])


def test_netlists_without_logs_claim_nothing(tmp_path):
    assert crossings.netlists(tmp_path, [("hold", "ff_low_hot")]) == "No cell named on the schematic"
