"""Tables of the doubled-wire run and the corner crossings, from recorded signoff sim folders."""

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import crossings  # noqa: E402
import wires  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "wires"
CONFIG = wires.load_config(wires.ROOT / wires.CONFIG)
ROWS = {row["name"]: row for row in CONFIG["rows"]}


def results(folder):
    jobs = [{"bench": "ldo", "corner": corner, "label": corner} for corner in ("tt", "ss", "ff")]
    return {(job["bench"], job["corner"]): wires.job_result(job, folder, CONFIG) for job in jobs}


def table_row(lines, row, corner):
    found = [line for line in lines if line.startswith(f"| {row} | {corner} |")]
    assert len(found) == 1
    return [cell.strip() for cell in found[0].strip("|").split("|")]


# Reading values.csv and table.md

def test_values_with_at_settings_key_on_the_corner():
    values = wires.read_values(CASES / "doubled" / "ldo" / "tt" / "spec" / "values.csv")
    assert values[("ldo_phase_margin", "tt")] == pytest.approx(77.7297)
    assert len(values) == 4


def test_normal_run_folder_holds_every_corner():
    normal = wires.read_normal(CASES / "normal")
    assert normal[("ldo_dropout", "ss")] == pytest.approx(11.2)
    assert ("ldo_phase_margin", "ff") not in normal


def test_normal_from_sim_folders_one_a_bench(tmp_path):
    shutil.copytree(CASES / "doubled" / "ldo" / "tt", tmp_path / "ldo_tt")
    assert wires.read_normal(tmp_path)[("ldo_psrr", "tt")] == pytest.approx(42.309)


def test_empty_normal_folder_fails(tmp_path):
    with pytest.raises(wires.TableError, match="no spec/values.csv"):
        wires.read_normal(tmp_path)


@pytest.mark.parametrize("name", ["values_value.csv", "values_columns.csv", "values_where.csv"])
def test_garbled_values_fail(name):
    with pytest.raises(wires.TableError):
        wires.read_values(CASES / "garbled" / name)


def test_statuses_by_about_text():
    statuses = wires.read_statuses(CASES / "doubled" / "ldo" / "ss" / "spec" / "table.md", CONFIG)
    assert statuses == {"ldo_dropout": "missed on the schematic", "ldo_psrr": "not measured",
                        "ldo_start": "not measured", "ldo_phase_margin": "not measured"}


def test_unknown_row_in_table_fails():
    with pytest.raises(wires.TableError, match="unknown row"):
        wires.read_statuses(CASES / "garbled" / "table_unknown_row.md", CONFIG)


def test_reasons_drop_the_log_path():
    reasons = wires.read_reasons(CASES / "doubled" / "ldo" / "ss.log")
    assert set(reasons) == {"ldo_dropout", "ldo_psrr", "ldo_start", "ldo_phase_margin"}
    assert "loop gain does not cross unity" in reasons["ldo_psrr"]
    assert "/tmp/" not in reasons["ldo_psrr"]


# Margins

def test_margin_of_a_max_row():
    assert wires.margin(ROWS["ldo_dropout"], 5.0) == pytest.approx(15.0)
    assert wires.margin(ROWS["ldo_dropout"], 25.0) == pytest.approx(-5.0)


def test_margin_of_a_min_row():
    assert wires.margin(ROWS["ldo_phase_margin"], 78.0) == pytest.approx(33.0)
    assert wires.margin(ROWS["ldo_phase_margin"], 40.0) == pytest.approx(-5.0)


def test_margin_of_a_two_sided_row_takes_the_nearer_limit():
    assert wires.margin(ROWS["static_phase_error"], -12.0) == pytest.approx(3.0)
    assert wires.margin(ROWS["static_phase_error"], 16.0) == pytest.approx(-1.0)


# The doubled-wire table

