"""ngspice plumbing shared by the command benches.

A command bench runs under `signoff`, which hands it the corner as $SIGNOFF_HEADER (models, temperature, the corner's
parameters), the leaves as $SIGNOFF_NETLIST, a run folder $SIGNOFF_DIR and ngspice's start-up file through
$SPICE_USERINIT_DIR. Run by hand (`make lane`, pytest), the same bench builds an equal header from the locked limits
file and takes the leaves from blocks/ (or behav/ for first light on behavioural views).
"""
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
LEAVES = ["rx_term", "ctle_stage", "gain_buf", "slicer", "trim_dac", "thresh_dac", "pi", "div2", "deser_1to2", "retime_latch", "bias"]
LEVELS = [ROOT / "blocks" / "deser_1to8.sp", ROOT / "blocks" / "rx_lane.sp"]
MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}


class SimFailed(RuntimeError):
    """A simulation that did not run to its end: its figures are worthless."""


def locked_corners():
    """The corners of the locked limits: name -> (process, vdd, temp, params)."""
    limits = tomllib.loads((ROOT / "signoff" / "dabrel.limits.toml").read_text())
    return {c["name"]: (c["process"], c["vdd"], c["temp"], c["params"]) for c in limits["corner"]}


@dataclass
class Setup:
    """Where a bench runs and what it simulates: the corner's header, the leaves, the corner's parameters."""
    corner: str
    folder: Path
    header: str
    leaves: str
    params: dict = field(default_factory=dict)
    env: dict = field(default_factory=dict)

    @classmethod
    def from_environment(cls, corner="tt", behav=False, folder=None):
        if os.environ.get("SIGNOFF_HEADER"):
            if behav:
                raise SystemExit("--behav is for runs by hand; under signoff the leaves are the transistors")
            folder = Path(os.environ["SIGNOFF_DIR"])
            header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            leaves = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
            corner = os.environ["SIGNOFF_CORNER"]
            params = {m[1]: float(m[2]) for m in re.finditer(r"(?m)^\.param (\w+)=(\S+)$", header)}
            env = dict(os.environ)
        else:
            process, vdd, temp, cparams = locked_corners()[corner]
            folder = Path(folder or ROOT / "build" / "lane" / corner)
            folder.mkdir(parents=True, exist_ok=True)
            model = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models" / "ngspice" / MODELS[process]
            params = {"vdd": vdd, **{k: float(v) for k, v in cparams.items()}}
            header = f"* {corner}\n.include {model}\n.option seed=1\n.temp {temp}\n"
            header += "".join(f".param {k}={v}\n" for k, v in params.items())
            where = ROOT / ("behav" if behav else "blocks")
            leaves = "\n".join((where / f"{leaf}.sp").read_text() for leaf in LEAVES)
            env = dict(os.environ)
            if "SPICE_USERINIT_DIR" not in env:
                pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
                (folder / ".spiceinit").write_text(
                    f"set num_threads=1\nset ng_nomodcheck\nset norefvalue\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
                env["SPICE_USERINIT_DIR"] = str(folder)
        return cls(corner, folder, header, leaves, params, env)

    def deck(self, title, body, levels=True):
        """A whole deck: title, the corner's header, the leaves, the levels (optional), then the body."""
        parts = [f"* {title} at {self.corner}", self.header, self.leaves]
        if levels:
            parts += [level.read_text() for level in LEVELS]
        return "\n".join(parts + [body, ".end\n"])

    def run(self, name, text, minutes=60):
        """Run one deck in batch mode, one thread; raise SimFailed unless it printed its end marker cleanly."""
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        deck.write_text(text)
        try:
            done = subprocess.run(["ngspice", "-b", str(deck)], cwd=self.folder, env=self.env, text=True,
                                  stdout=subprocess.PIPE, stderr=subprocess.STDOUT, timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise SimFailed(f"{name}: ngspice ran past {minutes} minutes") from None
        log.write_text(done.stdout)
        bad = [line for line in done.stdout.splitlines() if BAD.search(line)]
        if done.returncode != 0 or bad or "dabrel_end_of_run" not in done.stdout:
            raise SimFailed(f"{name}: ngspice exit {done.returncode}; {bad[:2]}; see {log}")
        return done.stdout


BAD = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|interrupted due to error|"
                 r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                 r"Unable to open input file|^Too (few|many) parameters for subcircuit|measure .* failed")


def read_raw(path):
    """A binary ngspice raw file (real or complex data) as {vector name: array}."""
    blob = Path(path).read_bytes()
    head, _, data = blob.partition(b"Binary:\n")
    text = head.decode()
    nvars = int(re.search(r"No\. Variables:\s*(\d+)", text)[1])
    npoints = int(re.search(r"No\. Points:\s*(\d+)", text)[1])
    names = re.findall(r"(?m)^\s+\d+\s+(\S+)\s+\S+", text.split("\nVariables:")[1])[:nvars]
    if re.search(r"Flags:\s*complex", text):
        values = np.frombuffer(data[: 16 * nvars * npoints], dtype="<c16").reshape(npoints, nvars)
    else:
        values = np.frombuffer(data[: 8 * nvars * npoints], dtype="<f8").reshape(npoints, nvars)
    return {name.lower(): values[:, k] for k, name in enumerate(names)}


def crossings(t, v, level, rising=True):
    """Times at which v crosses level (linear interpolation), rising or falling."""
    above = v > level
    idx = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    return t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def _instances(netlist):
    """{subcircuit: [(instance, cell or None for a transistor)]} of every subcircuit defined in `netlist`.

    A transistor is an instance line starting with N (the kit's BSIM-CMG devices); an X line names its cell last,
    before any parameters. Continuation lines are joined and inline comments (after " $") dropped."""
    lines, subckts, name = [], {}, None
    for raw in netlist.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        words = line.split(" $")[0].split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            name = words[1].lower()
            subckts[name] = []
        elif head == ".ends":
            name = None
        elif name is not None and head[0] in "nx":
            cells = [w for w in words[1:] if "=" not in w]
            subckts[name].append((head, cells[-1].lower() if head[0] == "x" else None))
    return subckts


def transistors(netlist, cell, subckts=None, seen=()):
    """Transistors in subcircuit `cell`, its X instances expanded through the subcircuits of `netlist`."""
    subckts = _instances(netlist) if subckts is None else subckts
    cell = cell.lower()
    if cell not in subckts or cell in seen:
        return 0
    return sum(1 if kind is None else transistors(netlist, kind, subckts, seen + (cell,))
               for _, kind in subckts[cell])


def device_counts(netlist, top):
    """Transistors under each block instantiated in subcircuit `top`, summed by the block's subcircuit name."""
    subckts = _instances(netlist)
    out = {}
    for _, kind in subckts.get(top.lower(), []):
        if kind is not None:
            out[kind] = out.get(kind, 0) + transistors(netlist, kind, subckts)
    return out


def cpu_seconds():
    """CPU seconds of this process and every child it waited for (ngspice runs)."""
    import resource
    own, kids = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime


def fail(message):
    """Leave with a non-zero exit: the bench's figures are void."""
    print(f"lane bench stopped: {message}", file=sys.stderr)
    raise SystemExit(1)
