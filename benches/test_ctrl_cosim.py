# ---------------------------------------------------------------------------
# test_ctrl_cosim.py   test_ctrl in ngspice through d_cosim
# ---------------------------------------------------------------------------
import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "test_ctrl.sv"

# ---- timing of the bridges -------------------------------------------------
# XSPICE defaults every bridge and the d_cosim output to 1 ns. These stand for a kit
# flip-flop's clock-to-output and its pad-free output stage.
INPUT_DELAY = 10e-12
LOGIC_DELAY = 150e-12
OUTPUT_EDGE = 100e-12
OUTPUT_RESISTANCE = 50
CLOCK_LOAD = 5e-15


class CompileError(RuntimeError):
    pass


def compile(folder, source=RTL):
    """Compile the controller for d_cosim into folder and return the vvp path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "test_ctrl.vvp"
    result = subprocess.run(
        ["iverilog", "-g2012", "-s", "test_ctrl", "-o", str(target), str(source)],
        capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise CompileError(f"iverilog failed on {source}: {result.stderr.strip()}")
    return target


def instance(vvp_path, name="XCTRL", vss="0", vsupply="vdd",
             clk_ring="ring_out", rst_n="rst_n", test_en="test_en",
             ring_en="ring_en", div_out="div_out", done="done", folder=None):
    """SPICE lines that place the controller between analog nodes.

    vsupply is the supply value as a parameter expression, from which both bridges take
    their levels. d_cosim keeps its input and output order from the module's port list.
    With folder, where ngspice will run, the compiled file is named relative to it.
    """
    vvp_path = Path(vvp_path)
    if not vvp_path.is_file():
        raise FileNotFoundError(f"no compiled controller at {vvp_path}")

    # ngspice lowers the case of every netlist line, sim_args too, and Icarus then finds
    # no file and the controller's outputs never move.
    sim_path = str(vvp_path.resolve())
    if folder is not None:
        sim_path = os.path.relpath(sim_path, Path(folder).resolve())
    if sim_path != sim_path.lower():
        raise ValueError(f"ngspice would lower the case of the controller's path {sim_path}")
    for node in (vss, clk_ring, rst_n, test_en, ring_en, div_out, done):
        if not node or any(c.isspace() for c in node):
            raise ValueError(f"bad node name {node!r}")

    cell = f"test_ctrl_{name.lower()}"
    half = f"{{0.5 * {vsupply}}}"
    lines = [
        f".subckt {cell} vss clk_ring rst_n test_en ring_en div_out done",
        "",
        "* ---- input pins --------------------------------------------------------",
        "* Both thresholds sit at half the supply, so that no input passes through x.",
        "* An x on clk_ring would count as a rising edge twice.",
        f"XCCLK clk_ring vss cparasitic c={CLOCK_LOAD:g}",
        "Ain [clk_ring rst_n test_en] [d_clk d_rst_n d_test_en] ctrl_in",
        f".model ctrl_in adc_bridge(in_low={half} in_high={half}"
        f" rise_delay={INPUT_DELAY:g} fall_delay={INPUT_DELAY:g})",
        "",
        "* ---- logic -------------------------------------------------------------",
        "* ngspice loads ivlng.so, ivlng.vpi and libvvp.so from its own library folder.",
        "Alogic [d_clk d_rst_n d_test_en] [d_ring_en d_div_out d_done] ctrl_logic",
        ".model ctrl_logic d_cosim simulation=\"ivlng\""
        f" sim_args=[\"{sim_path}\"] delay={LOGIC_DELAY:g}",
        "",
        "* ---- output pins -------------------------------------------------------",
        "Aout [d_ring_en d_div_out d_done] [ring_en_s div_out_s done_s] ctrl_out",
        f".model ctrl_out dac_bridge(out_low=0 out_high={{{vsupply}}} out_undef={half}"
        f" t_rise={OUTPUT_EDGE:g} t_fall={OUTPUT_EDGE:g})",
        f"Rring  ring_en_s ring_en {OUTPUT_RESISTANCE}",
        f"Rdiv   div_out_s div_out {OUTPUT_RESISTANCE}",
        f"Rdone  done_s    done    {OUTPUT_RESISTANCE}",
        "",
        f".ends {cell}",
        "",
        f"{name} {vss} {clk_ring} {rst_n} {test_en} {ring_en} {div_out} {done} {cell}",
    ]
    return "\n".join(lines) + "\n"
