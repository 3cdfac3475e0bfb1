# ---------------------------------------------------------------------------
# far_tap.py   Far-tap runs and ngspice for the command benches
# ---------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

RAMP_START = 1e-6
RAMP_TIME = 10e-6
SETTLE = 1e-6
# With a 20 ns step limit the mismatch-free reference started at the same supply (0.618 V)
# as with 5 ns, and the far-tap width moved by 0.04 ps, at 40 % less CPU (tt, 1.08 V, -20 C).
RAMP_MAX_STEP = 20e-9
MAX_STEP = 50e-12
# The second gate is the one measured, and it ends within half a period.
PERIODS = 1.5

# Code nearest 300 ps at the far tap at tt, started from the operating point, with the
# bank's base of 11 units and fixed group of 109 (the generator alone gives 296.6 ps at
# W = 16 and 307.8 ps at W = 17)
CODE_300 = 16

# Plain decks take CODE_300 from benches/code_300.inc. Rewrite it after a change here with
# python3 benches/far_tap.py > benches/code_300.inc

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


class SimulationError(RuntimeError):
    pass


class SignoffInputError(RuntimeError):
    pass


def signoff_inputs():
    """Run folder, header text, netlist path and the corner's supply, temperature and fgate."""
    try:
        return {
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "header": Path(os.environ["SIGNOFF_HEADER"]).read_text(),
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "fgate": float(os.environ["SIGNOFF_FGATE"]),
        }
    except (KeyError, OSError, ValueError) as error:
        raise SignoffInputError(f"missing sign-off input ({error})") from error


def write_spiceinit(folder):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {kit / name}" for name in OSDI]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def ngspice(folder, name):
    """Run NAME.sp in folder in batch mode; the text of NAME.log."""
    folder = Path(folder)
    log = folder / f"{name}.log"
    with log.open("w") as out:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT)
    text = log.read_text()

    # ngspice exits 0 after most run-time errors, so its log is read too
    failed = [line for line in text.splitlines()
              if line.startswith("Error") or "timestep too small" in line]
    if result.returncode != 0 or failed:
        raise SimulationError(f"ngspice failed on {name}.sp ({failed[0] if failed else 'exit code'}), see {log}")
    return text


def bench_deck(header, netlist, name, parameters):
    """The sign-off header and netlist, then a bench deck of benches/ with its parameters.

    The deck's title line goes because the header ahead of it carries the title, and
    $ROOT is set. parameters become .param lines ahead of the circuit.
    """
    text = (ROOT / "benches" / name).read_text().split("\n", 1)[1].replace("$ROOT", str(ROOT))
    values = "\n".join(f".param {key} = {value:.12g}" for key, value in parameters.items())
    return f"{header}\n.include {netlist}\n{values}\n{text}"


def run(folder, name, header, netlist, fgate, code, ramp=True, periods=PERIODS, max_step=None):
    """Simulate the far-tap circuit at one code; the reference voltage and the waveform file.

    Each run has a folder of its own under folder. With ramp False the supply stands at
    its value from the operating point on, and the first gate follows after a few
    nanoseconds. The run stops periods gating periods after the first gate.
    """
    if not 0 <= code <= 63:
        raise ValueError(f"width code {code} is outside 0 to 63")
    run_folder = Path(folder) / name
    run_folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(run_folder)

    gate_start = RAMP_START + RAMP_TIME + SETTLE if ramp else 5e-9
    parameters = {
        "wcode": code,
        "ramp": 1 if ramp else 0,
        "ramp_start": RAMP_START,
        "ramp_time": RAMP_TIME,
        "gate_start": gate_start,
        "tstop": gate_start + periods / fgate,
        "max_step": max_step or (RAMP_MAX_STEP if ramp else MAX_STEP),
    }
    deck = bench_deck(header, netlist, "far_tap.sp", parameters)
    (run_folder / f"{name}.sp").write_text(deck)
    text = ngspice(run_folder, name)
    log = run_folder / f"{name}.log"

    values = [line.split("=", 1)[1] for line in text.splitlines() if line.startswith("iref_volts")]
    try:
        volts = float(values[0]) if len(values) == 1 else -1.0
    except ValueError:
        volts = -1.0
    if volts < 0:
        raise SimulationError(f"{log}: no reference reading")
    return volts, run_folder / "far_tap.dat"


def code_include():
    """Text of benches/code_300.inc, which sets the deck parameter code_300 to CODE_300."""
    return ("* " + "-" * 75 + "\n"
            "* code_300.inc   Width code nearest 300 ps at tt (generated)\n"
            "* " + "-" * 75 + "\n"
            "* Written by python3 benches/far_tap.py > benches/code_300.inc from CODE_300\n"
            "* in benches/far_tap.py. Edit CODE_300 there and rewrite this file.\n"
            f".param code_300 = {CODE_300}\n")


if __name__ == "__main__":
    sys.stdout.write(code_include())
