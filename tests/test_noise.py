import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure import noise  # noqa: E402
from measure.common import MeasureError  # noqa: E402

NETLIST = CASES / "noise_ota.spice"
FREQUENCY = np.logspace(3, 7, 81)
GAIN_SQUARED = 100.0
WEIGHT = 4.0
BETA = 0.8
CS = 1.2e-12
TWO_KT = 8.28e-21
WHITE_M1 = 1e-16
FLICKER_M3 = 1e-12
WHITE_REST = 4e-16


def write_raw(path, vectors, points=None, flags="real"):
    names = list(vectors)
    points = len(FREQUENCY) if points is None else points
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tnotype" for index, name in enumerate(names)]
    data = np.column_stack([np.broadcast_to(np.asarray(value, dtype=float), FREQUENCY.shape)
                            for value in vectors.values()])
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + data.astype("<f8").tobytes())
    return path


def spectra():
    """Input-referred white noise on M1, flicker on M3 and white noise on a bias device."""
    m1 = GAIN_SQUARED * WHITE_M1 * np.ones_like(FREQUENCY)
    m3 = GAIN_SQUARED * FLICKER_M3 / FREQUENCY
    bias = GAIN_SQUARED * WHITE_REST * np.ones_like(FREQUENCY)
    total = m1 + m3 + bias
    return {
        "frequency": FREQUENCY,
        "beta": BETA,
        "cs": CS,
        "kt": TWO_KT * 1e21,
        "weight": WEIGHT,
        "inoise_spectrum": total / GAIN_SQUARED,
        "onoise_spectrum": total,
        "onoise_n.xopen.xm1.nsg13_lv_pmos": m1,
        "onoise_n.xopen.xm1.nsg13_lv_pmos_flicker": 7 * m1,
        "onoise_n.xopen.xm1.nsg13_lv_pmos_idid": 3 * m1,
        "onoise_n.xopen.x0.nsg13_lv_nmos": m3,
        "onoise_n.xopen.x0.nsg13_lv_nmos_flicker": m3,
        "onoise_n.xbias.xmb1.nsg13_lv_nmos": bias,
        "onoise_r.xopen.rfloat0": 0.0,
    }


def run(tmp_path, vectors, capsys, start="1e3"):
    raw = write_raw(tmp_path / "noise.raw", vectors)
    argv = [str(raw), "--netlist", str(NETLIST), "--instance", "xopen", "--cell", "ota", "--from-hz", start]
    code = noise.main(argv)
    captured = capsys.readouterr()
    return code, captured


def figures(tmp_path, vectors, capsys, start="1e3"):
    code, captured = run(tmp_path, vectors, capsys, start)
    assert code == 0, captured.err
    return {name: float(value) for name, _, value in
            (line.partition(" = ") for line in captured.out.splitlines())}


def fails(tmp_path, vectors, capsys, words):
    code, captured = run(tmp_path, vectors, capsys)
    assert code != 0
    assert captured.out == ""
    assert words in captured.err, captured.err


def test_known_spectra(tmp_path, capsys):
    result = figures(tmp_path, spectra(), capsys)
    span = FREQUENCY[-1] - FREQUENCY[0]
    m1 = WEIGHT * WHITE_M1 * span
    m3 = WEIGHT * FLICKER_M3 * math.log(1e4)
    rest = WEIGHT * WHITE_REST * span
    assert result["ota_m1_m2_uv"] == pytest.approx(1e6 * m1 ** 0.5, rel=2e-3)
    assert result["ota_m3_m4_uv"] == pytest.approx(1e6 * m3 ** 0.5, rel=1e-6)
    assert result["ota_rest_uv"] == pytest.approx(1e6 * rest ** 0.5, rel=2e-3)
    assert result["ota_m15_m16_uv"] == 0
    assert result["ota_uv"] == pytest.approx(1e6 * (m1 + m3 + rest) ** 0.5, rel=2e-3)
    assert result["ktc_uv"] == pytest.approx(1e6 * (TWO_KT / (BETA * CS)) ** 0.5, rel=1e-5)
    assert result["total_uv"] ** 2 == pytest.approx(result["ota_uv"] ** 2 + result["ktc_uv"] ** 2, rel=1e-5)
    density = (WHITE_M1 + FLICKER_M3 / 1e3 + WHITE_REST) ** 0.5
    assert result["density_first_nv"] == pytest.approx(1e9 * density, rel=1e-5)


