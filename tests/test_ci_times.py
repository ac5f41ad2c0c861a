"""studies/ci_times.py: its reading, its grouping by check, bench and fault, and its wrappers against a second measure."""

import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

from cases import ci_logs

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "studies"))
import ci_times  # noqa: E402


@pytest.fixture
def run(tmp_path):
    out = ci_logs.run_folder(tmp_path)
    (tmp_path / "run.tsv").write_text(ci_logs.log(out))
    return tmp_path / "run.tsv", out


# Reading

def test_a_log_reads_every_record(run):
    records = ci_times.read(run[0])
    assert len(records) == 12
    assert records[1]["tool"] == "stdbuf" and records[1]["user"] == 38.0 and records[1]["depth"] == "0"


@pytest.mark.parametrize("garbled, says", [
    ("0\t/x\tbash\tjob\t1.0\t2.0\t3.0\n", "7 fields where 9"),
    ("0\t/x\tbash\tjob\t1.0\t2.0\tfast\t0.1\t0\n", "not a number"),
    ("0\t/x\tbash\tjob\t1.0\t\t3.0\t0.1\t0\n", "not a number"),
    ("0\t/x\tbash\tjob\t1.0\t2.0\t-3.0\t0.1\t0\n", "negative or not finite"),
    ("0\t/x\tbash\tjob\t1.0\tnan\t3.0\t0.1\t0\n", "negative or not finite"),
    ("", "no record"),
])
def test_a_short_garbled_or_empty_log_fails(tmp_path, garbled, says):
    path = tmp_path / "run.tsv"
    path.write_text(garbled)
    with pytest.raises(ci_times.TimesError, match=says):
        ci_times.read(path)


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(ci_times.TimesError, match="no such log"):
        ci_times.read(tmp_path / "absent.tsv")


# Grouping

def test_each_record_counts_under_its_check_bench_or_fault(run):
    log, out = run
    rows = {(check, part): (runs, core) for check, part, runs, core, *_ in ci_times.table(log, out)}
    assert rows["signoff run", ""] == (1, 520.0)
    assert rows["spec", "m2c"] == (2, pytest.approx(87.0))
    # The nested ngspice of the bias bench lies inside its bash and counts once
    assert rows["spec", "bias"] == (1, pytest.approx(29.0))
    assert rows["logic", ""] == (2, pytest.approx(4.5))
    assert rows["arcs", ""] == (1, pytest.approx(5.0))
    assert rows["faults", "tail_cut"] == (2, pytest.approx(17.0))
    assert rows["faults", "clean copies"] == (1, pytest.approx(3.5))
    assert rows["drc", ""] == (1, pytest.approx(52.0))
    assert ("other", "") not in rows and len(rows) == 8


def test_a_place_outside_the_run_and_every_copy_is_other(run):
    _, out = run
    record = {"place": "/tmp/elsewhere", "tool": "bash", "job": "x"}
    assert ci_times.step(record, out, ci_times.copies(out)) == ("other", "/tmp/elsewhere")


def test_a_log_without_one_whole_run_fails(run):
    log, out = run
    lines = log.read_text().splitlines(keepends=True)
    log.write_text("".join(lines[1:]))
    with pytest.raises(ci_times.TimesError, match="0 whole runs"):
        ci_times.table(log, out)
    log.write_text(lines[0] + "".join(lines))
    with pytest.raises(ci_times.TimesError, match="2 whole runs"):
        ci_times.table(log, out)


def test_the_span_runs_from_the_first_start_to_the_last_end_in_either_order():
    records = [{"start": 10.0, "wall": 5.0}, {"start": 12.0, "wall": 1.0}, {"start": 11.0, "wall": 9.0}]
    assert ci_times.span(records) == 10.0
    assert ci_times.span(records[::-1]) == 10.0
    with pytest.raises(ci_times.TimesError):
        ci_times.span([])


def test_the_report_gives_each_checks_wall_time(run, tmp_path):
    _, out = run
    assert ci_times.check_seconds(out) == {"spec": 300.0, "drc": 40.0}
    (out / "report.json").write_text('{"checks": {"spec": {}}}')
    with pytest.raises(ci_times.TimesError, match="no seconds"):
        ci_times.check_seconds(out)
    with pytest.raises(ci_times.TimesError, match="no report"):
        ci_times.check_seconds(tmp_path / "absent")


# The wrappers against a second measure

def test_a_wrapped_tool_logs_the_processor_time_that_its_parent_sees(tmp_path):
    """The wrapper's user and system seconds of a busy tool agree with the children's times that os.times gives."""
    ci_times.shims(tmp_path / "shims")
    log = tmp_path / "run.tsv"
    environment = os.environ | {"CI_TIMES_LOG": str(log), "CI_TIMES_DEPTH": "0"}
    busy = "i=0; while [ $i -lt 400000 ]; do i=$((i + 1)); done"
    before, started = os.times(), time.monotonic()
    subprocess.run([str(tmp_path / "shims" / "tools" / "bash"), "-c", busy], env=environment, check=True)
    after, wall = os.times(), time.monotonic() - started
    (record,) = ci_times.read(log)
    children = after.children_user + after.children_system - before.children_user - before.children_system
    assert children > 0.5, "the busy loop was too short to compare"
    assert record["user"] + record["system"] == pytest.approx(children, rel=0.2, abs=0.05)
    assert record["wall"] == pytest.approx(wall, rel=0.2, abs=0.1)
    assert record["depth"] == "0" and record["tool"] == "bash" and record["code"] == "0"


def test_the_signoff_wrapper_logs_one_whole_run_of_its_subcommand(tmp_path):
    bin_folder = ci_times.shims(tmp_path / "shims")
    done = subprocess.run([str(bin_folder / "signoff"), "validate", "signoff/eph.toml"], cwd=Path(__file__).resolve().parent.parent,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    (record,) = ci_times.read(tmp_path / "shims" / "validate.tsv")
    assert (record["depth"], record["tool"], record["job"], record["code"]) == ("whole", "signoff", "validate", "0")
