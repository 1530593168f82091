import csv
import io
import subprocess
import sys

import pytest

from vreftrim import command
from vreftrim.procedure import where

from casefiles import CASES

ROOT = CASES.parent.parent
RECORDING = CASES / "replay_tt_sample_1.csv"

# figures printed by the trim bench for the sample that it recorded
BENCH = {"vref_untrimmed_mv": "440.2638", "chord_per_code_mv": "1.7313", "room_per_code_mv": "6.0022",
         "chord_target_mv": "1.9400"}
BENCH_CODES = "program 7 16"


def recorded():
    with open(RECORDING, newline="") as handle:
        return list(csv.DictReader(handle))


def run(*arguments, stdin=""):
    stdout, stderr = io.StringIO(), io.StringIO()
    status = command.main(list(arguments), stdin=io.StringIO(stdin), stdout=stdout, stderr=stderr)
    return status, stdout.getvalue(), stderr.getvalue()


def lines(text):
    return text.splitlines()


def figures(output):
    return {words[1]: words[2] for words in map(str.split, lines(output)) if words[0] == "figure"}


# whole part

def test_replay_of_the_bench_recording():
    result = subprocess.run([sys.executable, "-m", "vreftrim", "--replay", str(RECORDING)], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == command.TRIMMED, result.stderr
    assert result.stderr == ""
    assert lines(result.stdout)[-1] == BENCH_CODES
    assert {name: figures(result.stdout)[name] for name in BENCH} == BENCH


def test_replay_with_the_columns_reordered(tmp_path):
    order = ["vref_mv", "mag", "slope", "vdd", "temp_c"]
    path = tmp_path / "reordered.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, order)
        writer.writeheader()
        writer.writerows(recorded())
    status, output, _ = run("--replay", str(path))
    assert status == command.TRIMMED
    assert lines(output)[-1] == BENCH_CODES


def test_replay_one_reading_at_a_time(tmp_path):
    rows = recorded()
    path = tmp_path / "part.csv"
    path.write_text(",".join(command.COLUMNS) + "\n")
    for row in rows:
        status, output, error = run("--replay", str(path))
        assert status == command.NEEDS_READING, error
        assert output == f"measure {row['temp_c']} {row['vdd']} {row['slope']} {row['mag']}\n"
        with open(path, "a", newline="") as handle:
            csv.DictWriter(handle, command.COLUMNS).writerow(row)
    status, output, _ = run("--replay", str(path))
    assert status == command.TRIMMED
    assert lines(output)[-1] == BENCH_CODES


def test_serve_of_the_bench_recording():
    rows = recorded()
    process = subprocess.Popen([sys.executable, "-m", "vreftrim", "--serve"], cwd=ROOT, text=True,
                               stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.PIPE)
    try:
        for row in rows:
            assert process.stdout.readline() == f"measure {row['temp_c']} {row['vdd']} {row['slope']} {row['mag']}\n"
            process.stdin.write(row["vref_mv"] + "\n")
            process.stdin.flush()
        process.stdin.close()
        rest = process.stdout.read()
        assert process.wait(timeout=60) == command.TRIMMED, process.stderr.read()
    finally:
        if process.poll() is None:
            process.kill()
            process.wait()
    assert lines(rest)[-1] == BENCH_CODES
    assert {name: figures(rest)[name] for name in BENCH} == BENCH
    assert all(line.split()[0] in ("figure", "program") for line in lines(rest))


def test_the_writer_repeats_the_recording(tmp_path):
    replay = command.Replay(RECORDING)
    result = command.trim(replay)
    command.write_readings(tmp_path / "readings.csv", result.log)
    assert (tmp_path / "readings.csv").read_text() == RECORDING.read_text()


# replay refusals

@pytest.mark.parametrize("name, message", [
    ("replay_missing.csv", "row 4, 27 C, 1.2 V, SLOPE 12, MAG 13: the reading is missing"),
    ("replay_garbled.csv", "row 4, 27 C, 1.2 V, SLOPE 12, MAG 13: the reading '475.1l4' is not a number"),
    ("replay_repeated.csv", "row 5, 27 C, 1.2 V, SLOPE 12, MAG 13: the reading 475.914 mV differs from 475.114 mV at row 4"),
    ("replay_out_of_range.csv", "row 4, 27 C, 1.2 V, SLOPE 12, MAG 13: the reading 0.475 mV is outside 300 to 600 mV"),
    ("replay_code_out_of_range.csv", "row 4 (temp_c '27', vdd '1.2', slope '12', mag '33'): MAG code 33 is outside 0 to 31"),
    ("replay_columns.csv", "row 1: the columns are temp,supply,slope,mag,vref, not temp_c,vdd,slope,mag,vref_mv"),
    ("replay_empty.csv", "is empty"),
])
def test_replay_refuses(name, message):
    status, output, error = run("--replay", str(CASES / name))
    assert status == command.BAD_INPUT
    assert output == ""
    assert message in error


def test_replay_refuses_a_missing_file(tmp_path):
    status, output, error = run("--replay", str(tmp_path / "absent.csv"))
    assert status == command.BAD_INPUT
    assert "cannot be read" in error and output == ""


def test_replay_refuses_a_reading_the_procedure_never_took(tmp_path):
    path = tmp_path / "extra.csv"
    path.write_text(RECORDING.read_text() + "27,1.2,9,9,450.0\n")
    status, output, error = run("--replay", str(path))
    assert status == command.BAD_INPUT
    assert "program" not in output
    assert f"row 18, {where(27, 1.2, 9, 9)}: the procedure took no such reading" in error


def test_replay_refuses_a_part_that_cannot_be_trimmed():
    status, output, error = run("--replay", str(CASES / "replay_wrong_chord.csv"))
    assert status == command.REFUSED
    assert output == ""
    assert "cannot be trimmed" in error and "the wrong sign" in error


# replay asking for more

@pytest.mark.parametrize("name, measurement, ordinal", [
    ("replay_header_only.csv", "measure 27 1.2 4 13", 1),
    ("replay_short.csv", "measure 27 1.2 12 13", 2),
])
def test_replay_names_the_next_reading(name, measurement, ordinal):
    status, output, error = run("--replay", str(CASES / name))
    assert status == command.NEEDS_READING
    assert output == measurement + "\n"
    assert f"lacks reading {ordinal} at" in error


# serve refusals

ANSWERS = [row["vref_mv"] for row in recorded()]


@pytest.mark.parametrize("answers, message", [
    (ANSWERS[:2] + [""], "input line 3, 27 C, 1.2 V, SLOPE 12, MAG 13: the reading is missing"),
    (ANSWERS[:2] + ["464,69"], "input line 3, 27 C, 1.2 V, SLOPE 12, MAG 13: the reading '464,69' is not a number"),
    (ANSWERS[:2] + ["nan"], "input line 3, 27 C, 1.2 V, SLOPE 12, MAG 13: the reading 'nan' is not a finite number"),
    (ANSWERS[:2] + ["0.4647"], "input line 3, 27 C, 1.2 V, SLOPE 12, MAG 13: the reading 0.465 mV is outside 300 to 600 mV"),
    (ANSWERS[:3] + ["465.2"], "input line 4, 27 C, 1.2 V, SLOPE 12, MAG 13: the reading 465.200 mV differs from 464.694 mV at input line 3"),
])
def test_serve_refuses(answers, message):
    status, output, error = run("--serve", stdin="".join(answer + "\n" for answer in answers))
    assert status == command.BAD_INPUT
    assert message in error
    assert [line.split()[0] for line in lines(output)] == ["measure"] * len(answers)


def test_serve_refuses_an_input_that_ends():
    status, output, error = run("--serve", stdin="".join(answer + "\n" for answer in ANSWERS[:5]))
    assert status == command.BAD_INPUT
    assert "the input ended before the reading at 85 C, 1.2 V, SLOPE 4, MAG 13" in error
    assert "program" not in output


def test_serve_refuses_a_part_that_cannot_be_trimmed():
    with open(CASES / "replay_wrong_chord.csv", newline="") as handle:
        answers = [row["vref_mv"] for row in csv.DictReader(handle)]
    status, output, error = run("--serve", stdin="\n".join(answers) + "\n")
    assert status == command.REFUSED
    assert "cannot be trimmed" in error
    assert [line.split()[0] for line in lines(output)] == ["measure"] * len(answers)


# usage

def test_one_mode_is_required():
    with pytest.raises(SystemExit) as caught:
        run()
    assert caught.value.code == command.BAD_INPUT
