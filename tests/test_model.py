# ---------------------------------------------------------------------------
# test_model.py  -  Column model and its measurements
# ---------------------------------------------------------------------------
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "model"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
HAND = CASES / "model_params_tt.txt"
SOURCES = [ROOT / "rtl" / "fencol_sar.sv", ROOT / "model" / "fencol_column.sv",
           ROOT / "benches" / "model" / "column_tb.sv"]

# Guards against a hung simulator only; the bench ends on simulated time.
HANG_SECONDS = 300


# ---------------------------------------------------------------------------
# Model runs
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def image(tmp_path_factory):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus is not installed"
    path = tmp_path_factory.mktemp("model") / "column_tb.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(path), *map(str, SOURCES)],
                          capture_output=True, text=True, timeout=HANG_SECONDS)
    assert done.returncode == 0, done.stdout + done.stderr
    return path


def run_model(image, *arguments):
    done = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True,
                          text=True, timeout=HANG_SECONDS, cwd=image.parent)
    return done.returncode, done.stdout + done.stderr


def hand_level(count, signed_weights):
    """A - B of the hand-set case in volts, worked from charge conservation
    with the numbers of model_params_tt.txt (no parasitics, no droop)."""
    step, c_a, vref = 34.0e-3, 788.5e-15, 0.534
    units = {0: 200.8e-15, 1: 100.4e-15, 2: 50.2e-15, 3: 25.1e-15, 4: 25.1e-15, 5: 12.55e-15}
    shared = sum(units[k] for k, _ in signed_weights)
    charge = sum(sign * 2 * units[k] * vref for k, sign in signed_weights) - count * step * c_a
    return charge / (c_a + 2 * shared)


def test_hand_case_one_count_and_full_scale(image):
    code, text = run_model(image, f"+fencol_params={HAND}")
    assert code == 0, text
    levels, codes = measure.read_model(text)
    assert codes[1] == 1 and codes[16] == 16

    # First decision: 8u on +, u/2 on -, threshold 7.5 counts
    first = [(0, 1), (5, -1)]
    assert levels[1][1] == pytest.approx(hand_level(1, first), rel=1e-3)
    assert levels[16][1] == pytest.approx(hand_level(16, first), rel=1e-3)
    assert levels[16][1] == pytest.approx(-0.18752, abs=2e-4)

    # Count 16 takes every later capacitor with +, count 0 every one with -,
    # and count 1 turns up at the fourth decision
    high = first + [(1, 1), (2, 1), (3, 1), (4, 1)]
    low = first + [(1, -1), (2, -1), (3, -1), (4, -1)]
    assert levels[16][5] == pytest.approx(hand_level(16, high), rel=1e-3)
    assert levels[0][5] == pytest.approx(hand_level(0, low), rel=1e-3)
    assert levels[1][5] == pytest.approx(hand_level(1, low[:-1] + [(4, 1)]), rel=1e-3)


def test_every_count_of_hand_case(image):
    code, text = run_model(image, f"+fencol_params={HAND}")
    assert code == 0, text
    _, codes = measure.read_model(text)
    assert codes == {n: n for n in range(17)}


def test_missing_plusarg_is_fatal(image):
    code, text = run_model(image)
    assert code != 0
    assert "FATAL" in text and "no +fencol_params" in text


def test_missing_file_is_fatal(image, tmp_path):
    code, text = run_model(image, f"+fencol_params={tmp_path / 'absent.txt'}")
    assert code != 0
    assert "cannot read" in text


def test_missing_parameter_is_fatal(image, tmp_path):
    lines = [line for line in HAND.read_text().splitlines() if not line.startswith("capacitor_3")]
    (tmp_path / "short.txt").write_text("\n".join(lines) + "\n")
    code, text = run_model(image, f"+fencol_params={tmp_path / 'short.txt'}")
    assert code != 0
    assert "lacks the parameter capacitor_3" in text


def test_garbled_value_is_fatal(image, tmp_path):
    text = HAND.read_text().replace("34.0e-3", "34.0e-3mV")
    (tmp_path / "garbled.txt").write_text(text)
    code, out = run_model(image, f"+fencol_params={tmp_path / 'garbled.txt'}")
    assert code != 0
    assert "no number for step" in out


def test_unknown_name_is_fatal(image, tmp_path):
    (tmp_path / "extra.txt").write_text(HAND.read_text() + "stepp 1.0\n")
    code, out = run_model(image, f"+fencol_params={tmp_path / 'extra.txt'}")
    assert code != 0
    assert "names no parameter" in out


