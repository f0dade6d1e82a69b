"""Icarus compile and run for the sequencer's testbenches, and the reading of their output."""

import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

KIT_VERILOG = Path("sky130A/libs.ref/sky130_fd_sc_hd/verilog")
KIT_FILES = ("primitives.v", "sky130_fd_sc_hd.v")


class SimulationError(RuntimeError):
    pass


class LogError(SimulationError):
    pass


_LINES = (
    ("pass", re.compile(r"^PASS (?P<name>\S.*)$")),
    ("fail", re.compile(r"^FAIL (?P<name>\S.*?) \((?P<count>\d+) mismatch(?:es)?\)$")),
    ("detail", re.compile(r"^  (?P<text>\S.*)$")),
    ("figure", re.compile(r"^(?P<name>[a-z][a-z0-9_]*) = (?P<value>[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)$")),
    ("unknown", re.compile(r"^unknown (?P<phase>\w+) (?P<pin>\w+)=(?P<value>[01xzXZ]) at cycle (?P<cycle>\d+)$")),
    ("phase", re.compile(r"^phase (?P<phase>\w+) cycles (?P<cycles>\d+) unknown (?P<count>\d+)$")),
    ("model", re.compile(r"^ERROR: \S+:\d+: (?P<text>lifecap_readout: .*)$")),
    ("scope", re.compile(r"^\s+Time: \d+\s+Scope: \S+$")),
    ("done", re.compile(r"^done$")),
    ("timeout", re.compile(r"^timeout after (?P<cycles>\d+) cycles$")),
)


@dataclass
class Failure:
    name: str
    count: int
    details: list = field(default_factory=list)


@dataclass
class Log:
    passed: list = field(default_factory=list)
    failed: list = field(default_factory=list)
    figures: dict = field(default_factory=dict)
    unknown: list = field(default_factory=list)
    phases: list = field(default_factory=list)
    model_errors: list = field(default_factory=list)
    done: bool = False


def parse_log(text):
    """The cases, figures and unknown outputs that a testbench printed.

    Every line must be one the testbenches print, and the run must have reached its end, so a
    warning, a crash or a time-out is an error and never a result.
    """
    log = Log()
    pending = []
    after_model_error = False
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        if log.done:
            raise LogError(f"line {number}: output after the end of the run: {line!r}")
        for kind, pattern in _LINES:
            match = pattern.match(line)
            if match:
                break
        else:
            raise LogError(f"line {number}: unparsed line: {line!r}")

        # Icarus follows an $error line with the time and scope
        if kind == "scope":
            if not after_model_error:
                raise LogError(f"line {number}: unparsed line: {line!r}")
            after_model_error = False
            continue
        if after_model_error:
            raise LogError(f"line {number}: no time and scope after the model's error line")
        if kind == "model":
            log.model_errors.append(match["text"])
            after_model_error = True
            continue

        # a case prints its mismatches first and its verdict last
        if kind == "detail":
            pending.append(match["text"])
            continue
        if pending and kind != "fail":
            raise LogError(f"line {number}: mismatch lines without a failed case before {line!r}")
        if kind == "pass":
            log.passed.append(match["name"])
        elif kind == "fail":
            log.failed.append(Failure(match["name"], int(match["count"]), pending))
            pending = []
        elif kind == "figure":
            if match["name"] in log.figures:
                raise LogError(f"line {number}: {match['name']} printed twice")
            log.figures[match["name"]] = float(match["value"])
        elif kind == "unknown":
            log.unknown.append(line)
        elif kind == "phase":
            log.phases.append((match["phase"], int(match["cycles"]), int(match["count"])))
        elif kind == "done":
            log.done = True
        elif kind == "timeout":
            raise LogError(f"line {number}: the testbench stopped at its cycle limit: {line!r}")

    if pending:
        raise LogError("mismatch lines without a failed case at the end")
    if not log.done:
        raise LogError("the testbench did not reach its end")
    return log


def kit_verilog():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    files = [Path(root) / KIT_VERILOG / name for name in KIT_FILES]
    for path in files:
        if not path.is_file():
            raise SimulationError(f"{path} is missing")
    return files


def _run(command, cwd, log_path):
    try:
        result = subprocess.run([str(part) for part in command], cwd=cwd, capture_output=True, text=True)
    except OSError as error:
        raise SimulationError(f"{command[0]} could not be started: {error}") from None
    output = result.stdout + result.stderr
    Path(log_path).write_text(output)
    if result.returncode != 0:
        raise SimulationError(f"{Path(command[0]).name} exit {result.returncode}; see {log_path}")
    return result


def compile_bench(sources, top, output, defines=(), cwd=None):
    for source in sources:
        if not Path(source).is_file():
            raise SimulationError(f"{source} is missing")
    command = ["iverilog", "-g2012", "-s", top, "-o", output]
    command += [f"-D{define}" for define in defines]
    command += list(sources)
    _run(command, cwd, Path(output).with_suffix(".compile.log"))


def run_bench(compiled, plusargs=(), cwd=None):
    """Runs a compiled testbench and returns its parsed output; its stderr counts as output too."""
    result = _run(["vvp", "-n", compiled, *plusargs], cwd, Path(compiled).with_suffix(".log"))
    return parse_log(result.stdout + result.stderr)


def run_folder(out):
    """The run folder from --out, or signoff's SIGNOFF_DIR, created; None when neither is given."""
    out = out or os.environ.get("SIGNOFF_DIR")
    if not out:
        return None
    run_dir = Path(out).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    return run_dir
