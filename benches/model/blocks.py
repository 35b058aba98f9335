# ---------------------------------------------------------------------------
# blocks.py  -  Block decks and model runs shared by the model benches
# ---------------------------------------------------------------------------
import os
import subprocess
from pathlib import Path

import core
import measure
from measure import HERE, ROOT, MeasureError

MODEL_SOURCES = (ROOT / "rtl" / "fencol_sar.sv", ROOT / "model" / "fencol_column.sv",
                 HERE / "column_tb.sv")


def signoff_run():
    """Run folder, header, netlist and supply that signoff gives a command."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not set; run the bench through signoff")
    return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
            Path(os.environ["SIGNOFF_NETLIST"]), float(os.environ["SIGNOFF_VDD"]))


# ===========================================================================
# Block decks
# ===========================================================================

def block_figures(folder, header, netlist):
    """Runs the capacitance, offset and reference decks and returns their
    figures."""
    figures = {}
    for name, wanted in (("capacitance", measure.CAPACITANCE_FIGURES),
                         ("offset", measure.OFFSET_FIGURES)):
        text = measure.run_spice(measure.fill(HERE / f"{name}.sp", header, netlist), folder, name)
        figures[name] = measure.read_figures(text, wanted)
    logic = measure.logic_include(folder)
    deck = core.deck("FENCOL model parameters, row step, replica swing and sampled reference",
                     measure.REFERENCE_COUNTS, core.reference_measures, header, netlist, logic)
    text = measure.run_spice(deck, folder, "reference")
    figures["reference"] = measure.read_figures(text, measure.reference_figures())
    return figures


def model_parameters(folder, header, netlist, vdd):
    """Block figures, the model parameters drawn from them, and the file
    that holds those parameters."""
    figures = block_figures(folder, header, netlist)
    values = measure.parameters(vdd, figures["capacitance"], figures["offset"], figures["reference"])
    path = Path(folder) / "model_params.txt"
    corner = os.environ.get("SIGNOFF_CORNER", "this corner")
    measure.write_parameters(path, values, f"Column model parameters at {corner}")
    return figures, values, path


# ===========================================================================
# Model
# ===========================================================================

def compile_model(folder):
    image = Path(folder) / "column_tb.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, MODEL_SOURCES)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not image.is_file():
        raise MeasureError("iverilog failed: " + (done.stdout + done.stderr).strip()[:400])
    return image


def run_model(image, parameters, decisions=None, log=None):
    """Runs the model bench over every count and returns its output. With a
    decisions file the logic takes the transistor's decisions."""
    image = Path(image).resolve()
    command = ["vvp", "-n", str(image), f"+fencol_params={Path(parameters).resolve()}"]
    if decisions:
        command.append(f"+decisions={Path(decisions).resolve()}")
    done = subprocess.run(command, capture_output=True, text=True, cwd=image.parent)
    text = done.stdout + done.stderr
    if log:
        Path(log).write_text(text)
    if done.returncode != 0 or "FATAL" in text or "ERROR" in text:
        raise MeasureError("the model run failed: " + text.strip()[-400:])
    return text
