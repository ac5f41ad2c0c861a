import pytest

from cases import signoff_runs
from char import measured


def test_rows_and_their_span(tmp_path):
    _, folder = signoff_runs.write(tmp_path)
    run = measured.load(folder)
    least, greatest = measured.span(run.rows["c2m_skew"])
    assert (least.where, least.value, greatest.where, greatest.value) == ("tt", 12.5, "ss", 21.0)


def test_span_in_both_orders():
    first, second = measured.Value("tt", 3.0), measured.Value("ss", 7.0)
    assert measured.span([first, second]) == measured.span([second, first]) == (first, second)


def test_a_value_just_past_each_limit_is_missed():
    row = {"min": 200, "max": 450}
    assert measured.met([measured.Value("tt", 200.0), measured.Value("ss", 450.0)], row)
    assert not measured.met([measured.Value("tt", 199.99)], row)
    assert not measured.met([measured.Value("tt", 450.01)], row)


def test_the_run_must_have_read_the_present_cell(tmp_path):
    root, folder = signoff_runs.write(tmp_path)
    run = measured.load(folder)
    measured.check_cell(run, "eph_c2m_x1", root)
    (root / "build" / "gds" / "eph_c2m_x1.gds").write_bytes(b"another layout")
    with pytest.raises(measured.MeasuredError, match="did not read the present build/gds/eph_c2m_x1.gds"):
        measured.check_cell(run, "eph_c2m_x1", root)


def test_bench_figures_by_point(tmp_path):
    logs = {"c2m/tt": "skew_ps = 12.5\ntail_min_v = 0.31\n", "c2m/ss_temp_-55_vdd_1.08": "tail_min_v = 0.27\n"}
    _, folder = signoff_runs.write(tmp_path, logs=logs)
    found = measured.bench_figure(measured.load(folder), "c2m", "tail_min_v")
    assert sorted((one.where, one.value) for one in found) == [("ss temp=-55 vdd=1.08", 0.27), ("tt", 0.31)]


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(measured.MeasuredError, match="run signoff"):
        measured.load(tmp_path / "nothing")


def test_a_garbled_report_fails(tmp_path):
    _, folder = signoff_runs.write(tmp_path, report="{not json")
    with pytest.raises(measured.MeasuredError, match="cannot be read"):
        measured.load(folder)


def test_a_garbled_value_fails(tmp_path):
    _, folder = signoff_runs.write(tmp_path, values="row,where,value,unit,netlist\nc2m_skew,tt,nan,ps,layout\n")
    with pytest.raises(measured.MeasuredError, match="not finite"):
        measured.load(folder)


@pytest.mark.parametrize("text, says", [("tail_min_v = 0.31\ntail_min_v = 0.30\n", "2 times"), ("skew_ps = 12.5\n", "0 times"),
                                         ("tail_min_v = low\n", "not a number")])
def test_a_bench_figure_printed_twice_never_or_garbled_fails(tmp_path, text, says):
    _, folder = signoff_runs.write(tmp_path, logs={"c2m/tt": text})
    with pytest.raises(measured.MeasuredError, match=says):
        measured.bench_figure(measured.load(folder), "c2m", "tail_min_v")


# Rows whose bench measures several cells

DUTY = {"name": "m2c_duty", "figure": "m2c.duty_pct", "cell": "eph_m2c_x1"}
TWO_CELLS = "row,where,value,unit,netlist\nm2c_duty,tt,52.4,%,layout\nm2c_duty,tt,52.5,%,layout\nm2c_duty,ss,48.4,%,layout\nm2c_duty,ss,47.7,%,layout\n"


def split_logs(tt_x2="duty_pct = 52.5\n"):
    return {"m2c/tt": "CELL eph_m2c_x1\nduty_pct = 52.4\nCELL eph_m2c_x2\n" + tt_x2,
            "m2c/ss": "CELL eph_m2c_x1\nduty_pct = 48.4\nCELL eph_m2c_x2\nduty_pct = 47.7\n"}


def test_each_cell_takes_its_own_values_of_a_shared_bench(tmp_path):
    _, folder = signoff_runs.write(tmp_path, values=TWO_CELLS, logs=split_logs())
    run = measured.load(folder)
    for cell, expected in (("eph_m2c_x1", [("tt", 52.4), ("ss", 48.4)]), ("eph_m2c_x2", [("tt", 52.5), ("ss", 47.7)])):
        assert [(one.where, one.value) for one in measured.row_values(run, DUTY, cell)] == expected
    assert measured.row_values(run, DUTY, "eph_c2m_x1") == []


def test_a_bench_of_one_cell_gives_the_row_to_its_own_cell(tmp_path):
    _, folder = signoff_runs.write(tmp_path, logs={"c2m/tt": "skew_ps = 12.5\n"})
    run = measured.load(folder)
    skew = {"name": "c2m_skew", "figure": "c2m.skew_ps", "cell": "eph_c2m_x1"}
    assert [one.value for one in measured.row_values(run, skew, "eph_c2m_x1")] == [12.5, 21.0]
    assert measured.row_values(run, skew, "eph_m2c_x1") == []


@pytest.mark.parametrize("tt_x2, says", [("", "prints 1 values of duty_pct under its cells, and values.csv holds 2"),
                                          ("duty_pct = 52.5\nduty_pct = 52.6\n", "prints 3 values"),
                                          ("duty_pct = high\n", "not a number")])
def test_a_cell_with_a_missing_an_extra_or_a_garbled_value_fails(tmp_path, tt_x2, says):
    _, folder = signoff_runs.write(tmp_path, values=TWO_CELLS, logs=split_logs(tt_x2))
    with pytest.raises(measured.MeasuredError, match=says):
        measured.row_values(measured.load(folder), DUTY, "eph_m2c_x1")


@pytest.mark.parametrize("tt, says", [("duty_pct = 52.4\nCELL eph_m2c_x1\nCELL eph_m2c_x2\nduty_pct = 52.5\n", "ahead of its first CELL"),
                                      ("CELL eph_m2c_x1\nduty_pct = 52.4\nCELL eph_m2c_x1\nduty_pct = 52.5\n", "repeated"),
                                      ("CELL\nduty_pct = 52.4\nCELL eph_m2c_x2\nduty_pct = 52.5\n", "garbled")])
def test_a_garbled_or_repeated_cell_line_fails(tmp_path, tt, says):
    _, folder = signoff_runs.write(tmp_path, values=TWO_CELLS, logs={**split_logs(), "m2c/tt": tt})
    with pytest.raises(measured.MeasuredError, match=says):
        measured.row_values(measured.load(folder), DUTY, "eph_m2c_x1")


def test_a_point_without_a_log_of_its_cells_fails(tmp_path):
    logs = split_logs()
    del logs["m2c/ss"]
    _, folder = signoff_runs.write(tmp_path, values=TWO_CELLS, logs=logs)
    with pytest.raises(measured.MeasuredError, match="values at ss, where the m2c bench left no log of its cells"):
        measured.row_values(measured.load(folder), DUTY, "eph_m2c_x1")
