import pytest

from eista import drift

AC_TEMP = """\
signoff sim signoff/eista.toml ac --corner typ
ac typ refsel=0.0 temp=-40.0: f0_hz=1.1711e+06, q=0.70782
ac typ refsel=0.0 temp=27.0: f0_hz=9.7293e+05, q=0.70759
ac typ refsel=1.0 temp=-40.0: f0_hz=9.6583e+05, q=0.70808
ac typ refsel=1.0 temp=27.0: the measure f0_hz found nothing; see build/signoff/run.log
row f0_untrimmed_typ, missed on the schematic: 1171126 Hz (at least 850000, at most 1150000) at typ temp=-40.0
"""

AC_VDD = """\
ac typ refsel=0.0 vdd=3.3: f0_hz=9.7293e+05
ac typ refsel=0.0 vdd=3.6: f0_hz=9.8696e+05
ac typ refsel=1.0 vdd=3.3: f0_hz=9.6012e+05
ac typ refsel=1.0 vdd=3.6: f0_hz=9.7309e+05
"""

MODEL_TEMP = """\
model typ temp=-40.0: f0_model_hz=1.1716e+06, f0_sim_hz=1.1711e+06, f0_error_pct=0.0417
model typ temp=27.0: f0_model_hz=9.7065e+05, f0_sim_hz=9.7293e+05, f0_error_pct=0.2345
"""

MODEL_VDD = """\
model typ vdd=3.3: f0_model_hz=9.7065e+05, f0_sim_hz=9.7293e+05, f0_error_pct=0.2345
model typ vdd=3.6: f0_model_hz=9.8444e+05, f0_sim_hz=9.9e+05, f0_error_pct=0.2563
"""


def rows(tmp_path):
    logs = {}
    for name, text in (("ac_temp", AC_TEMP), ("ac_vdd", AC_VDD), ("model_temp", MODEL_TEMP), ("model_vdd", MODEL_VDD)):
        logs[name] = tmp_path / f"{name}.log"
        logs[name].write_text(text)
    ac = {"temp": drift.read_runs(logs["ac_temp"], "ac"), "vdd": drift.read_runs(logs["ac_vdd"], "ac")}
    model = {"temp": drift.read_runs(logs["model_temp"], "model"), "vdd": drift.read_runs(logs["model_vdd"], "model")}
    return drift.drift_rows(ac, model, [0, 1], [-40.0, 27.0], [3.3, 3.6], 27.0, 3.3)


def test_changes_against_the_nominal_point(tmp_path):
    text = [row.text() for row in rows(tmp_path)]
    assert text[0] == "refsel=0 temp -40 3.3 1.1711e+06 +20.37 1.1716e+06 0.0417"
    assert text[1] == "refsel=0 temp 27 3.3 9.7293e+05 +0.00 9.7065e+05 0.2345"
    assert text[6] == "refsel=1 vdd 27 3.3 9.6012e+05 +0.00 - -"
    assert text[7] == "refsel=1 vdd 27 3.6 9.7309e+05 +1.35 - -"


def test_a_failed_run_fails_its_row_and_the_rows_that_refer_to_it(tmp_path):
    text = [row.text() for row in rows(tmp_path)]
    assert text[5].startswith("refsel=1 temp 27 3.3 failed: ac at refsel=1 temp=27: the measure f0_hz found nothing")
    assert text[4].startswith("refsel=1 temp -40 3.3 failed: no f0 at 27 to compare with")


def test_the_model_bench_must_see_the_same_filter(tmp_path):
    assert "the model bench's filter gives 9.9e+05 Hz" in rows(tmp_path)[3].text()


def test_summary_names_failures_and_the_largest_change(tmp_path):
    all_rows = rows(tmp_path)
    assert drift.summary(all_rows, 1) == "# largest change, refsel=1: none, 2 rows failed"
    good = [row for row in all_rows if row.mode == 0 and not row.errors]
    assert drift.summary(good, 0) == "# largest change, refsel=0: +20.37% at -40 C over temperature, +0.00% at 3.3 V over supply"


def test_missing_logs_fail_every_row(tmp_path):
    status = drift.main(["--ac-temp", str(tmp_path / "none"), "--ac-vdd", str(tmp_path / "none"),
                         "--model-temp", str(tmp_path / "none"), "--model-vdd", str(tmp_path / "none"),
                         "--temps=-40,27", "--supplies", "3.3"])
    assert status == 1


def summary_rows(temp_changes, vdd_changes):
    rows = []
    for sweep, changes in (("temp", temp_changes), ("vdd", vdd_changes)):
        for point, change in changes:
            row = drift.Row(1, sweep, point if sweep == "temp" else 27.0, point if sweep == "vdd" else 3.3)
            row.f0_hz, row.change_pct = 1e6 * (1 + change / 100), change
            rows.append(row)
    return rows


@pytest.mark.parametrize("order", [1, -1])
def test_summary_takes_the_largest_change_either_way(order):
    temps = [(-40.0, 1.5), (27.0, 0.0), (85.0, -2.25)][::order]
    supplies = [(3.0, -0.8), (3.3, 0.0), (3.6, 1.35)][::order]
    assert drift.summary(summary_rows(temps, supplies), 1) == \
        "# largest change, refsel=1: -2.25% at 85 C over temperature, +1.35% at 3.6 V over supply"


@pytest.mark.parametrize("order", [1, -1])
def test_summary_keeps_the_sign_of_the_largest_change_either_way(order):
    temps = [(-40.0, 3.0), (85.0, -1.0)][::order]
    supplies = [(3.0, -2.7), (3.6, 2.6)][::order]
    assert drift.summary(summary_rows(temps, supplies), 1) == \
        "# largest change, refsel=1: +3.00% at -40 C over temperature, -2.70% at 3.0 V over supply"
