"""Rows of the loop before trim"""

import pytest
from script_module import load_script


def untrimmed_bench():
    return load_script("benches/untrimmed.py", "untrimmed_bench")


def fake_loops(monkeypatch, bench, code0, code15, margins):
    """Bandwidth and margin tables by N in place of the model's loops."""
    monkeypatch.setattr(bench.model, "search_band", lambda parameters, divide: divide - 6)
    monkeypatch.setattr(bench.model, "bandwidth_hz",
                        lambda parameters, band, code, divide: (code0 if code == 0 else code15)[divide])
    monkeypatch.setattr(bench.model, "phase_margin_deg",
                        lambda parameters, band, code, divide: margins[divide] + code)


@pytest.mark.parametrize("reverse", [False, True])
def test_untrimmed_rows_take_the_worst_n_in_either_order(monkeypatch, reverse):
    print(f"untrimmed bench: rows before trim, worst N {'last' if reverse else 'first'}")
    bench = untrimmed_bench()
    divides = list(range(6, 13))
    order = divides[::-1] if reverse else divides
    code0 = {divide: (4.0 + rank) * 1e6 for rank, divide in enumerate(order)}
    code15 = {divide: (30.0 - rank) * 1e6 for rank, divide in enumerate(order)}
    margins = {divide: 70.0 - rank for rank, divide in enumerate(order)}
    fake_loops(monkeypatch, bench, code0, code15, margins)
    slowest, fastest, margin = bench.untrimmed_rows(None)
    assert slowest == pytest.approx(10e6)
    assert fastest == pytest.approx(24e6)
    assert margin == pytest.approx(64.0)


def test_untrimmed_rows_refuse_a_missing_n(monkeypatch):
    print("model bench: rows before trim with a loop missing")
    bench = untrimmed_bench()
    code0 = {divide: 5e6 for divide in range(6, 12)}
    fake_loops(monkeypatch, bench, code0, code0, {divide: 60.0 for divide in range(6, 13)})
    with pytest.raises(KeyError):
        bench.untrimmed_rows(None)
