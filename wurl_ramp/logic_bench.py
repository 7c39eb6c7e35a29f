# ============================================================================
# logic_bench.py  -  sequencer testbenches in Icarus, with their figures
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

from .measure import MeasureError

RTL = Path("rtl/wurl_ramp_seq.sv")
BENCH = Path("benches/logic")
TIME_LIMIT_S = 300

# testbench top, its sources, and the lines that it must print
TESTBENCHES = {
    "seq_tb": (["seq_tb.sv", "seq_model.sv", "front_end.sv"], ("checks", "conversions", "mismatches")),
    "reset_tb": (["reset_tb.sv", "front_end.sv"], ("reset_checks", "reset_unknowns")),
}


def cell_models():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise MeasureError("PDK_ROOT is not set")
    folder = Path(kit) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    models = [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]
    for model in models:
        if not model.is_file():
            raise MeasureError(f"{model} is missing")
    return models


def compile_bench(top, sources, folder, root=Path(".")):
    """One testbench with the RTL and the kit's cell models, into folder."""
    image = folder / f"{top}.vvp"
    image.unlink(missing_ok=True)
    files = [root / BENCH / name for name in sources] + [root / RTL] + cell_models()
    command = ["iverilog", "-g2012", "-s", top, "-o", str(image)] + [str(path) for path in files]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{top}_iverilog.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        errors = [line for line in (result.stdout + result.stderr).splitlines() if "sorry: ifnone" not in line]
        raise MeasureError(f"{top} does not compile:\n" + "\n".join(errors[:30]))
    return image


def figures(text, names, top):
    """The figures that a testbench printed, each exactly once and whole."""
    found = {}
    for name in names:
        matches = re.findall(rf"(?m)^{name} = (\S+)\s*$", text)
        if len(matches) != 1:
            raise MeasureError(f"{top} printed '{name} = ' {len(matches)} times, expected once")
        if not re.fullmatch(r"\d+", matches[0]):
            raise MeasureError(f"{top}: {name} = {matches[0]} is not a count")
        found[name] = int(matches[0])
    return found


def run_bench(top, image, folder, names):
    try:
        result = subprocess.run(["vvp", "-n", str(image.resolve())], capture_output=True, text=True,
                                cwd=folder, timeout=TIME_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{top} ran past {TIME_LIMIT_S} s") from None
    text = result.stdout + result.stderr
    (folder / f"{top}.log").write_text(text)
    if result.returncode != 0:
        raise MeasureError(f"{top} exited with status {result.returncode}:\n{text[-2000:]}")
    if not re.search(r"(?m)\$finish called", text):
        raise MeasureError(f"{top} did not reach its end")
    return figures(text, names, top)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or "build/logic")
    folder.mkdir(parents=True, exist_ok=True)

    results = {}
    for top, (sources, names) in TESTBENCHES.items():
        image = compile_bench(top, sources, folder)
        results.update(run_bench(top, image, folder, names))

    if results["checks"] == 0 or results["conversions"] == 0 or results["reset_checks"] == 0:
        raise MeasureError("a testbench ran without checking anything")

    for name in ("checks", "conversions", "reset_checks", "mismatches", "reset_unknowns"):
        print(f"{name} = {results[name]}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"logic_bench: {error}")
