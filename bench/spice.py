# ---------------------------------------------------------------------------
# spice.py    ngspice runner, corner header and block netlist
# ---------------------------------------------------------------------------
import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OSDI = PDK_ROOT / "asap7/models/osdi/bsimcmg.osdi"
KIT_NETLIST = PDK_ROOT / "asap7/netlist/asap7sc7p5t_28_R.sp"
LIMITS = ROOT / "signoff/kavrel.limits.toml"


class SimulationError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Corner
# ---------------------------------------------------------------------------

def corner(name=None):
    """Corner values, from signoff's environment or else from the locked limits."""
    if os.environ.get("SIGNOFF_CORNER") and name in (None, os.environ["SIGNOFF_CORNER"]):
        return {
            "name":    os.environ["SIGNOFF_CORNER"],
            "process": os.environ["SIGNOFF_PROCESS"],
            "vdd":     float(os.environ["SIGNOFF_VDD"]),
            "temp":    float(os.environ["SIGNOFF_TEMP"]),
            "rscale":  float(os.environ["SIGNOFF_RSCALE"]),
            "cscale":  float(os.environ["SIGNOFF_CSCALE"]),
            "cwire":   float(os.environ["SIGNOFF_CWIRE"]),
        }
    name = name or "tt_25c"
    table = tomllib.loads(LIMITS.read_text())
    for entry in table["corner"]:
        if entry["name"] == name:
            values = {"name": name, "process": entry["process"],
                      "vdd": float(entry["vdd"]), "temp": float(entry["temp"])}
            values.update({k: float(v) for k, v in entry["params"].items()})
            return values
    raise KeyError(f"no corner {name!r} in {LIMITS.name}")


def header(name=None):
    """Models, temperature and corner parameters, as signoff writes them."""
    if os.environ.get("SIGNOFF_HEADER") and name in (None, os.environ.get("SIGNOFF_CORNER")):
        return Path(os.environ["SIGNOFF_HEADER"]).read_text()
    c = corner(name)
    model = PDK_ROOT / f"asap7/models/ngspice/7nm_{c['process'].upper()}.pm"
    return (f"* {c['name']}\n.include {model}\n.option seed=1\n.temp {c['temp']:g}\n"
            f".param vdd={c['vdd']:g}\n.param rscale={c['rscale']:g}\n"
            f".param cscale={c['cscale']:g}\n.param cwire={c['cwire']:g}\n")


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

KIT_SCHEMATIC = PDK_ROOT / "asap7/netlist/asap7sc7p5t_28_R.cdl"


def kit_ports(cell):
    """Port order of a kit cell in the kit's SPICE view, which instances follow."""
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", KIT_NETLIST.read_text(), re.M | re.I)
    if not match:
        raise KeyError(f"{cell} is not in {KIT_NETLIST.name}")
    return match.group(1).split()


def kit_cell(cell):
    """One standard cell of the kit from its schematic, with the project's wire load.

    The extracted view carries tens of RC nodes a cell and tripled the loop's CPU
    time, so the cell is taken from the kit's CDL and loaded like every block.
    """
    text = KIT_SCHEMATIC.read_text()
    match = re.search(rf"^\.SUBCKT\s+{re.escape(cell)}\s+(.*?)\n(.*?)^\.ENDS", text, re.M | re.I | re.S)
    if not match:
        raise KeyError(f"{cell} is not in {KIT_SCHEMATIC.name}")
    ports = match.group(1).split()
    order = kit_ports(cell)
    if sorted(p.upper() for p in ports) != sorted(p.upper() for p in order):
        raise ValueError(f"{cell}: schematic ports {ports} differ from {order}")
    devices, nets = [], set()
    for line in match.group(2).splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        fields = line.split()
        if not fields[0].upper().startswith("M"):
            raise ValueError(f"{cell}: unexpected line {line!r}")
        params = [f for f in fields[6:] if not f.lower().startswith("w=")]
        devices.append(" ".join(["N" + fields[0]] + fields[1:6] + params))
        nets.update(fields[1:4])
    internal = sorted(n for n in nets if n.upper() not in {p.upper() for p in order})
    loads = [f"Cw{k} {net} VSS {{cwire}}" for k, net in enumerate(internal)]
    return "\n".join([f".subckt {cell} {' '.join(order)}"] + devices + loads + [".ends", ""])


def netlist(blocks=(), kit_cells=()):
    """Signoff's netlist where it gives one, else the blocks from spice/ and the kit."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    parts = [(ROOT / "spice" / f"{block}.sp").read_text() for block in blocks]
    parts += [kit_cell(cell) for cell in kit_cells]
    return "\n".join(parts)


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

SAVED = re.compile(r"\b([vi])\(([^()\s]+)\)")

# A KLU run that fails in the solver is repeated on the default solver, so
# only these failures count. Warnings of a singular matrix or a failed gmin
# stepping are left out, because they come before most operating points
# that then converge.
SOLVER_TROUBLE = re.compile(r"[Tt]imestep too small|op failed|[Tt]ransient solution failed")

# Any of these in a log fails the run.
FAILED = [r"^Error", r"[Tt]imestep too small", r"simulation\(s\) aborted", r"[Tt]ransient op failed",
          r"[Tt]ransient solution failed"]


def saves(control):
    """.save lines for every node voltage and source current that the control lines read."""
    vectors = list(dict.fromkeys(f"{kind}({name})" for line in control for kind, name in SAVED.findall(line)))
    if not vectors:
        raise ValueError("the control lines read no vector")
    return [".save " + " ".join(vectors[k:k + 8]) for k in range(0, len(vectors), 8)]


FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def run(deck, workdir, name="deck", expect_end=True):
    """Run one deck in batch mode with one thread; raise unless it ran to its end."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(f"osdi {OSDI}\nset num_threads=1\n")
    deck_path = workdir / f"{name}.sp"
    deck_path.write_text(deck)
    log_path = workdir / f"{name}.log"
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=workdir,
                                stdout=log, stderr=subprocess.STDOUT, env=env)
    text = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"ngspice exit {result.returncode}, see {log_path}")
    for pattern in FAILED:
        if re.search(pattern, text, re.M):
            raise SimulationError(f"{pattern!r} in {log_path}")
    if expect_end and "run_done" not in text:
        raise SimulationError(f"no run_done marker in {log_path}: analysis did not finish")
    return text


