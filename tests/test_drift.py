import pytest

from eista import drift

# f0 of bench ac, by sweep, refsel and point; None for a run whose measure failed
AC = {"temp": {(0, -40.0): 1.1711e6, (0, 27.0): 9.7293e5, (1, -40.0): 9.6583e5, (1, 27.0): None},
      "vdd": {(0, 3.3): 9.7293e5, (0, 3.6): 9.8696e5, (1, 3.3): 9.6012e5, (1, 3.6): 9.7309e5}}

# f0_model_hz, f0_sim_hz, f0_error_pct, trim_code_model, f0_one_trim_model_hz, f0_one_trim_sim_hz
MODEL = {"temp": {(0, -40.0): (1.1716e6, 1.1711e6, 0.0417, 68, 1.2054e6, 1.2106e6),
                  (0, 27.0): (9.7065e5, 9.7293e5, 0.2345, 68, 9.9744e5, 1.00458e6),
                  (1, -40.0): (9.5769e5, 9.6583e5, 0.8428, 70, 1.0060e6, 1.0127e6),
                  (1, 27.0): (9.5171e5, 9.5893e5, 0.7527, 70, 9.9957e5, 1.0068e6)},
         "vdd": {(0, 3.3): (9.7065e5, 9.7293e5, 0.2345, 68, 9.9744e5, 1.00458e6),
                 (0, 3.6): (9.8444e5, 9.9e5, 0.2563, 68, 1.0116e6, 1.0188e6),
                 (1, 3.3): (9.5171e5, 9.6012e5, 0.8759, 70, 9.9957e5, 1.0068e6),
                 (1, 3.6): (9.6100e5, 9.7309e5, 1.2424, 70, 1.0090e6, 1.0210e6)}}


def write_runs(base, bench, sweep, runs, figures):
    """The --out folder of one signoff sim and its output, as signoff leaves them."""
    output = []
    for (mode, point), values in runs.items():
        folder = base / "spec" / bench / f"typ_refsel_{mode:.1f}_{sweep}_{point:.1f}"
        folder.mkdir(parents=True)
        log = folder / ("run.log" if bench == "ac" else "command.log")
        if values is None:
            log.write_text("Error: measure f0_hz failed\n")
            output.append(f"{bench} typ refsel={mode:.1f} {sweep}={point:.1f}: the measure f0_hz found nothing; see {log}")
            continue
        values = values if isinstance(values, tuple) else (values,)
        log.write_text("".join(f"{name}               = {value:.6e}\n" for name, value in zip(figures, values)))
        shown = ", ".join(f"{name}={value:.5g}" for name, value in list(zip(figures, values))[:2])
        output.append(f"{bench} typ refsel={mode:.1f} {sweep}={point:.1f}: {shown}" + (" and 4 more" if len(values) > 2 else ""))
    base.with_name(base.name + ".log").write_text("signoff sim\n" + "\n".join(output) + "\n")
    return base


def folders(tmp_path):
    names = {}
    for sweep in ("temp", "vdd"):
        names[f"ac_{sweep}"] = write_runs(tmp_path / f"ac_{sweep}", "ac", sweep, AC[sweep], ["f0_hz"])
        names[f"model_{sweep}"] = write_runs(tmp_path / f"model_{sweep}", "model_drift", sweep, MODEL[sweep],
                                             ["f0_model_hz", "f0_sim_hz", "f0_error_pct", "trim_code_model",
                                              "f0_one_trim_model_hz", "f0_one_trim_sim_hz"])
    return names


def rows(tmp_path):
    names = folders(tmp_path)
    ac = {sweep: drift.read_runs(names[f"ac_{sweep}"], "ac") for sweep in ("temp", "vdd")}
    model = {sweep: drift.read_runs(names[f"model_{sweep}"], "model_drift") for sweep in ("temp", "vdd")}
    return drift.drift_rows(ac, model, [0, 1], [-40.0, 27.0], [3.3, 3.6], 27.0, 3.3)


def test_changes_against_the_nominal_point(tmp_path):
    text = [row.text() for row in rows(tmp_path)]
    assert text[0] == "refsel=0 temp -40 3.3 1.1711e+06 +20.37 1.1716e+06 0.0417 68 +20.54 +21.06"
    assert text[1] == "refsel=0 temp 27 3.3 9.7293e+05 +0.00 9.7065e+05 0.2345 68 -0.26 +0.46"
    assert text[6] == "refsel=1 vdd 27 3.3 9.6012e+05 +0.00 9.5171e+05 0.8759 70 -0.04 +0.68"
    assert text[7] == "refsel=1 vdd 27 3.6 9.7309e+05 +1.35 9.61e+05 1.2424 70 +0.90 +2.10"


def test_a_failed_run_fails_its_row_and_the_rows_that_refer_to_it(tmp_path):
    text = [row.text() for row in rows(tmp_path)]
    assert text[5].startswith("refsel=1 temp 27 3.3 failed: ac at refsel=1 temp=27: the measure f0_hz found nothing")
    assert text[4].startswith("refsel=1 temp -40 3.3 failed: no f0 at 27 to compare with")


