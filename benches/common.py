"""Deck writing and ngspice runs shared by every bench of ishlock."""

import json
import multiprocessing
import os
import resource
import re
import subprocess
import threading
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
XSCHEM_BUILD = ROOT / "build" / "xschem"
SPICE_DIR = ROOT / "spice"

PROCESS_MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}
KIT_CELLS = "asap7sc7p5t_28_R.sp"


# junction areas of every device, per fin: the model card's fin width and a diffusion of half the
# 34 nm between two gates at the 54 nm gate pitch, as every diffusion were shared (the smallest
# estimate); the device symbols in xschem/ carry the same rule
FIN_WIDTH_M = 6.5e-9
DIFFUSION_M = 17e-9


def junction_areas(nfin):
    """ASEJ, ADEJ, PSEJ and PDEJ of a device of NFIN fins, as instance parameters."""
    area = nfin * FIN_WIDTH_M * DIFFUSION_M
    perimeter = nfin * 2 * (FIN_WIDTH_M + DIFFUSION_M)
    return f"asej={area:.6g} adej={area:.6g} psej={perimeter:.6g} pdej={perimeter:.6g}"


class SimulationError(RuntimeError):
    """A simulation failed, aborted or left a measure unset."""


@dataclass
class Corner:
    name: str = "tt"
    process: str = "tt"
    vdd: float = 0.7
    temp: float = 25.0
    rscale: float = 1.0
    cscale: float = 1.0
    wire: float = 1.0
    seed: int = 1

    @classmethod
    def from_env(cls, env=None):
        env = os.environ if env is None else env
        seed = env.get("SIGNOFF_SEED") or "1"
        return cls(
            name=env.get("SIGNOFF_CORNER", "tt"),
            process=env.get("SIGNOFF_PROCESS", "tt"),
            vdd=float(env.get("SIGNOFF_VDD", "0.7")),
            temp=float(env.get("SIGNOFF_TEMP", "25")),
            rscale=float(env.get("SIGNOFF_RSCALE", "1")),
            cscale=float(env.get("SIGNOFF_CSCALE", "1")),
            wire=float(env.get("SIGNOFF_WIRE", "1")),
            seed=int(seed),
        )


def corner_named(name, limits=ROOT / "signoff" / "ishlock.limits.toml"):
    """A corner of the locked limits by name, for runs outside signoff."""
    import tomllib

    with open(limits, "rb") as stream:
        corners = tomllib.load(stream).get("corner", [])
    for entry in corners:
        if entry["name"] == name:
            params = entry.get("params", {})
            return Corner(name=name, process=entry["process"], vdd=float(entry["vdd"]), temp=float(entry["temp"]),
                          rscale=float(params.get("rscale", 1)), cscale=float(params.get("cscale", 1)),
                          wire=float(params.get("wire", 1)))
    known = ", ".join(entry["name"] for entry in corners)
    raise ValueError(f"no corner {name} in {limits.name} (corners: {known})")


def read_json(path, error=None):
    """The JSON mapping in the file PATH; a missing file, or one that holds no JSON mapping, raises ERROR
    (SimulationError if not given)."""
    error = error or SimulationError
    path = Path(path)
    if not path.is_file():
        raise error(f"missing {path}")
    try:
        value = json.loads(path.read_text())
    except json.JSONDecodeError as failure:
        raise error(f"{path}: not JSON ({failure})") from failure
    if not isinstance(value, dict):
        raise error(f"{path}: not a JSON mapping")
    return value


def workers(env=None):
    """ngspice runs a bench keeps going at once, from ISHLOCK_WORKERS (2 when unset)."""
    env = os.environ if env is None else env
    text = env.get("ISHLOCK_WORKERS", "2")
    if not text.strip().isdigit() or int(text) < 1:
        raise ValueError(f"ISHLOCK_WORKERS must be a positive whole number, not {text!r}")
    return int(text)


BACKGROUND_NICE = 10


def background_priority(nice=os.nice):
    """Run this bench and the simulations it starts at a lower priority, so that the loop bench's
    serial runs take the cores first while every bench of every corner runs at once."""
    current = nice(0)
    if current < BACKGROUND_NICE:
        nice(BACKGROUND_NICE - current)
    return max(current, BACKGROUND_NICE)