# Decks that hold the SSA beside the shunt and the DCR find the trim loop's
# level through a 1 Gohm node next to millisiemens of shunt and DCR. At
# ss_m40c and ff_m40c their operating points failed on poor pivots and once
# Newton's 100 iterations ran out; a pivot threshold of 0.1 and a longer
# limit found them, and move no converged answer.
SSA_OPTIONS = ".option itl1=1000 pivrel=0.1"


def with_ssa_options(deck):
    """A deck with SSA_OPTIONS at its top level, ahead of its control block."""
    return _before_control(deck, SSA_OPTIONS)


def from_gmin(deck):
    """The same deck started by gmin stepping (.option noopiter) instead of plain Newton."""
    return _before_control(deck, ".option noopiter")


def _before_control(deck, line):
    if "\n.control" not in deck:
        raise ValueError("the deck has no .control block")
    return deck.replace("\n.control", f"\n{line}\n.control", 1)


def run_or_from_gmin(deck, workdir, name="deck", expect_end=True):
    """Run a deck, and once more from gmin stepping if it fails in the solver."""
    return run_first([deck, from_gmin(deck)], workdir, name, expect_end)


def run_first(decks, workdir, name="deck", expect_end=True, trouble=SOLVER_TROUBLE):
    """Run the first of several decks that ends, moving to the next only after a solver failure.

    The log of a failed attempt is kept beside the run's own as name.tryN.log.
    """
    decks = list(decks)
    if not decks:
        raise ValueError("no deck to run")
    for index, deck in enumerate(decks):
        try:
            return run(deck, workdir, name, expect_end)
        except SimulationError:
            log = Path(workdir) / f"{name}.log"
            text = log.read_text(errors="replace") if log.exists() else ""
            if index == len(decks) - 1 or not trouble.search(text):
                raise
            log.replace(Path(workdir) / f"{name}.try{index + 1}.log")


# ---------------------------------------------------------------------------
# Paused run
# ---------------------------------------------------------------------------

LAST_TIME = re.compile(r"^now\s*=\s*([-+0-9.eE]+)\s*$", re.M)


class Session:
    """One ngspice run in pipe mode, paused by stop conditions and resumed from Python.

    Every command sent is kept in name.cmd beside the deck, so that
    `ngspice -p name.sp < name.cmd` repeats the run by hand, and ngspice's
    output is kept in name.log.
    """

    def __init__(self, deck, workdir, name="deck"):
        self.workdir = Path(workdir)
        self.workdir.mkdir(parents=True, exist_ok=True)
        (self.workdir / ".spiceinit").write_text(f"osdi {OSDI}\nset num_threads=1\n")
        deck_path = self.workdir / f"{name}.sp"
        deck_path.write_text(deck)
        self.log_path = self.workdir / f"{name}.log"
        self.log = open(self.log_path, "w")
        self.commands = open(self.workdir / f"{name}.cmd", "w")
        self.count = 0
        env = dict(os.environ, OMP_NUM_THREADS="1")
        self.process = subprocess.Popen(["ngspice", "-p", deck_path.name], cwd=self.workdir, env=env,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)
        try:
            self.command()
        except SimulationError:
            self.close(kill=True)
            raise

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        self.close(kill=kind is not None)
        return False

    def command(self, *lines):
        """Send command lines and return ngspice's output up to their end; raise on a failure in it."""
        self.count += 1
        marker = f"ready{self.count}"
        text = "".join(f"{line}\n" for line in lines)
        self.commands.write(text)
        self.commands.flush()
        output = []
        try:
            self.process.stdin.write(text + f"echo {marker}\n")
            self.process.stdin.flush()
            while True:
                line = self.process.stdout.readline()
                if not line:
                    raise SimulationError(f"ngspice ended during {lines!r}, see {self.log_path}")
                self.log.write(line)
                if line.strip() == marker:
                    break
                output.append(line)
        except BrokenPipeError as error:
            raise SimulationError(f"ngspice ended before {lines!r}, see {self.log_path}") from error
        finally:
            self.log.flush()
        reply = "".join(output)
        for pattern in FAILED:
            if re.search(pattern, reply, re.M):
                raise SimulationError(f"{pattern!r} in {self.log_path}")
        return reply

    def time(self):
        """Simulated time of the last accepted point."""
        reply = self.command("let now = time[length(time) - 1]", "print now")
        match = LAST_TIME.search(reply)
        if not match:
            raise SimulationError(f"no simulated time in {reply!r}")
        return float(match.group(1))

    def cpu_seconds(self):
        """CPU time of the ngspice process so far, the logic's thread included."""
        try:
            fields = Path(f"/proc/{self.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
        except OSError as error:
            raise SimulationError(f"no CPU record of ngspice: {error}") from error
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def close(self, kill=False):
        """Quit ngspice, or stop it at once where a run may still be going."""
        if kill and self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            for line in self.process.stdout:
                self.log.write(line)
            self.process.wait()
        self.log.close()
        self.commands.close()


def figures(text):
    """Every 'name = number' line of a log, the last value of a name winning."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values
