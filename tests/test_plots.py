import json
import shutil
import struct
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "plots_run"
PLOTS = ("datasheet_temperature.png", "datasheet_untrimmed.png", "datasheet_psrr.png", "datasheet_startup.png")


@pytest.fixture
def run(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    return tmp_path / "case" / "vref"


def plots(folder, out):
    return subprocess.run([sys.executable, str(ROOT / "doc" / "plots.py"), str(folder), "--out", str(out)],
                          capture_output=True, text=True, timeout=120)


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    out = tmp_path_factory.mktemp("plots")
    return out, plots(CASE / "vref", out)


def row(output, parameter):
    lines = output.splitlines()
    start = lines.index(f"   * - {parameter}")
    return [line.removeprefix("     - ") for line in lines[start + 1:start + 9]]


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def test_plots_are_written(written):
    out, result = written
    assert result.returncode == 0, result.stderr
    for name in PLOTS:
        path = out / name
        assert png_size(path) == (600, 400)
        assert 5_000 < path.stat().st_size < 200_000
        assert f".. figure:: {name}" in result.stdout
    assert "sign-off run" in result.stdout
    assert not list(out.glob(".*"))


def test_rows_take_extremes_over_every_run(written):
    output = written[1].stdout

    # lowest at ff_hot, highest at tt at an end code, typical the nominal code at tt
    assert row(output, "PSRR at DC")[1:4] == ["56.04", "84.16", "99.42"]

    # highest at ss_cold, the typical one from tt, not the first run
    assert row(output, "Start-up time to 1% of final")[1:4] == ["39.37", "47.83", "80.61"]

    # typical of the trim bench, median of the tt samples at 1.2 V, the third value of each
    assert row(output, "VREF trimmed")[1:4] == ["447.9", "450.3", "452.2"]
    assert row(output, "Temperature coefficient, trimmed")[1:4] == ["27.5", "57.85", "61"]
    assert row(output, "SLOPE code after trim")[1:4] == ["7", "7", "10"]


def test_rows_name_limit_bench_and_netlist(written):
    cells = row(written[1].stdout, "Supply current")
    assert cells[5:] == ["at most 20 at tt", "supply, 1 run", "extracted core"]


def test_spread_per_corner(written):
    assert row(written[1].stdout, "ss_cold")[:6] == ["2", "478.9", "3.465", "0.7236", "476.4", "481.3"]


def test_missing_curve_fails(run, tmp_path):
    (run / "spec/trim/ss_cold_sample_2/curve.csv").unlink()
    result = plots(run, tmp_path / "out")
    assert result.returncode == 1
    assert "ss_cold_sample_2/curve.csv is missing" in result.stderr
    assert result.stdout == ""


def test_missing_run_fails(run, tmp_path):
    shutil.rmtree(run / "spec/psrr/ss_cold_vdd_1.0")
    result = plots(run, tmp_path / "out")
    assert result.returncode == 1
    assert "ss_cold_vdd_1.0 is missing" in result.stderr
    assert not list((tmp_path / "out").iterdir())


def test_garbled_figure_fails(run, tmp_path):
    log = run / "spec/loops/tt_vdd_1.2/run.log"
    log.write_text(log.read_text().replace("pm_core_deg = 72.36", "pm_core_deg = 72.3x"))
    result = plots(run, tmp_path / "out")
    assert result.returncode == 1
    assert "'72.3x' is not a number" in result.stderr
    assert result.stdout == ""


def test_garbled_waveform_fails(run, tmp_path):
    data = run / "spec/startup/ss_cold_temp_-40_vdd_1.0/startup_nominal.dat"
    lines = data.read_text().splitlines()
    data.write_text("\n".join(lines[:5] + [lines[5].split()[0]] + lines[6:]) + "\n")
    result = plots(run, tmp_path / "out")
    assert result.returncode == 1
    assert "startup_nominal.dat:6: 1 columns, expected 3" in result.stderr


def test_report_of_another_run_fails(run, tmp_path):
    report = json.loads((run / "report.json").read_text())
    report["figures"]["spec.psrr_dc"] = 57.5
    (run / "report.json").write_text(json.dumps(report))
    result = plots(run, tmp_path / "out")
    assert result.returncode == 1
    assert "spec.psrr_dc = 57.5 in report.json is none of" in result.stderr


def test_missing_report_fails(run, tmp_path):
    (run / "report.json").unlink()
    result = plots(run, tmp_path / "out")
    assert result.returncode == 1
    assert "report.json is missing" in result.stderr