def test_met_row_has_both_margins_and_the_change():
    lines = wires.table_lines(CONFIG, ["ldo"], wires.read_normal(CASES / "normal"), results(CASES / "doubled"))
    cells = table_row(lines, "ldo_phase_margin", "tt")
    assert cells[2:8] == ["≥ 45 deg", "78.98", "33.98", "77.73", "32.73", "-1.252"]
    assert cells[8] == "met on the schematic"


def test_missed_row_shows_a_negative_margin():
    lines = wires.table_lines(CONFIG, ["ldo"], wires.read_normal(CASES / "normal"), results(CASES / "doubled"))
    cells = table_row(lines, "ldo_dropout", "ss")
    assert cells[3:8] == ["11.2", "8.8", "21.5", "-1.5", "-10.3"]
    assert cells[8] == "missed on the schematic"


def test_unmeasured_row_says_why():
    lines = wires.table_lines(CONFIG, ["ldo"], wires.read_normal(CASES / "normal"), results(CASES / "doubled"))
    cells = table_row(lines, "ldo_psrr", "ss")
    assert cells[5:8] == ["not measured", "none", "none"]
    assert "loop gain does not cross unity" in cells[8]


def test_missing_normal_figure_shows_as_missing():
    lines = wires.table_lines(CONFIG, ["ldo"], wires.read_normal(CASES / "normal"), results(CASES / "doubled"))
    cells = table_row(lines, "ldo_phase_margin", "ff")
    assert cells[3:5] == ["missing", "none"]
    failures = wires.failure_lines(CONFIG, ["ldo"], wires.read_normal(CASES / "normal"), results(CASES / "doubled"))
    assert "- ldo_phase_margin at ff: no figure in the normal run" in failures


def test_crash_is_recorded_for_every_row():
    found = results(CASES / "doubled")
    assert found[("ldo", "ff")]["problem"].startswith("crashed (exit 139)")
    lines = wires.table_lines(CONFIG, ["ldo"], wires.read_normal(CASES / "normal"), found)
    for row in ("ldo_dropout", "ldo_psrr", "ldo_start", "ldo_phase_margin"):
        cells = table_row(lines, row, "ff")
        assert cells[5] == "crashed" and "Segmentation fault" in cells[8]
    failures = wires.failure_lines(CONFIG, ["ldo"], wires.read_normal(CASES / "normal"), found)
    assert any(line.startswith("- ldo at ff, doubled wires: crashed (exit 139)") for line in failures)
    assert any(line.startswith("- ldo at ss, doubled wires: signoff sim exited with 1") for line in failures)
    assert "- ldo_dropout at ss, doubled wires: missed" in failures


def test_run_without_an_exit_record_is_not_a_pass(tmp_path):
    result = wires.job_result({"bench": "ldo", "corner": "tt", "label": "tt"}, tmp_path, CONFIG)
    assert result["problem"].startswith("not run")


def test_exit_zero_without_a_spec_table_is_a_crash(tmp_path):
    (tmp_path / "ldo").mkdir()
    (tmp_path / "ldo" / "tt.exit").write_text("0 5\n")
    result = wires.job_result({"bench": "ldo", "corner": "tt", "label": "tt"}, tmp_path, CONFIG)
    assert result["problem"].startswith("crashed (exit 0, no spec table)")


def test_reuse_without_runs_fails(tmp_path):
    with pytest.raises(wires.TableError, match="no runs to reuse"):
        wires.run_record(tmp_path, [], 1, "python3 doc/wires.py --reuse", True)


def quiet_runs(monkeypatch):
    monkeypatch.setattr(wires, "run_jobs", lambda jobs, out, workers: None)
    monkeypatch.setattr(wires, "commit_text", lambda: "commit abc1234")


def test_a_second_run_keeps_the_first_for_its_other_benches(tmp_path, monkeypatch):
    quiet_runs(monkeypatch)
    first = [{"bench": bench, "label": "tt"} for bench in ("counters", "detector")]
    wires.run_record(tmp_path, first, 1, "first", False)
    record = wires.run_record(tmp_path, [{"bench": "detector", "label": "ss"}, {"bench": "ldo", "label": "tt"}],
                              1, "second", False)
    assert [(entry["command"], entry["benches"]) for entry in record["runs"]] == [
        ("first", ["counters"]), ("second", ["detector", "ldo"])]
    reused = wires.run_record(tmp_path, [], 1, "again", True)
    assert reused["runs"] == record["runs"] and "tabulated" in reused