def test_plate_parasitics_lift_and_coupling(image, tmp_path):
    # Worked by hand from the two node equations with 10 fF on plate p and
    # 40 fF on plate m of capacitor 0, both plates 50 mV high, and 1 fF from
    # A to B: A = 1.87884 V and B = 1.70125 V after the first share at count 0.
    text = HAND.read_text()
    for name, value in (("plate_p_0", "10e-15"), ("plate_m_0", "40e-15"),
                        ("lift_0", "0.05"), ("c_ab", "1e-15")):
        text = "\n".join(f"{name} {value}" if line.split()[:1] == [name] else line
                         for line in text.splitlines()) + "\n"
    (tmp_path / "plates.txt").write_text(text)
    code, out = run_model(image, f"+fencol_params={tmp_path / 'plates.txt'}")
    assert code == 0, out
    levels, _ = measure.read_model(out)
    assert levels[0][1] == pytest.approx(0.177598, abs=2e-5)


def test_forced_decisions_are_followed(image, tmp_path):
    # Count 3 is made to take the high path at the first decision, so the
    # logic shares 4u with + next and A - B before decision 2 follows it.
    decisions = {n: [0, 0, 0, 0, 0] for n in range(17)}
    decisions[3] = [1, 0, 0, 0, 0]
    (tmp_path / "decisions.txt").write_text(measure.decisions_text(decisions))
    code, text = run_model(image, f"+fencol_params={HAND}", f"+decisions={tmp_path / 'decisions.txt'}")
    assert code == 0, text
    levels, codes = measure.read_model(text)
    assert levels[3][2] == pytest.approx(hand_level(3, [(0, 1), (5, -1), (1, 1)]), rel=1e-3)
    assert codes[3] == 7
    assert codes[16] == 0


def test_row_deviation_moves_one_row(image, tmp_path):
    # Row 0 is the one row of count 1; a +50% deviation there is half a count.
    (tmp_path / "mismatch.txt").write_text(HAND.read_text() + "row_deviation_0 0.5\n")
    code, text = run_model(image, f"+fencol_params={tmp_path / 'mismatch.txt'}")
    assert code == 0, text
    levels, _ = measure.read_model(text)
    first = [(0, 1), (5, -1)]
    assert levels[1][1] == pytest.approx(hand_level(1.5, first), rel=1e-3)


# ---------------------------------------------------------------------------
# Figures from ngspice logs
# ---------------------------------------------------------------------------

def test_read_figures_known_answer():
    text = "step_v              =  3.46373e-02\noffset_v = -7.0e-05 at= 1e-9\n"
    assert measure.read_figures(text, ["step_v", "offset_v"]) == {"step_v": 3.46373e-02,
                                                                  "offset_v": -7.0e-05}


@pytest.mark.parametrize("text", ["step_v = \n", "step_v = failed\n", "step_v = nan\n",
                                  "other = 1\n", "step_v = 1\nstep_v = 2\n"])
def test_read_figures_refuses_bad_input(text):
    with pytest.raises(MeasureError):
        measure.read_figures(text, ["step_v"])


def test_spice_errors_found():
    text = "Doing analysis\nError: no such vector a\nstep_v = 1\n"
    assert measure.spice_errors(text) == ["Error: no such vector a"]
    assert measure.spice_errors("meas tran x when v(a)=1 failed!\n")
    assert not measure.spice_errors("Doing analysis at TEMP = 27\nstep_v = 1\n")


# ---------------------------------------------------------------------------
# Parameters from block figures
# ---------------------------------------------------------------------------

def block_figures():
    capacitance = {"open_a_ff": 790.0, "open_ab_ff": 1.0, "open_b_ff": 788.0}
    for k, (unit, plate_p, plate_m) in enumerate([(200, 10, 40), (100, 5, 20), (50, 3, 10),
                                                  (25, 2, 5), (25, 2, 5), (12.5, 1, 3)]):
        capacitance[f"share{k}_ab_ff"] = 1.0 + unit
        capacitance[f"share{k}_a_ff"] = 790.0 + unit + 1.0 + plate_p
        capacitance[f"share{k}_b_ff"] = 788.0 + unit + 1.0 + plate_m
    offset = {"offset_v": -2.0e-4, "decision_time_s": 1.5e-9}
    # A at counts 0, 1 and 16 worked by hand for a 34 mV step with a droop
    # rate of 0.05 per volt: (1 - (1 - 0.05 * 0.034) ** 16) / 0.05 = 0.53712 V
    levels = {0: 1.802, 1: 1.768, 16: 1.802 - 0.537120}
    reference = {}
    for n, r_iso in ((16, 1.29), (0, 1.27), (1, 1.28)):
        reference |= {f"n{n}_r_iso": r_iso, f"n{n}_a": levels[n], f"n{n}_b": 1.8, f"n{n}_pulse": 1.9e-9}
        reference |= {f"n{n}_vref{k}": 0.51 + 0.001 * k for k in range(6)}
        reference |= {f"n{n}_lift{k}": 0.04 + 0.002 * k + 0.015 * (n == 16) for k in range(6)}
    return capacitance, offset, reference


