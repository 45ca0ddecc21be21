# ==============================================================================
# test_crossings.py  Tests of the crossings runner's reading
# ==============================================================================

from pathlib import Path

import pytest

from loader import load


ROOT = Path(__file__).resolve().parents[1]


def script(name):
    """A module of scripts/, loaded by path."""
    return load(f"scripts/{name}.py")


crossings = script("crossings")


# ------------------------------------------------------------------------------
# Answers of signoff sim
# ------------------------------------------------------------------------------

LOOP_MET = """\
loop slow vdd=1.89: cm_error_mv=11.864, unity_gain_hz=4.1501e+08, phase_margin_deg=57.672, unity_gain_mhz=415.01
row stability, met on the schematic: 57.672 deg (at least 55) at slow vdd=1.89
Not a sign-off. Schematic of bias, amplifier, amplifier_wells, sampler, clkgen; runs in /tmp/x/spec
"""

GAIN_MISSED = """\
ota_ac tt: cm_error_mv=10.434, gain_db=41.66
row gain, missed on the schematic: 41.65989 dB (at least 50) at tt
Not a sign-off. Schematic of bias, amplifier; runs in /tmp/x/spec
"""

SETTLE_MISSED = """\
settle fast_rc_high: error_mv=4.5, error_rise_mv=4.5, error_fall_mv=-0.1
row settling, missed on the schematic: 4.5 mV (at most 2) at fast_rc_high
"""

NOT_MEASURED = """\
cm_loop_track tt: cm_error_mv=80.5
row cm_track_stability, not measured: 1 of 1 runs gave no value: at tt
"""

NGSPICE_ERROR = """\
startup slow: ngspice: timestep too small; see /tmp/x/spec/startup/slow/run.log
row startup, not measured: 1 of 1 runs gave no value: at slow, ngspice: timestep too small
"""


def read(text, bench, corner, code, expected):
    return crossings.read_answer(text, bench, corner, code, expected)


def test_met_row_and_figures():
    answer = read(LOOP_MET, "loop", "slow", 0, ["stability"])
    assert answer.failures == []
    assert answer.figures == {"cm_error_mv": 11.864, "unity_gain_hz": 4.1501e8,
                              "phase_margin_deg": 57.672, "unity_gain_mhz": 415.01}
    [row] = answer.rows
    assert (row.name, row.status, row.value, row.unit, row.limit) == \
           ("stability", "met", 57.672, "deg", "at least 55")


def test_missed_rows_are_read_not_failed():
    answer = read(GAIN_MISSED, "ota_ac", "tt", 1, ["gain"])
    assert answer.failures == []
    [row] = answer.rows
    assert (row.status, row.value, row.limit) == ("missed", 41.65989, "at least 50")

    answer = read(SETTLE_MISSED, "settle", "fast_rc_high", 1, ["settling"])
    assert answer.failures == []
    assert answer.rows[0].limit == "at most 2" and answer.rows[0].value == 4.5
    assert answer.figures["error_fall_mv"] == -0.1


def test_row_without_unit():
    text = "logic tt: failures=0\nrow logic_bench, met on the schematic: 0 (at most 0) at tt\n"
    answer = read(text, "logic", "tt", 0, ["logic_bench"])
    assert answer.failures == []
    assert (answer.rows[0].unit, answer.rows[0].limit) == ("", "at most 0")


def test_not_measured_fails():
    answer = read(NOT_MEASURED, "cm_loop_track", "tt", 1, ["cm_track_stability"])
    assert len(answer.failures) == 1 and "not measured" in answer.failures[0]


def test_ngspice_error_fails():
    answer = read(NGSPICE_ERROR, "startup", "slow", 1, ["startup"])
    assert any("timestep too small" in failure and failure.startswith("startup slow") for failure in answer.failures)
    assert any("row startup not measured" in failure for failure in answer.failures)


def test_missing_and_garbled_answers_fail():
    # no figure line at all
    answer = read("row gain, met on the schematic: 61 dB (at least 50) at tt\n", "ota_ac", "tt", 0, ["gain"])
    assert any("0 figure lines" in failure for failure in answer.failures)

    # row line cut short
    answer = read("ota_ac tt: gain_db=61\nrow gain, met on the schematic: 61 dB\n", "ota_ac", "tt", 0, ["gain"])
    assert any("unreadable row line" in failure for failure in answer.failures)

    # a figure that is no number
    answer = read("ota_ac tt: gain_db=abc\nrow gain, met on the schematic: 61 dB (at least 50) at tt\n",
                  "ota_ac", "tt", 0, ["gain"])
    assert answer.failures

    # the expected row never printed
    answer = read("ota_ac tt: gain_db=61\n", "ota_ac", "tt", 0, ["gain"])
    assert answer.failures == ["row gain not answered"]

    # empty answer
    assert read("", "ota_ac", "tt", 0, ["gain"]).failures


