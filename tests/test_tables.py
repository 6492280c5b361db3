import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import tables  # noqa: E402

RUN = ROOT / "tests" / "cases" / "tables_run"
CONFIGURATION = RUN / "signoff" / "sketch.toml"
DOCUMENT = """# sketch
<!-- begin rows: written by doc/tables.py from a sign-off run -->
stale table
<!-- end rows -->

<!-- begin noise: written by doc/tables.py from a sign-off run -->
<!-- end noise -->
"""


def run_tables(tmp_path, run=RUN, extra=()):
    document = tmp_path / "sheet.md"
    document.write_text(DOCUMENT)
    code = tables.main([str(run), str(document), "--configuration", str(CONFIGURATION), *extra])
    return code, document.read_text()


def test_rows_in_their_corner_columns(tmp_path):
    code, text = run_tables(tmp_path)
    assert code == 0
    assert "stale table" not in text
    assert "| Gain of the sketch | at least 45 | 50.50 |  | 45.25 | 52.00 | dB | met |" in text
    assert "| CMRR of the sketch, worst of 2 | at least 50 | 58.25 (tt sample 2) |  |  |  | dB | met |" in text
    assert "| Pass word of the sketch | at least 3, at most 3 |  |  |  |  | code | not measured |" in text


def test_bench_figures_per_corner(tmp_path):
    code, text = run_tables(tmp_path, extra=["--figures", "noise:hold_uv,ktc_uv"])
    assert code == 0
    assert "| `hold_uv` | 349.4 |  | 313.6 |  |" in text
    assert "| `ktc_uv` | 91.04 |  | 83.60 |  |" in text


def test_figure_that_no_run_printed_fails(tmp_path):
    code, _ = run_tables(tmp_path, extra=["--figures", "noise:total_uv"])
    assert code == 1


def test_garbled_value_fails(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text().replace("45.25", "4x.25"))
    code, _ = run_tables(tmp_path, run)
    assert code == 1


def test_missing_table_fails(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    (run / "spec" / "table.md").unlink()
    code, _ = run_tables(tmp_path, run)
    assert code == 1


def test_missing_marker_fails(tmp_path):
    document = tmp_path / "sheet.md"
    document.write_text("# sketch\n")
    assert tables.main([str(RUN), str(document), "--configuration", str(CONFIGURATION)]) == 1
    assert document.read_text() == "# sketch\n"
