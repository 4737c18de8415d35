import os
import time

import pytest

from eista import ngspice, view_bench


def test_f0_and_q_of_printed_figures():
    figures = {"f0_sim_hz": 953e3, "gain_low_sim": 0.976, "gain_f0_sim": 0.704}
    f0, q = view_bench.f0_and_q(figures, "sim", "run")
    assert f0 == 953e3
    assert q == pytest.approx(0.704 / 0.976, rel=1e-12)
    # the two gains in the other order give the inverse, not the same Q
    swapped = figures | {"gain_low_sim": 0.704, "gain_f0_sim": 0.976}
    assert view_bench.f0_and_q(swapped, "sim", "run")[1] == pytest.approx(0.976 / 0.704, rel=1e-12)


@pytest.mark.parametrize("name", ["f0_view_hz", "gain_low_view", "gain_f0_view"])
def test_missing_figure_fails(name):
    figures = {"f0_view_hz": 953e3, "gain_low_view": 0.976, "gain_f0_view": 0.704}
    del figures[name]
    with pytest.raises(ngspice.SimulationError, match=name):
        view_bench.f0_and_q(figures, "view", "the view's AC at out")


@pytest.mark.parametrize("change", [{"f0_view_hz": -1.0}, {"gain_low_view": 0.0}, {"gain_f0_view": -0.7}])
def test_garbled_figure_fails(change):
    figures = {"f0_view_hz": 953e3, "gain_low_view": 0.976, "gain_f0_view": 0.704} | change
    with pytest.raises(ngspice.SimulationError):
        view_bench.f0_and_q(figures, "view", "the view's AC at out")


def test_missing_or_stale_osdi_fails(tmp_path):
    source = tmp_path / "eista.va"
    osdi = tmp_path / "eista.osdi"
    source.write_text("module eista; endmodule\n")
    with pytest.raises(ngspice.SimulationError, match="missing"):
        view_bench.compiled_view(osdi, source)
    osdi.write_bytes(b"\0")
    os.utime(osdi, (time.time() - 60, time.time() - 60))
    with pytest.raises(ngspice.SimulationError, match="older"):
        view_bench.compiled_view(osdi, source)
    os.utime(osdi, (time.time() + 60, time.time() + 60))
    assert view_bench.compiled_view(osdi, source) == osdi


def test_bench_without_the_core_fails(bench_without_core):
    done = bench_without_core("eista.view_bench")
    assert done.returncode != 0
    assert "eista_core" in done.stderr