def test_figures_at_another_corner_fail():
    answer = read(LOOP_MET, "loop", "fast", 0, ["stability"])
    assert any("asked for fast" in failure for failure in answer.failures)


def test_exit_code_must_agree():
    assert read(LOOP_MET, "loop", "slow", 1, ["stability"]).failures == \
           ["signoff sim exit code 1 with no missed row"]
    assert read(GAIN_MISSED, "ota_ac", "tt", 0, ["gain"]).failures == \
           ["signoff sim exit code 0 with a missed row"]
    assert read(LOOP_MET, "loop", "slow", 2, ["stability"]).failures == ["signoff sim exit code 2"]


def test_other_benches_lines_are_ignored():
    text = "cm_loop slow vdd=1.89: phase_margin_deg=82.2\n" + LOOP_MET
    answer = read(text, "loop", "slow", 0, ["stability"])
    assert answer.failures == [] and answer.figures["phase_margin_deg"] == 57.672


# ------------------------------------------------------------------------------
# Printed line
# ------------------------------------------------------------------------------

def configuration():
    return crossings.Configuration({}, {"ota_ac", "loop"}, {"gain": "ota_ac.gain_db",
                                                             "stability": "loop.phase_margin_deg"})


def result(text, bench, corner, code, rows):
    crossing = crossings.Crossing("probe", crossings.MAIN, corner, (), (bench,))
    job = crossings.Job(crossing, bench, crossings.MAIN, ROOT / "build" / "probe" / bench)
    answer = read(text, bench, corner, code, rows)
    return crossings.Result(job, answer, job.folder / "signoff.log")


def test_line_marks_missed_plainly():
    text = crossings.line(result(GAIN_MISSED, "ota_ac", "tt", 1, ["gain"]), configuration())
    assert "gain_db = 41.6599 dB (at least 50, row gain) MISSED on the schematic" in text
    assert "cm_error_mv=10.434" in text and "gain_db=" not in text


def test_line_of_a_met_row_and_a_failure():
    text = crossings.line(result(LOOP_MET, "loop", "slow", 0, ["stability"]), configuration())
    assert "phase_margin_deg = 57.672 deg (at least 55, row stability) met on the schematic" in text
    text = crossings.line(result("", "loop", "slow", 1, ["stability"]), configuration())
    assert "FAILED" in text and "build/probe/loop/signoff.log" in text


# ------------------------------------------------------------------------------
# Configurations
# ------------------------------------------------------------------------------

def test_read_configuration_follows_includes(tmp_path):
    (tmp_path / "limits.toml").write_text(
        '[[corner]]\nname = "slow"\nprocess = "ss"\nvdd = 1.71\ntemp = -40\nres = "high"\ncap = "high"\n'
        '[[spec]]\nname = "gain"\nfigure = "ota_ac.gain_db"\nmin = 50\n')
    (tmp_path / "own.toml").write_text(
        'include = "limits.toml"\n[[corner]]\nname = "slow_rc_low"\nprocess = "ss"\nvdd = 1.71\n'
        'temp = -40\nres = "low"\ncap = "low"\n[[bench]]\nname = "ota_ac"\ndeck = "x.sp"\n')
    read_back = crossings.read_configuration("own.toml", root=tmp_path)
    assert set(read_back.corners) == {"slow", "slow_rc_low"}
    assert read_back.benches == {"ota_ac"} and read_back.rows == {"gain": "ota_ac.gain_db"}

    moved = crossings.Crossing("probe", "own.toml", "slow", ("vdd=1.89",), ())
    assert crossings.conditions(read_back, moved) == ("ss", 1.89, -40.0, "high")
    with pytest.raises(crossings.CrossingError):
        crossings.conditions(read_back, crossings.Crossing("probe", "own.toml", "fast", (), ()))
    with pytest.raises(crossings.CrossingError):
        crossings.conditions(read_back, crossings.Crossing("probe", "own.toml", "slow", ("seed=3",), ()))


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(crossings.CrossingError):
        crossings.read_configuration("none.toml", root=tmp_path)
    (tmp_path / "bad.toml").write_text("include = \n")
    with pytest.raises(crossings.CrossingError):
        crossings.read_configuration("bad.toml", root=tmp_path)


