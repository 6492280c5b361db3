import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure import crossings  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def test_figures_of_a_met_run():
    figures, missed, problem = crossings.parse(case("crossings_met.log"), "hold", "ff_cold")
    assert problem is None
    assert missed == []
    assert figures["held_error_mv"] == (1.8532, 1.8532)
    assert figures["held1"] == (-0.24914, -0.24914)
    assert len(figures) == 9


def test_missed_row_is_listed_with_its_figures():
    figures, missed, problem = crossings.parse(case("crossings_missed.log"), "stress", "ff_cold")
    assert problem is None
    assert missed == ["boot_vds"]
    assert figures == {"boot_vds_max": (1.805, 1.805), "boot_vgs_max": (1.3701, 1.3701),
                       "boot_vgd_max": (1.3575, 1.3575)}


def test_simulator_error_is_a_problem():
    figures, missed, problem = crossings.parse(case("crossings_error.log"), "stress", "ff_cold")
    assert figures == {}
    assert "no such variable" in problem
    assert missed == ["boot_vds"]


def test_other_bench_or_corner_is_not_read():
    text = case("crossings_met.log")
    assert crossings.parse(text, "hold", "ss_cold")[2] == "no figure printed"
    assert crossings.parse(text, "step", "ff_cold")[2] == "no figure printed"


def test_empty_and_garbled_output_fail():
    assert crossings.parse("", "hold", "tt")[2] == "no figure printed"
    assert "unreadable" in crossings.parse("hold tt: held_error_mv=1.2.3\n", "hold", "tt")[2]
    assert "unreadable" in crossings.parse("hold tt: held_error_mv=nan\n", "hold", "tt")[2]
    assert "unreadable" in crossings.parse("hold tt: held_error_mv=1..2..3\n", "hold", "tt")[2]


def test_repeated_figure_keeps_its_range():
    figures, missed, problem = crossings.parse("latch tt: eval1=1.08..8.7e-07, wrong=0\n", "latch", "tt")
    assert problem is None
    assert figures == {"eval1": (8.7e-07, 1.08), "wrong": (0.0, 0.0)}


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
    assert problems == ["hold at b: no figure printed"]
    swapped = {("stress", "a"): results["stress", "b"], ("stress", "b"): results["stress", "a"]}
    text, problems = crossings.table(swapped, ["a", "b"], ["stress"])
    assert "| stress | rows missed | boot_vds |  |" in text
    assert "| stress | boot_vds_max | 1.5 to 1.7 | 1.2 |" in text
    assert problems == []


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
.include ../../build/netlist/latch.spice
Vdd vdd 0 {vdd}
"""
    text = crossings.corner_free(deck)
    assert text == "title\n.param period=50n\n.include ../../build/netlist/latch.spice\nVdd vdd 0 {vdd}\n"


def test_supply_shared_with_other_params_is_refused():
    try:
        crossings.corner_free("title\n.param vdd=1.2 period=50n\n")
    except ValueError as error:
        assert "own" in str(error)
    else:
        raise AssertionError("a .param vdd line with other params was accepted")


def test_relative_include_follows_the_deck():
    deck = "title\n.include ../../build/netlist/latch.spice\n.include /kit/cells.spice\n"
    text = crossings.corner_free(deck, "benches/blocks", "build/crossings/decks")
    assert text == "title\n.include ../../netlist/latch.spice\n.include /kit/cells.spice\n"
