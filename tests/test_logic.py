import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
FAULTS = Path(__file__).resolve().parent / "faults"


def copy_project(destination):
    destination.mkdir()
    shutil.copy(ROOT / "Makefile", destination / "Makefile")
    for folder in ("rtl", "benches/logic", "model"):
        if (ROOT / folder).is_dir():
            shutil.copytree(ROOT / folder, destination / folder)
    return destination


def apply_patch(project, patch):
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=project, check=True)


def run_bench(project, target, output):
    return subprocess.run(["make", "-s", target, f"LOGIC_OUT={output}"], cwd=project,
                          capture_output=True, text=True)


def figure(result, name):
    assert result.returncode == 0, result.stdout + result.stderr
    values = re.findall(rf"^{name} = (\d+)$", result.stdout, re.MULTILINE)
    assert len(values) == 1, result.stdout
    return int(values[0])


def assert_no_figure(result, name):
    assert result.returncode != 0
    assert f"{name} =" not in result.stdout


# reset test

def test_reset_clean(tmp_path):
    assert figure(run_bench(ROOT, "seq_reset", tmp_path), "unknown_outputs") == 0


def test_reset_catches_unreset_register(tmp_path):
    project = copy_project(tmp_path / "project")
    apply_patch(project, CASES / "sequencer_sout_unreset.patch")

    # sout unknown once after assertion and once after release
    assert figure(run_bench(project, "seq_reset", tmp_path), "unknown_outputs") == 2


def test_reset_garbled_source_fails(tmp_path):
    project = copy_project(tmp_path / "project")
    rtl = project / "rtl" / "sequencer.sv"
    rtl.write_text(rtl.read_text().replace("endmodule", ""))
    assert_no_figure(run_bench(project, "seq_reset", tmp_path), "unknown_outputs")


def test_reset_missing_source_fails(tmp_path):
    project = copy_project(tmp_path / "project")
    (project / "rtl" / "sequencer.sv").unlink()
    assert_no_figure(run_bench(project, "seq_reset", tmp_path), "unknown_outputs")


# self-checking bench

def test_bench_clean(tmp_path):
    result = run_bench(ROOT, "seq_bench", tmp_path)
    assert figure(result, "failures") == 0
    assert len(re.findall(r"^\w+ run \d: held .*, pass word \d \(expected \d\)", result.stdout, re.MULTILINE)) == 18


def test_bench_catches_window_sign_fault(tmp_path):
    project = copy_project(tmp_path / "project")
    apply_patch(project, FAULTS / "window_sign_early.patch")

    # the lsb is lost in both runs of the three models whose positive step passes
    result = run_bench(project, "seq_bench", tmp_path)
    assert figure(result, "failures") == 6
    assert re.search(r"^nominal run 0: held .*, pass word 2 \(expected 3\)", result.stdout, re.MULTILINE)


def test_bench_catches_stuck_word(tmp_path):
    project = copy_project(tmp_path / "project")
    apply_patch(project, CASES / "sequencer_word_stuck.patch")

    # every model but the two inside their windows expects another word, in both runs
    assert figure(run_bench(project, "seq_bench", tmp_path), "failures") == 14


def test_bench_missing_model_fails(tmp_path):
    project = copy_project(tmp_path / "project")
    shutil.rmtree(project / "model", ignore_errors=True)
    assert_no_figure(run_bench(project, "seq_bench", tmp_path), "failures")

