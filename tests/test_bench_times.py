# ---------------------------------------------------------------------------
# test_bench_times.py  -  Known answers for the bench-time table
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import bench_times  # noqa: E402
from bench_times import TimeError  # noqa: E402


def ngspice_log(analysis=None, elapsed=None):
    lines = ["", "Circuit: * run at tt, 1.8 v, 27 c", "", "op0_b0 = 0.0"]
    if analysis is not None:
        lines.append(f"Total analysis time (seconds) = {analysis}")
    if elapsed is not None:
        lines.append(f"Total elapsed time (seconds) = {elapsed} ")
    return "\n".join(lines) + "\n"


def put(root, path, text):
    file = root / path
    file.parent.mkdir(parents=True, exist_ok=True)
    file.write_text(text)


def row(table, name):
    found = [line for line in table.splitlines() if f"| {name} |" in line]
    assert len(found) == 1, table
    return [cell.strip() for cell in found[0].strip("|").split("|")]


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_two_runs_sum_in_minutes(tmp_path):
    put(tmp_path, "fencol/spec/column/tt/run.log", ngspice_log(50, 60))
    put(tmp_path, "fencol/spec/column/ss_cold/run.log", ngspice_log(100, 120))
    table = bench_times.markdown(bench_times.collect(tmp_path, ["fencol"]), "a test")
    assert row(table, "column") == ["fencol", "column", "2", "2.5", "3.0"]


def test_fault_runs_count_under_the_fault(tmp_path):
    put(tmp_path, "fencol/spec/dac_levels/tt/run.log", ngspice_log(30, 30))
    put(tmp_path, "fencol/faults/replica_short_stack/run/spec/dac_levels/tt/run.log", ngspice_log(90, 90))
    table = bench_times.markdown(bench_times.collect(tmp_path, ["fencol"]), "a test")
    assert row(table, "dac_levels")[2:] == ["1", "0.5", "0.5"]
    assert row(table, "fault replica_short_stack")[2:] == ["1", "1.5", "1.5"]
    assert "| all | total | 2 | 2.0 | 2.0 |" in table


def test_command_bench_logs_add_up(tmp_path):
    put(tmp_path, "fencol/spec/model_agreement/tt/transistor.log", ngspice_log(300, 330))
    put(tmp_path, "fencol/spec/model_agreement/tt/offset.log", ngspice_log(20, 30))
    put(tmp_path, "fencol/spec/model_agreement/tt/model_free.log", "count 8 code 8\n")
    table = bench_times.markdown(bench_times.collect(tmp_path, ["fencol"]), "a test")
    assert row(table, "model_agreement")[2:] == ["2", "5.3", "6.0"]


def test_repeated_times_take_the_last(tmp_path):
    text = ngspice_log(10, 12) + ngspice_log(40, 48)
    assert bench_times.run_times(text, "log") == (40.0, 48.0)


# ---------------------------------------------------------------------------
# Order, both ways
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("short,long", [("alpha", "beta"), ("beta", "alpha")])
def test_longest_bench_first(tmp_path, short, long):
    put(tmp_path, f"fencol/spec/{short}/tt/run.log", ngspice_log(6, 6))
    put(tmp_path, f"fencol/spec/{long}/tt/run.log", ngspice_log(600, 600))
    lines = bench_times.markdown(bench_times.collect(tmp_path, ["fencol"]), "a test").splitlines()
    first = next(line for line in lines if line.startswith("| fencol |"))
    assert f"| {long} |" in first


# ---------------------------------------------------------------------------
# Missing and garbled input
# ---------------------------------------------------------------------------

def test_run_without_time_is_named(tmp_path):
    put(tmp_path, "fencol/spec/hold_snm/tt/run.log", ngspice_log())
    put(tmp_path, "fencol/spec/hold_snm/ss_cold/run.log", ngspice_log(3, 4))
    table = bench_times.markdown(bench_times.collect(tmp_path, ["fencol"]), "a test")
    assert "printed no time" in table
    assert "hold_snm (fencol): 1 of 2" in table


def test_garbled_time_fails(tmp_path):
    put(tmp_path, "fencol/spec/column/tt/run.log", ngspice_log("1.2.3", 60))
    with pytest.raises(TimeError, match="unparsed"):
        bench_times.collect(tmp_path, ["fencol"])


def test_folder_without_ngspice_logs_fails(tmp_path):
    put(tmp_path, "fencol/cells/fencol_array/extract.log", "Extracting fencol_array\n")
    with pytest.raises(TimeError, match="no ngspice log"):
        bench_times.collect(tmp_path, ["fencol"])


def test_missing_configuration_fails(tmp_path):
    put(tmp_path, "fencol/spec/column/tt/run.log", ngspice_log(1, 1))
    with pytest.raises(TimeError, match="no run folder"):
        bench_times.collect(tmp_path, ["fencol", "fencol_array"])


# ---------------------------------------------------------------------------
# README section
# ---------------------------------------------------------------------------

def test_section_is_replaced_between_markers():
    text = f"head\n{bench_times.BEGIN}\nold table\n{bench_times.END}\ntail\n"
    new = bench_times.replace_section(text, "new table\n")
    assert new == f"head\n{bench_times.BEGIN}\nnew table\n{bench_times.END}\ntail\n"


@pytest.mark.parametrize("text", ["no markers\n", f"{bench_times.END}\n{bench_times.BEGIN}\n",
                                  f"{bench_times.BEGIN}\n{bench_times.BEGIN}\n{bench_times.END}\n"])
def test_bad_markers_fail(text):
    with pytest.raises(TimeError, match="marker"):
        bench_times.replace_section(text, "table\n")