def test_droop_rate_known_answer():
    full = (1 - (1 - 0.05 * 0.034) ** 16) / 0.05
    assert measure.droop_rate(0.034, full) == pytest.approx(0.05, abs=1e-6)
    rising = (1 - (1 + 0.08 * 0.034) ** 16) / -0.08
    assert measure.droop_rate(0.034, rising) == pytest.approx(-0.08, abs=1e-6)
    assert measure.droop_rate(0.034, 16 * 0.034) == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("step, full", [(0.0, 0.5), (0.034, 0.02), (0.034, 0.1), (0.034, 5.0)])
def test_droop_rate_refuses_misfit(step, full):
    with pytest.raises(MeasureError):
        measure.droop_rate(step, full)


def test_parameters_known_answer():
    values = measure.parameters(1.8, *block_figures())
    assert values["step"] == pytest.approx(0.034)
    assert values["step_droop"] == pytest.approx(0.05 * 0.55, abs=1e-5)
    assert values["droop_depth"] == pytest.approx(0.55)
    assert values["r_swing"] == pytest.approx(1.8 - 1.28)
    assert values["c_a"] == pytest.approx(790e-15)
    assert values["c_b"] == pytest.approx(788e-15)
    assert values["capacitor_0"] == pytest.approx(200e-15)
    assert values["capacitor_5"] == pytest.approx(12.5e-15)
    assert values["plate_p_0"] == pytest.approx(10e-15)
    assert values["plate_m_0"] == pytest.approx(40e-15)
    assert values["plate_m_2"] == pytest.approx(10e-15)
    assert values["vref_3"] == pytest.approx(0.513)
    assert values["lift_2"] == pytest.approx(0.049)
    assert values["c_ab"] == pytest.approx(1e-15)
    assert values["offset"] == pytest.approx(-2.0e-4)
    assert values["pulse_time"] == pytest.approx(1.9e-9)


def test_parameters_refuse_missing_figure():
    capacitance, offset, reference = block_figures()
    del capacitance["share2_ab_ff"]
    with pytest.raises(KeyError):
        measure.parameters(1.8, capacitance, offset, reference)
    capacitance, offset, reference = block_figures()
    reference = {name: value for name, value in reference.items() if not name.startswith("n1_")}
    with pytest.raises(MeasureError):
        measure.parameters(1.8, capacitance, offset, reference)


def test_parameters_refuse_negative_capacitor():
    capacitance, offset, reference = block_figures()
    capacitance["share1_ab_ff"] = 0.5
    with pytest.raises(MeasureError):
        measure.parameters(1.8, capacitance, offset, reference)


def test_parameter_file_round_trip(tmp_path):
    values = measure.parameters(1.8, *block_figures())
    path = tmp_path / "model_params.txt"
    measure.write_parameters(path, values, "Test")
    read = {line.split()[0]: float(line.split()[1]) for line in path.read_text().splitlines()
            if line and not line.startswith("#")}
    assert read == pytest.approx(values, rel=1e-8)


# ---------------------------------------------------------------------------
# Decision scale and comparison
# ---------------------------------------------------------------------------

CAPACITORS = [200e-15, 100e-15, 50e-15, 25e-15, 25e-15, 12.5e-15]


def test_decision_scale_known_answer():
    # First decision shares 8u and u/2: 800 / (800 + 2 * 212.5) = 0.6531
    assert measure.decision_scale(0.034, 800e-15, CAPACITORS, 1) == pytest.approx(0.034 * 800 / 1225)
    # Last decision shares every capacitor, 412.5 fF
    assert measure.decision_scale(0.034, 800e-15, CAPACITORS, 5) == pytest.approx(0.034 * 800 / 1625)


def test_decision_scale_refuses_unknown_decision():
    with pytest.raises(MeasureError):
        measure.decision_scale(0.034, 800e-15, CAPACITORS, 6)


