import pytest

import bench_runs


def test_figures_split_by_their_cell_lines():
    text = "CELL a\nduty_pct = 52\nx = 1\nCELL b\nduty_pct = 48\nnoise line\nduty_pct = 47\n"
    assert bench_runs.by_cell(text) == {"a": {"duty_pct": [52.0], "x": [1.0]}, "b": {"duty_pct": [48.0, 47.0]}}


@pytest.mark.parametrize("text", ["duty_pct = 52\nCELL a\n", "CELL a\nCELL a\n", "CELL\nduty_pct = 52\n", "CELL a b\n"])
def test_a_figure_ahead_of_every_cell_a_repeated_or_a_garbled_cell_line_fails(text):
    with pytest.raises(ValueError):
        bench_runs.by_cell(text)