def test_start_frequency(tmp_path, capsys):
    result = figures(tmp_path, spectra(), capsys, start="1e4")
    assert result["ota_m3_m4_uv"] == pytest.approx(1e6 * (WEIGHT * FLICKER_M3 * math.log(1e3)) ** 0.5, rel=1e-6)


def test_groups_by_connection():
    cell = noise.read_cell(NETLIST, "ota")
    assert {name: noise.group_of(*cell[name]) for name in cell} == {
        "xm1": "m1_m2", "xm15": "m15_m16", "x0": "m3_m4", "xm7": "m7_m10", "xr1": "r1_r2",
        "xr3": "rest", "rfloat0": "rest", "cw0": "rest"}
    assert noise.group_of("sg13_lv_nmos", ["a", "c", "vss", "vss"]) == "m3_m4"
    assert noise.group_of("sg13_lv_nmos", ["vss", "c", "b", "vss"]) == "m3_m4"
    assert noise.group_of("sg13_lv_pmos", ["vdd", "vrep", "b", "vdd"]) == "m15_m16"
    assert noise.group_of("sg13_lv_nmos", ["m7", "a", "vss", "vss"]) == "rest"


def test_missing_raw(tmp_path, capsys):
    code = noise.main([str(tmp_path / "absent.raw"), "--netlist", str(NETLIST), "--instance", "xopen",
                       "--cell", "ota", "--from-hz", "1e3"])
    assert code != 0
    assert "does not exist" in capsys.readouterr().err


def test_truncated_raw(tmp_path, capsys):
    raw = write_raw(tmp_path / "noise.raw", spectra())
    raw.write_bytes(raw.read_bytes()[:-8])
    code = noise.main([str(raw), "--netlist", str(NETLIST), "--instance", "xopen", "--cell", "ota",
                       "--from-hz", "1e3"])
    assert code != 0
    assert "bytes" in capsys.readouterr().err


def test_text_instead_of_raw(tmp_path, capsys):
    raw = tmp_path / "noise.raw"
    raw.write_text("frequency inoise_spectrum\n1e3 1e-14\n")
    code = noise.main([str(raw), "--netlist", str(NETLIST), "--instance", "xopen", "--cell", "ota",
                       "--from-hz", "1e3"])
    assert code != 0
    assert "not a binary ngspice raw file" in capsys.readouterr().err


def test_missing_weight(tmp_path, capsys):
    vectors = spectra()
    del vectors["weight"]
    fails(tmp_path, vectors, capsys, "0 vectors named weight")


def test_not_a_number(tmp_path, capsys):
    vectors = spectra()
    vectors["weight"] = np.where(FREQUENCY > 1e5, np.nan, WEIGHT)
    fails(tmp_path, vectors, capsys, "not finite")


def test_devices_short_of_total(tmp_path, capsys):
    vectors = spectra()
    vectors["onoise_spectrum"] = 2 * vectors["onoise_spectrum"]
    fails(tmp_path, vectors, capsys, "does not add up")


def test_instance_absent(tmp_path, capsys):
    vectors = {name.replace(".xopen.", ".xother."): value for name, value in spectra().items()}
    fails(tmp_path, vectors, capsys, "no noise vector of instance xopen")


def test_device_not_in_cell(tmp_path, capsys):
    vectors = {name.replace(".xm1.", ".xm99."): value for name, value in spectra().items()}
    fails(tmp_path, vectors, capsys, "xm99")


def test_cell_absent():
    with pytest.raises(MeasureError, match="no subcircuit latch"):
        noise.read_cell(NETLIST, "latch")


def test_negative_beta(tmp_path, capsys):
    vectors = spectra()
    vectors["beta"] = -BETA
    fails(tmp_path, vectors, capsys, "must be positive")