def test_a_stopped_run_keeps_the_earlier_record(tmp_path, monkeypatch):
    quiet_runs(monkeypatch)
    wires.run_record(tmp_path, [{"bench": "counters", "label": "tt"}], 1, "first", False)

    def stopped(jobs, out, workers):
        raise KeyboardInterrupt

    monkeypatch.setattr(wires, "run_jobs", stopped)
    with pytest.raises(KeyboardInterrupt):
        wires.run_record(tmp_path, [{"bench": "loop", "label": "tt"}], 1, "second", False)
    assert [entry["command"] for entry in wires.read_runs(tmp_path / "run.json")] == ["first"]


def test_provenance_names_every_run():
    record = {"runs": [{"command": "a", "commit": "commit 1", "benches": ["ldo"], "started": "s1", "finished": "f1"},
                       {"command": "b", "commit": "commit 2", "benches": ["dco", "halt"], "started": "s2",
                        "finished": "f2"}]}
    text = wires.provenance(record, "doc/wires.py")
    assert "- `a` from commit 1, s1 to f1 UTC (benches ldo)" in text
    assert "- `b` from commit 2, s2 to f2 UTC (benches dco, halt)" in text


@pytest.mark.parametrize("content", ["", "{}", '{"runs": []}', '{"runs": [{"command": "a"}]}'])
def test_unreadable_run_record_fails(tmp_path, content):
    (tmp_path / "run.json").write_text(content)
    with pytest.raises(wires.TableError):
        wires.run_record(tmp_path, [], 1, "again", True)


def test_partial_run_names_its_benches():
    note = wires.bench_note(CONFIG, ["ldo"])
    assert note.startswith("This is a partial run. It holds the benches ldo alone")
    assert "loop" in note and "logic" not in note


# Crossings

def test_every_cell_has_one_block_with_its_bench():
    crossings.check_blocks(CONFIG)


def test_crossings_come_from_the_corners():
    points = {label: (corner, at) for label, _, corner, at in crossings.crossings(CONFIG)}
    assert points["slow_cold"] == ("ss", {"temp": "-40"})
    assert points["fast_hot"] == ("ff", {"temp": "125", "vdd": "0.665"})
    assert points["slow_passives"] == ("ss", {"rscale": "0.8", "cscale": "0.8"})
    assert points["fast_passives"] == ("ff", {"rscale": "1.2", "cscale": "1.2"})


def test_crossing_verdicts():
    found = results(CASES / "doubled")
    assert crossings.verdict(ROWS["ldo_phase_margin"], "tt", found[("ldo", "tt")]) == "77.73 pass"
    assert crossings.verdict(ROWS["ldo_dropout"], "ss", found[("ldo", "ss")]) == "21.5 miss"
    assert crossings.verdict(ROWS["ldo_psrr"], "ss", found[("ldo", "ss")]) == "not measured"
    assert crossings.verdict(ROWS["ldo_psrr"], "ff", found[("ldo", "ff")]) == "crashed"
    assert crossings.verdict(ROWS["ldo_psrr"], "ff", None) == "not run"


def test_provenance_drops_folder_options():
    command = "python3 doc/wires.py --normal /tmp/normal --benches ldo,dco --jobs 2 --out /tmp/doubled"
    assert wires.public_command(command) == "python3 doc/wires.py --benches ldo,dco --jobs 2"
    assert wires.public_command("python3 doc/crossings.py --jobs 1") == "python3 doc/crossings.py --jobs 1"


def test_normal_run_must_be_named():
    with pytest.raises(wires.TableError, match="normal-run"):
        wires.main(["--normal-run", " ", "--benches", "ldo"])
