"""What the command testbenches share: the run's environment, kit cells, the sequencer view, ngspice."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class BenchError(RuntimeError):
    pass


def environment():
    """Header, netlist, run folder and corner values that signoff hands a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD",
             "SIGNOFF_VREF1", "SIGNOFF_VCM")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by signoff, missing " + ", ".join(missing))
    run = {name[len("SIGNOFF_"):].lower(): os.environ[name] for name in names}
    for name in ("header", "netlist"):
        if not Path(run[name]).is_file():
            raise BenchError(f"{run[name]} is missing")
    for name in ("vdd", "vref1", "vcm"):
        run[name] = float(run[name])
    run["dir"] = Path(run["dir"])
    run["dir"].mkdir(parents=True, exist_ok=True)
    return run


def kit_cells(text, defined):
    """Definitions of the sky130_fd_sc_hd cells that text uses and that are not yet defined."""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not library.is_file():
        raise BenchError(f"{library} is missing")
    used = {match.lower() for match in re.findall(r"\bsky130_fd_sc_hd__\w+", text, re.I)}
    wanted = sorted(used - {name.lower() for name in defined})
    if not wanted:
        return ""
    source = library.read_text()
    blocks = []
    for name in wanted:
        match = re.search(r"^\.subckt " + re.escape(name) + r" .*?^\.ends", source, re.S | re.M | re.I)
        if not match:
            raise BenchError(f"kit cell {name} not found in {library}")
        blocks.append(match.group(0))
    return "\n\n".join(blocks) + "\n"


def defined_subcircuits(text):
    return {match.lower() for match in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}


def sequencer_view(run_dir):
    """The sequencer's d_cosim view, naming a lower-case link to the compiled RTL in run_dir.

    ngspice lowers the case of a path in sim_args, and plain ngspice does not expand $ROOT.
    """
    compiled = ROOT / "build" / "rtl" / "lifecap_sequencer.vvp"
    if not compiled.is_file():
        raise BenchError(f"{compiled} is missing; run make first")
    link = run_dir / "lifecap_sequencer.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(compiled)
    text = (ROOT / "benches" / "cosim" / "lifecap_sequencer.spice").read_text()
    project_path = "$ROOT/build/rtl/lifecap_sequencer.vvp"
    if project_path not in text:
        raise BenchError("the sequencer view no longer names " + project_path)
    view = run_dir / "lifecap_sequencer.spice"
    view.write_text(text.replace(project_path, "./lifecap_sequencer.vvp"))
    return view


def run_ngspice(run_dir, deck_name):
    """Runs a deck in its folder and returns its output; a failed or incomplete run raises."""
    result = subprocess.run(["ngspice", "-b", deck_name], cwd=run_dir, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (run_dir / (Path(deck_name).stem + ".log")).write_text(output)
    # ngspice exits 0 after a lost co-simulation or a failed measure, so the log is searched too
    failure = re.search(
        r"^\s*error|simulation interrupted|aborted|unable to open input file|cannot open|mismatched xspice|"
        r"no such vector|doanalyses: |timestep too small|measure .* failed",
        output, re.M | re.I)
    if result.returncode != 0 or failure:
        found = failure.group(0).strip() if failure else f"exit {result.returncode}"
        raise BenchError(f"ngspice failed ({found}); see {run_dir / (Path(deck_name).stem + '.log')}")
    return output


def cpu_line(output):
    """The deck's own analysis time, which it prints by rusage, as the command benches report it."""
    found = re.findall(r"^Total analysis time \(seconds\) = (\S+)", output, re.M)
    return f"ngspice cpu time {float(found[-1]):.1f} s" if found else "ngspice cpu time not printed"
