# ---------------------------------------------------------------------------
# test_ctrl_cosim.py   test_ctrl in ngspice through d_cosim
# ---------------------------------------------------------------------------
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "test_ctrl.sv"


class CompileError(RuntimeError):
    pass


# benches/test_ctrl_cosim.sp places the controller and names test_ctrl.vvp from the
# folder where ngspice runs.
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