def test_project_crossings_are_the_specification_ranges():
    configurations = {config: crossings.read_configuration(config)
                      for config in (crossings.MAIN, crossings.PASSIVE)}
    found = {crossing.name: crossings.conditions(configurations[crossing.config], crossing)
             for crossing in crossings.CROSSINGS}
    assert found["slow_high_supply"][:3] == ("ss", 1.89, -40.0)
    assert found["fast_low_supply"][:3] == ("ff", 1.71, 85.0)
    assert found["typical_cold"][:3] == ("tt", 1.80, -40.0)
    assert found["typical_hot"][:3] == ("tt", 1.80, 85.0)
    # passives against transistors
    assert found["slow_rc_low"] == ("ss", 1.71, -40.0, "low")
    assert found["fast_rc_high"] == ("ff", 1.89, 85.0, "high")
    assert found["slow"][3] == "high" and found["fast"][3] == "low"

    planned = crossings.jobs(crossings.CROSSINGS, set(), ROOT / "build" / "crossings", configurations)
    assert all(job.config == crossings.PASSIVE for job in planned if job.bench == crossings.TRACK)
    assert planned[0].bench == "startup"


# ------------------------------------------------------------------------------
# Logs of an earlier run
# ------------------------------------------------------------------------------

def test_read_log(tmp_path):
    configurations = {crossings.MAIN: configuration()}
    crossing = crossings.Crossing("probe", crossings.MAIN, "slow", ("vdd=1.89",), ("loop",))
    job = crossings.Job(crossing, "loop", crossings.MAIN, tmp_path / "probe" / "loop")

    # no log
    assert crossings.read_log(job, configurations).answer.failures

    (job.folder / "netlists").mkdir(parents=True)
    (job.folder / "netlists" / "amplifier.spice").write_text("* extracted\n")
    log = job.folder / "signoff.log"
    log.write_text(f"$ {job.text()}\n{LOOP_MET}exit code 0\n")
    answer = crossings.read_log(job, configurations).answer
    assert answer.failures == [] and answer.rows[0].value == 57.672
    assert answer.rows[0].netlist == "extracted core"

    # a log of another command, or one cut before its exit code
    log.write_text(f"$ {job.text().replace('1.89', '1.71')}\n{LOOP_MET}exit code 0\n")
    assert crossings.read_log(job, configurations).answer.failures
    log.write_text(f"$ {job.text()}\n{LOOP_MET}")
    assert crossings.read_log(job, configurations).answer.failures


def test_pattern_names_the_bench_twice():
    crossing = crossings.Crossing("typical_cold", crossings.MAIN, "tt", ("temp=-40",), ("ota_ac",))
    job = crossings.Job(crossing, "ota_ac", crossings.MAIN, ROOT / "build" / "crossings" / "typical_cold" / "ota_ac")
    assert job.text() == ("signoff sim signoff/aloholdr.toml ota_ac --corner tt --at temp=-40 -j 1 "
                          "--out build/crossings/typical_cold/ota_ac")
    assert crossings.pattern(job) == ("signoff sim signoff/aloholdr.toml BENCH --corner tt --at temp=-40 -j 1 "
                                      "--out build/crossings/typical_cold/BENCH")


def test_corner_without_process_fails(tmp_path):
    (tmp_path / "own.toml").write_text('[[corner]]\nname = "slow"\nvdd = 1.71\ntemp = -40\n')
    with pytest.raises(crossings.CrossingError):
        crossings.read_configuration("own.toml", root=tmp_path)


# ------------------------------------------------------------------------------
# Amplifier netlist of a run
# ------------------------------------------------------------------------------

def test_rows_name_the_extracted_or_schematic_amplifier(tmp_path):
    for name, expected in (("amplifier.spice", "extracted core"), ("amplifier.schematic.spice", "schematic")):
        folder = tmp_path / expected
        (folder / "netlists").mkdir(parents=True)
        (folder / "netlists" / name).write_text("* netlist\n")
        answer = crossings.Answer(rows=[crossings.Row("gain", "met", 60.0, "dB", "at least 50", "the schematic")])
        crossings.label_netlist(answer, folder)
        assert answer.rows[0].netlist == expected
        assert not answer.failures


def test_run_without_amplifier_netlist_fails(tmp_path):
    answer = crossings.Answer(rows=[crossings.Row("gain", "met", 60.0, "dB", "at least 50", "schematic")])
    crossings.label_netlist(answer, tmp_path)
    assert answer.failures
