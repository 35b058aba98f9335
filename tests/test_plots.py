# ============================================================================
# test_plots.py  -  Readers of the datasheet plot script
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import plots  # noqa: E402


# ----------------------------------------------------------------------------
# Measure lines
# ----------------------------------------------------------------------------

def test_measure_reads_both_print_styles():
    text = "step_mv             =  3.51025e+01\noffset_mv = -4.458091000e+00\n"
    assert plots.measure(text, "step_mv") == pytest.approx(35.1025)
    assert plots.measure(text, "offset_mv") == pytest.approx(-4.458091)


def test_measure_does_not_take_a_longer_name():
    with pytest.raises(plots.PlotError):
        plots.measure("step_mv_low = 20\n", "step_mv")


def test_measure_missing_and_garbled():
    with pytest.raises(plots.PlotError):
        plots.measure("other = 1\n", "step_mv")
    with pytest.raises(plots.PlotError):
        plots.measure("step_mv = failed\n", "step_mv")
    with pytest.raises(plots.PlotError):
        plots.measure("step_mv = 1\nstep_mv = 2\n", "step_mv")


def test_samples_in_numeric_order(tmp_path):
    for number, value in ((1, 30.0), (2, 31.0), (10, 40.0)):
        run = tmp_path / "bitline_step" / f"tt_sample_{number}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"step_mv = {value}\n")
    values = plots.samples(tmp_path, "bitline_step", "tt", "step_mv")
    assert list(values) == [30.0, 31.0, 40.0]
    with pytest.raises(plots.PlotError):
        plots.samples(tmp_path, "bitline_step", "ss_cold", "step_mv")


def test_post_log_is_read_after_run_log(tmp_path):
    run = tmp_path / "hold_snm" / "tt_sample_1"
    run.mkdir(parents=True)
    (run / "run.log").write_text("vdd = 1.8\n")
    (run / "post.log").write_text("snm_mv = 575.46\n")
    assert list(plots.samples(tmp_path, "hold_snm", "tt", "snm_mv")) == [575.46]


# ----------------------------------------------------------------------------
# Transfer and waveforms
# ----------------------------------------------------------------------------

def operation(index, expect, code, kind=0):
    bits = "".join(f"op{index}_b{bit} = {1.8 if code >> bit & 1 else 0.0}\n" for bit in range(5))
    return (f"op{index}_expect = {expect}\nop{index}_kind = {kind}\n{bits}"
            f"op{index}_err = 0\nop{index}_done = 2.9e-07\nop{index}_start = 2e-07\n"
            f"op{index}_charge = -5e-12\n")


def test_transfer_decodes_codes_and_skips_readback():
    text = operation(0, 16, 15) + operation(1, 1, 1, kind=1) + operation(2, 3, 2)
    assert plots.transfer(text, 1.8) == [(16, 15), (3, 2)]


def test_waveforms_columns_and_garbled(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" time v(a)\n 0 1.8\n 1e-9 1.2\n")
    data = plots.waveforms(good)
    assert list(data["v(a)"]) == [1.8, 1.2]
    assert data["time"][1] == pytest.approx(1e-9)
    bad = tmp_path / "bad.txt"
    bad.write_text(" time v(a)\n 0 1.8\n 1e-9\n")
    with pytest.raises(plots.PlotError):
        plots.waveforms(bad)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(plots.PlotError):
        plots.waveforms(empty)
