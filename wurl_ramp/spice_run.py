# ============================================================================
# spice_run.py  -  conversion decks for command benches
# ============================================================================

import os
import re
import subprocess
from pathlib import Path

from .measure import MeasureError

OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


def environment(names=("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "PDK_ROOT")):
    """The sign-off run's settings, all of which must be present."""
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def run_folder():
    """The bench's run folder, which sign-off must have named."""
    return Path(environment(("SIGNOFF_DIR",))["SIGNOFF_DIR"])


def inline(path, root):
    """A deck's text with the project's includes read in and $ROOT filled."""
    lines = []
    for line in Path(path).read_text().splitlines():
        line = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(root), line)
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if match and Path(match[1]).is_file() and Path(match[1]).resolve().is_relative_to(Path(root).resolve()):
            lines.append(inline(match[1], root))
        else:
            lines.append(line)
    return "\n".join(lines)


def conversion_deck(root, header, netlist, folder, code, temp_c):
    """The conversion bench at one trim code and temperature."""
    body = inline(Path(root) / "benches" / "conversion.sp", root)
    body, count = re.subn(r"(?m)^\.param code = \d+$", f".param code = {int(code)}", body)
    if count != 1:
        raise MeasureError("benches/conversion.sp has no single '.param code =' line")
    vvp = Path(root) / "build" / "rtl" / "wurl_ramp_seq.vvp"
    if not vvp.is_file():
        raise MeasureError(f"{vvp} is missing: run make rtl")
    link = Path(folder) / "sequencer.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(vvp)
    body = body.replace(f'sim_args=["{vvp}"]', 'sim_args=["./sequencer.vvp"]')
    body = body.replace(".control\n", f".control\noption temp = {temp_c}\n", 1)
    return with_models(body, header, netlist)


def with_models(body, header, netlist):
    """A deck with sign-off's models and cells read in after its title."""
    title, _, rest = body.partition("\n")
    return f"{title}\n.include {header}\n.include {netlist}\n{rest}\n"


def spiceinit(pdk_root, osdi=()):
    """Settings and compiled models: the kit's where pdk_root is given, then osdi."""
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    if pdk_root:
        kit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
        lines += [f"osdi {kit / name}" for name in OSDI]
    lines += [f"osdi {path}" for path in osdi]
    return "\n".join(lines) + "\n"


def start(folder, deck_text, pdk_root, osdi=()):
    """Start ngspice on a deck in its own folder; returns the process."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(pdk_root, osdi))
    (folder / "run.sp").write_text(deck_text)
    log = open(folder / "run.log", "w")
    # ngspice's notes go to stderr unbuffered, so stdout is line-buffered to
    # keep them from splitting a printed figure in the shared log.
    return subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def log_figures(log, names):
    """The 'name = value' figures of a run log; every named one must be there."""
    log = Path(log)
    if not log.is_file():
        raise MeasureError(f"no run log at '{log}'")
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if re.match(r"\s*Error", line)]
    if errors:
        raise MeasureError(f"{log}: {errors[0]}")
    found = {name: value for name, value in FIGURE.findall(text)}
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{log} has no {', '.join(missing)}")
    try:
        return {name: float(value) for name, value in found.items()}
    except ValueError as error:
        raise MeasureError(f"{log}: {error}") from None


def figures(folder, process, names):
    """Wait for a run and read the named figures from its log."""
    code = process.wait()
    if code != 0:
        raise MeasureError(f"ngspice exited with {code} in {folder}")
    return log_figures(Path(folder) / "run.log", names)