def test_the_model_bench_must_see_the_same_filter(tmp_path):
    assert "the model bench's filter gives 9.9e+05 Hz" in rows(tmp_path)[3].text()


def test_figures_come_from_the_runs_own_logs(tmp_path):
    runs = drift.read_runs(folders(tmp_path)["model_vdd"], "model_drift")
    # the output shows two figures and the rest are read from the log
    assert runs[frozenset({("refsel", 1.0), ("vdd", 3.6)})]["f0_one_trim_sim_hz"] == pytest.approx(1.021e6)


def test_a_run_without_its_figure_fails(tmp_path):
    names = folders(tmp_path)
    log = names["model_temp"] / "spec/model_drift/typ_refsel_0.0_temp_-40.0/command.log"
    log.write_text(log.read_text().replace("f0_one_trim_sim_hz", "f0_one_trim_sim_hx"))
    model = {sweep: drift.read_runs(names[f"model_{sweep}"], "model_drift") for sweep in ("temp", "vdd")}
    ac = {sweep: drift.read_runs(names[f"ac_{sweep}"], "ac") for sweep in ("temp", "vdd")}
    text = drift.drift_rows(ac, model, [0], [-40.0, 27.0], [3.3], 27.0, 3.3)[0].text()
    assert "failed: model at refsel=0 temp=-40: no f0_one_trim_sim_hz" in text


def test_summary_names_failures_and_the_largest_change(tmp_path):
    all_rows = rows(tmp_path)
    assert drift.summary(all_rows, 1) == ["# refsel=1: none, 2 rows failed"]
    good = [row for row in all_rows if row.mode == 0 and not row.errors]
    assert drift.summary(good, 0) == [
        "# refsel=0: largest change at code 64 +20.37% at -40 C over temperature, +0.00% at 3.3 V over supply",
        "# refsel=0: largest model error at code 64 0.23% at 27 C; after one trim the model and the filter lie "
        "furthest apart at 27 C (-0.26% against +0.46%)"]


def test_missing_logs_fail_every_row(tmp_path):
    status = drift.main(["--ac-temp", str(tmp_path / "none"), "--ac-vdd", str(tmp_path / "none"),
                         "--model-temp", str(tmp_path / "none"), "--model-vdd", str(tmp_path / "none"),
                         "--temps=-40,27", "--supplies", "3.3"])
    assert status == 1


def summary_rows(temp_changes, vdd_changes):
    """Rows of refsel=1 from (point, change, model error, one-trim f0 of the model and of the filter in Hz)."""
    rows = []
    for sweep, changes in (("temp", temp_changes), ("vdd", vdd_changes)):
        for point, change, error, model, filter in changes:
            row = drift.Row(1, sweep, point if sweep == "temp" else 27.0, point if sweep == "vdd" else 3.3)
            row.f0_hz, row.change_pct = 1e6 * (1 + change / 100), change
            row.model = {"f0_error_pct": error, "f0_one_trim_model_hz": model, "f0_one_trim_sim_hz": filter}
            rows.append(row)
    return rows


@pytest.mark.parametrize("order", [1, -1])
def test_summary_takes_the_largest_change_and_error_either_way(order):
    temps = [(-40.0, 1.5, 0.4, 1.004e6, 1.010e6), (27.0, 0.0, 0.7, 1.0e6, 1.0e6), (85.0, -2.25, 0.2, 0.99e6, 0.991e6)][::order]
    supplies = [(3.0, -0.8, 0.3, 0.995e6, 0.997e6), (3.3, 0.0, 0.7, 1.0e6, 1.0e6), (3.6, 1.35, 0.9, 1.01e6, 1.012e6)][::order]
    assert drift.summary(summary_rows(temps, supplies), 1) == [
        "# refsel=1: largest change at code 64 -2.25% at 85 C over temperature, +1.35% at 3.6 V over supply",
        "# refsel=1: largest model error at code 64 0.90% at 3.6 V; after one trim the model and the filter lie "
        "furthest apart at -40 C (+0.40% against +1.00%)"]


@pytest.mark.parametrize("order", [1, -1])
def test_summary_keeps_the_sign_of_the_largest_change_either_way(order):
    temps = [(-40.0, 3.0, 0.1, 1.0e6, 1.0e6), (85.0, -1.0, 0.1, 1.0e6, 1.0e6)][::order]
    supplies = [(3.0, -2.7, 0.1, 1.0e6, 0.993e6), (3.6, 2.6, 0.1, 1.0e6, 1.006e6)][::order]
    assert drift.summary(summary_rows(temps, supplies), 1)[0] == \
        "# refsel=1: largest change at code 64 +3.00% at -40 C over temperature, -2.70% at 3.0 V over supply"
    assert drift.summary(summary_rows(temps, supplies), 1)[1].endswith("apart at 3.0 V (+0.00% against -0.70%)")
