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