def cpu_minutes():
    """CPU of this process and of every simulation it started and waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total / 60


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    return Path(root)


def header_lines(corner, seed=None):
    """The corner's models and parameters, as signoff writes them, plus mismatch off."""
    lines = []
    # ngspice keeps the first seed it reads, and signoff's header sets one of its own, so a run's
    # own seed goes ahead of the header or every seed of the mismatch bench draws the same sample
    if seed is not None:
        lines.append(f".option seed={int(seed)}")
    header = os.environ.get("SIGNOFF_HEADER")
    if header:
        if not Path(header).is_file():
            raise SimulationError(f"missing header {header}")
        lines.append(f".include {header}")
    else:
        models = pdk_root() / "asap7" / "models" / "ngspice" / PROCESS_MODELS[corner.process]
        lines += [
            f".include {models}",
            f".temp {corner.temp:g}",
            f".param vdd={corner.vdd:g}",
            f".param rscale={corner.rscale:g}",
            f".param cscale={corner.cscale:g}",
            f".param wire={corner.wire:g}",
        ]
    return lines


KIT_DEVICE = re.compile(r"^(M\S*)(\s.*?)\s[Ww]=\S+(.*)$")
KIT_SHORT = re.compile(r"^(R\S*\s+\S+\s+\S+\s+)1e-05(\s|$)", re.I)


def kit_netlist():
    """The kit's cells in the form ngspice runs with OSDI devices (N instances, no W), as signoff writes them."""
    target = XSCHEM_BUILD.parent / "kit" / KIT_CELLS.replace(".sp", ".spice")
    source = pdk_root() / "asap7" / "netlist" / KIT_CELLS
    newest = max(source.stat().st_mtime, Path(__file__).stat().st_mtime)
    if target.is_file() and target.stat().st_mtime >= newest:
        return target
    target.parent.mkdir(parents=True, exist_ok=True)
    # the extraction's 10 uohm shorts stall ngspice's default Sparse solver in transient, so they become 1 mohm
    lines = [KIT_SHORT.sub(r"\g<1>1e-03\2", KIT_DEVICE.sub(r"N\1\2\3", line))
             for line in source.read_text(errors="replace").splitlines()]
    partial = target.with_name(f"{target.name}.{os.getpid()}.{threading.get_ident()}")
    partial.write_text("\n".join(lines) + "\n")
    partial.replace(target)
    return target