def test_largest_difference_both_orders():
    scales = {1: 0.02, 2: 0.01}
    transistor = {0: {1: 0.10, 2: 0.05}, 1: {1: 0.08, 2: 0.02}}
    model = {0: {1: 0.106, 2: 0.05}, 1: {1: 0.08, 2: 0.016}}
    assert measure.largest_difference(transistor, model, scales) == pytest.approx((-0.4, 1, 2))
    assert measure.largest_difference(model, transistor, scales) == pytest.approx((0.4, 1, 2))
    model[0][1] = 0.11
    assert measure.largest_difference(transistor, model, scales) == pytest.approx((0.5, 0, 1))


def test_largest_difference_refuses_missing_level():
    with pytest.raises(KeyError):
        measure.largest_difference({0: {1: 0.1}}, {0: {}}, {1: 0.02})
    with pytest.raises(MeasureError):
        measure.largest_difference({}, {}, {1: 0.02})


# ---------------------------------------------------------------------------
# Transistor and model records
# ---------------------------------------------------------------------------

def transistor_log(vdd=1.8, a=1.5, b=1.6, dec=1.8, code=5):
    lines = []
    for n in range(17):
        for k in range(1, 6):
            lines += [f"n{n}_d{k}_a = {a}", f"n{n}_d{k}_b = {b}", f"n{n}_d{k}_dec = {dec}"]
        lines += [f"n{n}_b{bit} = {vdd if code >> bit & 1 else 0.0}" for bit in range(5)]
        lines.append(f"n{n}_err = 0")
    return "\n".join(lines) + "\n"


def test_read_transistor_known_answer():
    levels, decisions, codes = measure.read_transistor(transistor_log(), 1.8)
    assert levels[3][2] == pytest.approx(-0.1)
    assert decisions[3] == [1, 1, 1, 1, 1]
    assert codes[16] == 5


def test_read_transistor_refuses_mid_level_and_missing():
    with pytest.raises(MeasureError):
        measure.read_transistor(transistor_log(dec=0.9), 1.8)
    text = transistor_log().replace("n7_d3_b = 1.6\n", "")
    with pytest.raises(MeasureError):
        measure.read_transistor(text, 1.8)


def model_log():
    lines = []
    for n in range(17):
        lines += [f"decision {n} {k} a_minus_b {0.01 * k - 0.001 * n:.9e} dec 0" for k in range(1, 6)]
        lines.append(f"operation {n} code {n} err 0")
    return "\n".join(lines) + "\n"


def test_read_model_known_answer():
    levels, codes = measure.read_model(model_log())
    assert levels[4][3] == pytest.approx(0.026)
    assert codes[9] == 9
    assert measure.code_error(codes) == 0
    assert measure.code_error({0: 1, 5: 5, 16: 14}) == 2
    assert measure.code_error({0: 2, 5: 5, 16: 15}) == 2


@pytest.mark.parametrize("change", [("operation 5 code 5 err 0", ""),
                                    ("decision 2 4 a_minus_b", "decision 2 4 a_minus_c"),
                                    ("operation 3 code 3", "operation 3 code x")])
def test_read_model_refuses_garbled_or_missing(change):
    with pytest.raises(MeasureError):
        measure.read_model(model_log().replace(*change))


def test_read_model_refuses_repeat():
    with pytest.raises(MeasureError):
        measure.read_model(model_log() + "operation 5 code 5 err 0\n")


# ---------------------------------------------------------------------------
# Whole-core decks and commands
# ---------------------------------------------------------------------------

def test_spread_word_matches_model_bench():
    import core
    assert core.spread_word(0) == 0
    assert core.spread_word(1) == 0x0001
    assert core.spread_word(3) == 0x0421
    assert core.spread_word(16) == 0xFFFF
    assert all(bin(core.spread_word(n)).count("1") == n for n in range(17))


def test_decision_times():
    import core
    # Start taken on the rising edge at 205 ns; the comparator clock of
    # decision 1 rises on the falling edge 4.5 cycles later.
    assert core.start_edge(20) == pytest.approx(205.0)
    assert core.decision_edge(20, 1) == pytest.approx(250.0)
    assert core.decision_edge(20, 5) == pytest.approx(290.0)
    lines = core.decision_measures({16: 20})
    assert ".meas tran n16_d1_a find v(xcore.a) at=249.85n" in lines
    assert ".meas tran n16_d5_dec find v(dec) at=294.5n" in lines


@pytest.mark.parametrize("command", ["agreement.py", "corners.py"])
def test_commands_refuse_to_run_outside_signoff(command, tmp_path):
    env = {"PATH": "/usr/bin:/bin", "HOME": str(tmp_path)}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "model" / command)],
                          capture_output=True, text=True, env=env, timeout=HANG_SECONDS)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr
