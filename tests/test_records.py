import csv
import importlib.util
import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
CASES = ROOT / "tests" / "cases"
SPEC = importlib.util.spec_from_file_location("records", ROOT / "tb" / "records.py")
records = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(records)


def samples():
    with open(CASES / "records_samples.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    entries = [{key: float(value) if value else None for key, value in row.items()} for row in rows]
    return [dict(entry, sample=int(entry["sample"])) for entry in entries]


def run_folder(tmp_path, log="records_startup.log", point="ss_cold_temp_-40.0_vdd_1.0_sample_7", exit_status=1):
    folder = tmp_path / "startup"
    spec = folder / "spec" / "startup" / point
    spec.mkdir(parents=True)
    shutil.copy(CASES / log, spec / "run.log")
    shutil.copy(CASES / "records_startup.sp", spec / "run.sp")
    shutil.copy(CASES / "records_sim.log", folder / "sim.log")
    record = {"target": "startup-samples", "command": ["signoff", "sim", "-j", "2"], "bench": "startup", "corner": "ss_cold",
              "config": "signoff/vref.toml", "exit": exit_status,
              "started": "2026-12-25T14:40:00+00:00", "finished": "2026-12-25T14:52:00+00:00"}
    (folder / "record.json").write_text(json.dumps(record))
    return folder


# figures from a log

def test_echoed_figures_are_read():
    values = records.figures((CASES / "records_startup.log").read_text())
    assert values["start_released"] == [1.0]
    assert values["core_ua"] == [pytest.approx(1.14258)]
    assert values["psrr_dc_db"] == [61.5, 58.25]


def test_measure_lines_are_left_out():
    values = records.figures((CASES / "records_startup.log").read_text())
    assert "vref_final" not in values
    assert "s_final" not in values


def test_nan_is_no_value():
    values = records.figures((CASES / "records_startup.log").read_text())
    assert values["start_op_error_pct"] == [None]


def test_garbled_figure_fails():
    with pytest.raises(records.RecordError, match="not a number"):
        records.figures((CASES / "records_garbled.log").read_text())


def test_bench_messages():
    found = records.messages((CASES / "records_startup.log").read_text(), "startup")
    assert found == ["startup: final vref is off the released operating point, no settling time"]


# worst of a table

@pytest.mark.parametrize("order", [1, -1])
def test_worst_settling_time(order):
    found, missing = records.worst(samples()[::order], "settle_us", largest=True)
    assert found["sample"] == 2
    assert found["settle_us"] == 58.9
    assert [entry["sample"] for entry in missing] == [3]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_smallest(order):
    found, _ = records.worst(samples()[::order], "start_released", largest=False)
    assert found["sample"] == 3


@pytest.mark.parametrize("order", [1, -1])
def test_worst_error(order):
    found, _ = records.worst(samples()[::order], "start_op_error_pct", largest=True)
    assert found["start_op_error_pct"] == 0.8


def test_worst_with_no_values():
    found, missing = records.worst([{"settle_us": None}, {"settle_us": None}], "settle_us", largest=True)
    assert found is None
    assert len(missing) == 2


def test_spread_counts_gaps():
    assert records.spread([3.0, 1.0, None]) == "1 to 3, none at 1 of 3"
    assert records.spread([452.24, 452.19]) == "452.19 to 452.24"
    assert records.spread([None]) == "none"
    assert records.spread([2.5]) == "2.5"


# run folders

def test_run_is_read(tmp_path):
    run = records.read_run(run_folder(tmp_path))
    point, = run.points
    assert (point.sample, point.temp, point.vdd) == (7, -40.0, 1.0)
    assert point.values["start_released"] == [1.0]
    assert run.rows["startup"][0] == "missed on the schematic"
    assert run.failed
    assert any("1 of 2 runs failed" in fault for fault in run.faults)
    assert run.misses == [line for line in (CASES / "records_sim.log").read_text().splitlines() if ", missed " in line]
    assert records.netlist_words([run], ["vref_core", "vref_ota_p", "vref_ota_n", "vref_start", "vref_cap"]) == \
        "schematic netlists"


def test_row_of_another_corner_is_excused(tmp_path):
    folder = run_folder(tmp_path)
    output = (folder / "sim.log").read_text().splitlines()
    (folder / "sim.log").write_text("\n".join(line for line in output if "runs failed" not in line) + "\n")
    config = {"spec": [{"name": "startup", "figure": "startup.settle_us", "max": 100, "corners": ["tt"]}]}
    run = records.read_run(folder, config)
    assert run.misses == []
    assert len(run.excused) == 1
    assert not run.failed
    bound = records.read_run(folder, {"spec": [{"name": "startup", "figure": "startup.settle_us", "max": 100}]})
    assert bound.failed


def test_limit_names_the_corners_of_its_row():
    row = {"name": "vref_typical", "min": 441, "max": 459, "corners": ["tt"]}
    assert records.limit_text(row, "ss_hot") == "≥ 441, ≤ 459 (at tt)"
    assert records.limit_text({"name": "psrr_100k_stretch", "min": 20, "stretch": True}, "ss_hot") == "≥ 20 (stretch)"


def test_extracted_core_is_named(tmp_path):
    run = records.read_run(run_folder(tmp_path))
    run.netlists = "Schematic of vref_ota_p, vref_ota_n, vref_start, vref_cap"
    words = records.netlist_words([run], ["vref_core", "vref_ota_p", "vref_ota_n", "vref_start", "vref_cap"])
    assert words == "extracted netlists of vref_core and the schematic netlists of the other cells"


def test_cells_of_several_benches_add_up(tmp_path):
    first = records.read_run(run_folder(tmp_path))
    second = records.read_run(first.folder)
    first.netlists = "Schematic of vref_core"
    second.netlists = "Schematic of vref_ota_p"
    assert records.netlist_words([first, second], ["vref_core", "vref_ota_p"]) == "schematic netlists"


def test_missing_log_fails(tmp_path):
    folder = run_folder(tmp_path)
    next(folder.glob("spec/startup/*/run.log")).unlink()
    with pytest.raises(records.RecordError, match="no log"):
        records.read_run(folder)


def test_missing_record_fails(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "record.json").unlink()
    with pytest.raises(records.RecordError, match="cannot be read"):
        records.read_run(folder)


def test_garbled_record_fails(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "record.json").write_text('{"bench": "startup", "exit": ')
    with pytest.raises(records.RecordError, match="cannot be read"):
        records.read_run(folder)


def test_garbled_log_fails(tmp_path):
    with pytest.raises(records.RecordError, match="not a number"):
        records.read_run(run_folder(tmp_path, log="records_garbled.log"))


def test_clean_exit_without_runs_fails(tmp_path):
    folder = run_folder(tmp_path, exit_status=0)
    shutil.rmtree(folder / "spec")
    with pytest.raises(records.RecordError, match="left no runs"):
        records.read_run(folder)


def test_too_few_samples_fail(tmp_path):
    run = records.read_run(run_folder(tmp_path))
    with pytest.raises(records.RecordError, match="1 samples read, not 40"):
        records.startup_entries([run])


def ramp_entry(sample, vdd, values):
    return {"sample": sample, "vdd": vdd, "messages": [], "op_error_pct": values, "vref_end_mv": [None] * len(values)}


def test_ramp_document_names_the_worst_sample_of_each_case(tmp_path):
    run = records.read_run(run_folder(tmp_path))
    cases = [(10, 3, "1m"), (8, 13, "100u")]
    entries = [ramp_entry(1, 1.05, [0.01, 114.5]), ramp_entry(2, 1.05, [2.3, 0.02]), ramp_entry(3, 1.05, [0.5, None])]
    lines = records.ramp_document({"library": {"cells": ["vref_core"]}, "spec": []}, [run], cases, entries)
    text = "\n".join(lines)
    assert "     - SLOPE 10, MAG 3, 1 ms ramp\n     -  \n     - 2.3 (sample 2)\n     - none" in text
    assert "     - SLOPE 8, MAG 13, 100 us ramp\n     -  \n     - 114.5 (sample 1)\n     - 3" in text
    assert "make slow-ramp-samples``, run on 2026-12-25" in text


def test_ramp_worst_is_the_same_in_either_order(tmp_path):
    run = records.read_run(run_folder(tmp_path))
    entries = [ramp_entry(1, 1.0, [0.4]), ramp_entry(2, 1.0, [96.0])]
    for order in (1, -1):
        lines = records.ramp_document({"library": {"cells": ["vref_core"]}, "spec": []}, [run], [(8, 13, "1m")], entries[::order])
        assert "96 (sample 2)" in "\n".join(lines)


def test_ramp_reruns_are_read_from_the_log(tmp_path):
    run = records.read_run(run_folder(tmp_path))
    log = run.points[0].folder / "command.log"
    log.write_text("op_vref_mv = 449.98\n"
                   "ramp bench: SLOPE 10, MAG 3, 100u ramp stopped at a largest step of 10u, see x.log\n"
                   "ramp bench: SLOPE 10, MAG 3, 100u ramp stopped at a largest step of 3u, see y.log\n")
    assert records.ramp_reruns([run]) == [(7, 1.0, (10, 3, "100u"), "10u"), (7, 1.0, (10, 3, "100u"), "3u")]
    lines = records.ramp_document({"library": {"cells": ["vref_core"]}, "spec": []}, [run], [(10, 3, "100u")],
                                  [ramp_entry(7, 1.0, [0.01])], records.ramp_reruns([run]))
    assert "1 of the 1 ramp transients stopped" in "\n".join(lines)


def test_ramp_entries_refuse_extra_figures(tmp_path):
    run = records.read_run(run_folder(tmp_path))
    run.points[0].values["op_error_pct"] = [0.1, 0.2, 0.3]
    with pytest.raises(records.RecordError, match="printed 3 times, for 2 cases"):
        records.ramp_entries([run], 2)


def test_ramp_entries_need_every_sample(tmp_path):
    run = records.read_run(run_folder(tmp_path))
    run.points[0].values["op_error_pct"] = [0.1]
    with pytest.raises(records.RecordError, match="1 samples read, not 40"):
        records.ramp_entries([run], 1)


# configuration without the shunt

def test_shunt_leaves_the_options():
    text = 'include = "x"\n# rshunt=1e11 in a comment\n[spice]\noptions = "method=gear rshunt=1e11 trtol=1"\n'
    stripped = records.without_shunt(text)
    assert 'options = "method=gear trtol=1"' in stripped
    assert "# rshunt=1e11 in a comment" in stripped


def test_shunt_missing_fails():
    with pytest.raises(records.RecordError, match="found 0"):
        records.without_shunt('[spice]\noptions = "method=gear trtol=1"\n')


def test_configuration_joins_its_includes():
    config = records.configuration("tb/crossings.toml")
    names = [corner["name"] for corner in config["corner"]]
    assert {"tt", "ss_cold", "ff_hot", "ss_hot", "ff_cold"} <= set(names)
    assert any(bench["name"] == "startup" for bench in config["bench"])


# documents

def test_startup_document_names_worst_and_failures(tmp_path):
    run = records.read_run(run_folder(tmp_path))
    entries = [dict(entry, messages=[]) for entry in samples()]
    entries[2]["messages"] = ["startup: injector has not released, no settling time"]
    lines = records.startup_document({"library": {"cells": ["vref_core"]}, "spec": []}, [run], entries)
    text = "\n".join(lines)
    assert "58.9 (sample 2)" in text
    assert "0 (sample 3)" in text
    assert "``startup: injector has not released, no settling time``" in text
    assert "make startup-samples``, run on 2026-12-25" in text


def test_crossings_document_lists_a_failed_run(tmp_path):
    run = records.read_run(run_folder(tmp_path))
    corners = [{"name": "ss_cold", "process": "ss", "res": "wcs", "vdd": 1.0, "temp": -40}]
    lines = records.crossings_document({"library": {"cells": ["vref_core"]}, "spec": []}, corners, [run])
    text = "\n".join(lines)
    assert "     - settle_us" not in text
    assert "     - start_released" in text
    assert "``startup: final vref is off the released operating point, no settling time``" in text


# nominal codes of the startup deck

def test_nominal_deck_stops_after_the_first_code_set():
    text = (CASES / "records_startup_loop.spice").read_text()
    deck = records.nominal_deck(text, "tb/startup.spice")
    lines = deck.splitlines()
    assert lines[0] == text.splitlines()[0]
    assert "while index lt 1" in lines
    assert "while index lt 5" not in deck
    assert "compose slope_codes values 8 0 0 15 15" in lines


def test_deck_of_one_code_set_is_kept():
    text = (CASES / "records_startup_loop.spice").read_text()
    single = "\n".join(line for line in text.splitlines() if "compose" not in line and "index" not in line) + "\n"
    assert records.nominal_deck(single, "tb/startup.spice") == single


@pytest.mark.parametrize("old, new, message", [
    ("while index lt 5", "while index lt 4", "loop of 4"),
    ("compose mag_codes values 13 0 31 0 31\n", "", "found 1, 0 and 1"),
    ("compose slope_codes values 8 0", "compose slope_codes values 0 8", "not the nominal"),
])
def test_nominal_deck_refuses(old, new, message):
    text = (CASES / "records_startup_loop.spice").read_text().replace(old, new)
    with pytest.raises(records.RecordError, match=message):
        records.nominal_deck(text, "tb/startup.spice")