def signoff_cells(netlist, folder):
    """signoff's cell netlist with the kit's 10 uohm shorts at 1 mohm, written into FOLDER."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SimulationError(f"missing netlist {netlist}")
    lines = [KIT_SHORT.sub(r"\g<1>1e-03\2", line) for line in netlist.read_text(errors="replace").splitlines()]
    target = Path(folder) / "cells_run.spice"
    # decks that share a folder write the same text, so each replaces the file whole
    partial = target.with_name(f"{target.name}.{os.getpid()}.{threading.get_ident()}")
    partial.write_text("\n".join(lines) + "\n")
    partial.replace(target)
    return target


def netlist_lines(cells=(), levels=(), folder="."):
    """Leaf cells (signoff's netlist, else the xschem build and the kit) and SPICE levels."""
    lines = []
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist:
        lines.append(f".include {signoff_cells(netlist, folder)}")
    else:
        kit_used = False
        for cell in cells:
            if cell.endswith("_ASAP7_75t_R"):
                kit_used = True
                continue
            path = XSCHEM_BUILD / f"{cell}.spice"
            if not path.is_file():
                raise SimulationError(f"missing netlist {path}; run make xschem")
            lines.append(f".include {path}")
        if kit_used:
            lines.append(f".include {kit_netlist()}")
    for level in levels:
        path = SPICE_DIR / level
        if not path.is_file():
            raise SimulationError(f"missing netlist {path}")
        lines.append(f".include {path}")
    return lines


def write_spiceinit(folder):
    osdi = pdk_root() / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    Path(folder, ".spiceinit").write_text(f"osdi {osdi}\nset num_threads=1\n")


def write_deck(folder, name, title, corner, body, cells=(), levels=(), seed=None, mismatch=0.0):
    """Write NAME.sp in FOLDER; BODY is the bench's own text (sources, loads, analysis, control)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    text = [f"* {title}"]
    text += header_lines(corner, seed)
    text.append(f".param mismatch={mismatch:g}")
    text += netlist_lines(cells, levels, folder)
    text.append(body.rstrip())
    text.append(".end")
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(text) + "\n")
    return deck


FAILURE_PATTERNS = (
    r"timestep too small",
    r"\baborted\b",
    r"simulation interrupted",
    r"^error",
    r"\berror:",
    r"singular matrix",
    r"could not find",
    r"unknown subckt",
    r"no such file",
    r"fatal",
    r"not a valid .* line, ignored",
)


def check_log(text):
    """Raise SimulationError on any failure that ngspice reports without a non-zero exit.

    A singular matrix met inside gmin or source stepping is part of that search for the operating
    point, and it counts only if the stepping it belongs to fails.
    """
    stepping = None
    for line in text.splitlines():
        low = line.strip().lower()
        if re.match(r"note: starting .*stepping", low):
            stepping = []
        elif re.match(r"note: .*stepping completed", low):
            stepping = None
            continue
        if stepping is not None and "singular matrix" in low:
            stepping.append(line.strip())
            continue
        if re.match(r"warning: .*stepping failed", low) and stepping:
            raise SimulationError(f"ngspice: {stepping[0]}")
        for pattern in FAILURE_PATTERNS:
            if re.search(pattern, low):
                raise SimulationError(f"ngspice: {line.strip()}")
        if re.match(r"^\S+\s*=?\s*failed", low) or " failed" in low and "meas" in low:
            raise SimulationError(f"measure failed: {line.strip()}")
    if stepping:
        raise SimulationError(f"ngspice: {stepping[0]}")


def run_ngspice(deck):
    """Run one deck in its own folder, one thread, and return its log."""
    return run_ngspice_timed(deck)[0]


def run_ngspice_timed(deck):
    """Run one deck as run_ngspice does; its log and the CPU seconds of that ngspice alone.

    The CPU comes from the child's own accounting, because runs that share a process in threads
    would each see the others' children in RUSAGE_CHILDREN.
    """
    deck = Path(deck)
    log = deck.with_suffix(".log")
    with open(log, "w") as out:
        proc = subprocess.Popen(
            ["ngspice", "-b", deck.name],
            cwd=deck.parent,
            stdout=out,
            stderr=subprocess.STDOUT,
            stdin=subprocess.DEVNULL,
            env={**os.environ, "OMP_NUM_THREADS": "1"},
        )
        _, status, usage = os.wait4(proc.pid, 0)
        proc.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    text = log.read_text(errors="replace")
    try:
        if proc.returncode != 0:
            raise SimulationError(f"ngspice exited {proc.returncode} on {deck.name}; see {log}")
        check_log(text)
    except SimulationError as error:
        error.cpu_seconds = cpu
        raise
    return text, cpu


MEAS_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)(?:\s|$)")


def read_measures(text, names):
    """Values printed as 'name = number' for each NAME; a missing one is an error."""
    found = {}
    for line in text.splitlines():
        match = MEAS_LINE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    values = {}
    for name in names:
        key = name.lower()
        if key not in found:
            raise SimulationError(f"measure {name} was not printed")
        values[name] = found[key]
    return values


def read_wrdata(path):
    """Columns of an ngspice wrdata file (pairs of time and value) as lists of floats."""
    import numpy as np

    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing waveform file {path}")
    with open(path) as stream:
        first = stream.readline().split()
    # wr_vecnames puts the vector names on the first line
    try:
        float(first[0] if first else "")
        header = 0
    except ValueError:
        header = 1
    data = np.loadtxt(path, ndmin=2, skiprows=header)
    if data.size == 0:
        raise SimulationError(f"empty waveform file {path}")
    return data


def process_pool(workers):
    """A pool of WORKERS processes started fresh rather than forked.

    The benches run a pool while another thread of theirs runs a simulation, and a child forked
    then can inherit a lock that thread holds and wait on it for ever (seen as a hung loop bench).
    """
    return ProcessPoolExecutor(max_workers=max(1, workers), mp_context=multiprocessing.get_context("spawn"))
