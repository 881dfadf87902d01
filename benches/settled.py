"""A mismatch sample settled once, then solved at further points as seeded operating points."""

import fcntl
import hashlib
import os
import re
import subprocess
from pathlib import Path

BITS = 7
GAIN_TAPS = 5
CONTROLS = [f"t{bit}" for bit in range(BITS)] + [f"tap{index}" for index in range(GAIN_TAPS)]
CONTROLS += ["cal", "fb", "cmn", "latch"]

# reset state of the logic: trim at mid-code, unity follower of VCM
RESET_STATE = {**{name: 0 for name in CONTROLS}, "t6": 1, "cal": 1, "fb": 1}

# Long enough for the bias to start (4 us at slow_cold) and for the amplifier to
# come near its operating point, which the first seeded solution then refines.
SETTLE = "tran 100n 10u 9.8u 100n uic"

# A mismatch sample starts from the nominal state of its corner, every node
# held at its nominal level for the initial solution and then released; a ramp
# from zero stopped with "timestep too small" on about one sample in ten
# (Design failures, "Ramps from zero that stop"). The nominal state is a DC
# solution at full supply from the fixture's starting guesses, followed by the
# same 10 us transient. It is kept under build/settled, named by a hash of all
# that it depends on, so the samples of a corner share it. Where Newton's
# method and its stepping fail, ngspice's transient fallback may give the
# starting point, since the 10 us transient follows; the state must still
# show the bias running and BIAS_OK high.
SETTLE_SAMPLE = "tran 100n 10u 9.8u 100n"
NOMINAL_CACHE = "build/settled"
FIXTURE = "benches/fixture.spice"
NOMINAL_FAILURE_WORDS = ("error", "aborted", "no convergence", "timestep too small")
MISMATCH_SECTION = re.compile(r"^(\.lib\s+\S+\s+\S+?)_mismatch[ \t]*$", re.IGNORECASE | re.MULTILINE)
SEED_OPTION = re.compile(r"\bseed\s*=\s*\S+", re.IGNORECASE)

# Drawn sizes of a few devices outside the drawn core, printed by both
# processes: equal values show that both solved the same mismatch draw.
DRAW_PROBES = [
    "@n.xdut.xcomparator.xmi1.nsg13_hv_pmos[w]",
    "@n.xdut.xcomparator.xmi2.nsg13_hv_pmos[w]",
    "@n.xdut.xtrimdac.xms6.nsg13_hv_pmos[l]",
]
DRAW_MATCH = 1e-9
END_MARK = "end of point"

# Every npn13G2 of the schematics sets selft=0, and extraction drops instance
# parameters, so the kit's default is set to the same. With self-heating on,
# the thermal node goes to NaN at -40 C and at 100 C.
SELF_HEATING_OFF = ["alterparam npn13g2 selft=0"]
DRAW = re.compile(r"^draw (\d+) (\S+)$")
FAILURE_WORDS = ("error", "aborted", "no convergence", "transient op", "timestep too small")


def spiceinit():
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    return "\n".join(lines) + "\n"


def state_nodes():
    """Nodes whose level follows a control, as (node, expression) for their nodesets.

    Every switch is driven through a logic driver (Y follows its input) and an
    up-shifter; CAL, FB and T6 reset high, so their shifters are wired inverted
    and the high output still follows the control.
    """
    shifted = [(f"d{bit}", f"db{bit}", f"t{bit}") for bit in range(BITS)]
    shifted += [(f"sel{index}", f"selb{index}", f"tap{index}") for index in range(GAIN_TAPS)]
    shifted += [("calh", "calhb", "cal"), ("fbh", "fbhb", "fb"), ("cmnh", "cmnhb", "cmn"), ("clkh", "clkhb", "latch")]
    nodes = []
    for high, low, control in shifted:
        nodes.append((f"xdut.{high}", f"{{{control}*vdd}}"))
        nodes.append((f"xdut.{low}", f"{{(1-{control})*vdd}}"))
        nodes.append((f"xdut.{control}y", f"{{{control}*vddd}}"))
        nodes.append((f"xdut.{control}yb", f"{{(1-{control})*vddd}}"))
    return nodes


def circuit_lines(header, netlist, root, bench_lines):
    lines = [
        f".include {header}",
        f".include {netlist}",
        f".include {root}/spice/pga_analog.spice",
        "VCMS VCMS 0 1.5",
        "RCM VCMS VCM 10",
        "CL VOUT 0 5p",
        "XDUT VIN VCM VOUT VDDA VDDD 0 T0 T1 T2 T3 T4 T5 T6 TAP0 TAP1 TAP2 TAP3 TAP4",
        "+ CAL FB CMN LATCH CMP BIAS_OK pga_analog",
    ]
    lines += [f"V{name.upper()} {name.upper()} 0 {{{name}*vddd}}" for name in CONTROLS]
    return lines + list(bench_lines)


def starting_guesses(root):
    """The fixture's nodesets and gmin, the one list of starting guesses for a DC solution of the amplifier."""
    path = Path(root) / FIXTURE
    try:
        lines = path.read_text().splitlines()
    except OSError as failure:
        raise RuntimeError(f"no fixture to take starting guesses from: {failure}") from failure
    guesses = [line for line in lines if line.startswith((".nodeset", ".option gmin"))]
    if not guesses:
        raise RuntimeError(f"no starting guesses in {path}")
    return guesses


def full_supply_text(title, header, netlist, root, bench_lines, start_lines, raw, probes=()):
    """The reset state at full supply from `start_lines` (nodesets or initial conditions), then 10 us."""
    lines = [f"* {title}"]
    lines += [".param " + " ".join(f"{name}={value}" for name, value in RESET_STATE.items())]
    lines += circuit_lines(header, netlist, root, bench_lines)
    lines += ["VDDA VDDA 0 {vdd}", "VDDD VDDD 0 {vddd}"]
    lines += start_lines(lines)
    lines += [
        ".option method=gear",
        ".control",
        *SELF_HEATING_OFF,
        "reset",
        SETTLE_SAMPLE,
        "set filetype=ascii",
        f"write {raw}",
        *draw_commands(probes),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def nominal_text(header, netlist, root, bench_lines, raw):
    """The reset state at full supply: a DC solution from the fixture's guesses, then a 10 us transient."""
    return full_supply_text("nominal state of the corner", header, netlist, root, bench_lines,
                            lambda lines: starting_guesses(root), raw)


def draw_commands(probes=DRAW_PROBES):
    lines = []
    for index, probe in enumerate(probes):
        lines += [f"let draw{index} = {probe}", f'echo "draw {index} $&draw{index}"']
    return lines


def draws(output, count=len(DRAW_PROBES)):
    """The probed sizes printed in `output`, in probe order."""
    found = {}
    for line in output.splitlines():
        match = DRAW.match(line.strip())
        if match:
            try:
                found[int(match.group(1))] = float(match.group(2))
            except ValueError as failure:
                raise RuntimeError(f"unreadable probe line: {line.strip()}") from failure
    if sorted(found) != list(range(count)):
        raise RuntimeError(f"the sizes of the mismatch probes were not all printed: {sorted(found)}")
    return [found[index] for index in range(count)]


def same_draw(first, second):
    if len(first) != len(second):
        return False
    return all(abs(a - b) <= DRAW_MATCH * max(abs(a), abs(b)) for a, b in zip(first, second))


def points_text(header, netlist, root, bench_lines, seed):
    """The deck of the operating points, every node guessed from `seed` or from the controls."""
    driven = state_nodes()
    driven_names = {node for node, _ in driven}
    guessed = sorted(node for node in seed if node not in driven_names)
    lines = ["* operating points seeded from the settled state"]
    lines += [".param " + " ".join(f"{name}={value}" for name, value in RESET_STATE.items())]
    lines += circuit_lines(header, netlist, root, bench_lines)
    lines += ["VDDA VDDA 0 {vdd}", "VDDD VDDD 0 {vddd}"]
    lines += [f".param s{index}={seed[node]:.9g}" for index, node in enumerate(guessed)]
    lines += [f".nodeset v({node})={{s{index}}}" for index, node in enumerate(guessed)]
    lines += [f".nodeset v({node})={expression}" for node, expression in driven]
    lines += [".option gmin=1e-15", ".end", ""]
    return "\n".join(lines), guessed


def read_raw(text):
    """Names, number of points and the values at the last point of a real ascii raw file."""
    lines = text.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        values = [float(line.split()[-1]) for line in lines[lines.index("Values:") + 1:] if line.strip()]
    except (StopIteration, ValueError, IndexError) as failure:
        raise RuntimeError(f"unreadable raw file: {failure}") from failure
    if points < 1 or len(values) != count * points:
        raise RuntimeError(f"raw file holds {len(values)} values, not {count} x {points}")
    return names, points, values[-count:]


def last_point(text):
    """Node voltages at the last point of an ascii raw file, device-internal nodes left out."""
    names, _, last = read_raw(text)
    return {name[2:-1]: value for name, value in zip(names, last)
            if name.startswith("v(") and name.endswith(")") and "#" not in name}


def failure_in(output, words=FAILURE_WORDS):
    """The first line of ngspice output that reports a failure, or None."""
    for line in output.splitlines():
        lowered = line.strip().lower()
        if any(word in lowered for word in words):
            return line.strip()
    return None


def run_batch(deck, workdir, timeout=900):
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, capture_output=True,
                            text=True, timeout=timeout)
    output = result.stdout + result.stderr
    deck.with_suffix(".log").write_text(output)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode} on {deck.name}")
    return output


def nominal_header(text):
    """The header with each mismatch section of the kit swapped for the nominal one of the same corner.

    Comments and the seed go too, so that every sample of a corner gives the same text.
    """
    lines = [line for line in MISMATCH_SECTION.sub(r"\1", text).splitlines() if not line.startswith("*")]
    return "\n".join(SEED_OPTION.sub("", line) for line in lines) + "\n"


def source_nodes(lines):
    """Nodes tied to a voltage source in `lines`, in lower case; no initial condition may hold them."""
    nodes = set()
    for line in lines:
        words = line.split()
        if words and words[0][0] in "vV" and len(words) >= 3:
            nodes.update(word.lower() for word in words[1:3])
    return nodes - {"0"}


def settle_from_text(header, netlist, root, bench_lines, start, raw):
    """Transient of the sample at full supply, started from the node voltages `start`."""
    def initial_conditions(lines):
        held = source_nodes(lines)
        return [f".ic v({node})={value:.9g}" for node, value in sorted(start.items()) if node not in held]

    return full_supply_text("settling transient from the nominal state of the corner", header, netlist, root,
                            bench_lines, initial_conditions, raw, DRAW_PROBES)


def transient_end(deck, text, workdir, words=FAILURE_WORDS):
    """Last point of the transient deck `text`, and the deck's output."""
    raw = workdir / "settle.raw"
    deck.write_text(text)
    output = run_batch(deck, workdir)
    failure = failure_in(output, words)
    if failure is not None:
        raise RuntimeError(f"settling transient: {failure}")
    if not raw.exists():
        raise RuntimeError("settling transient wrote no raw file")
    voltages = last_point(raw.read_text())
    raw.unlink()
    return voltages, output


def nominal_state(header, netlist, deck_text, workdir, depends=(), check=None):
    """Node voltages at the end of the transient `deck_text(header)` on the nominal models of the corner.

    The result is kept under build/settled, named by a hash of the nominal
    header, the netlist, the deck and the files in `depends`, and a lock lets
    the samples of a corner wait for the first of them rather than repeat it.
    """
    header_text = nominal_header(Path(header).read_text())
    key = hashlib.sha256()
    # the deck names this sample's netlist file, whose text is hashed instead
    parts = [header_text, Path(netlist).read_text(), deck_text("HEADER").replace(str(netlist), "NETLIST")]
    parts += [Path(path).read_text() for path in depends]
    for part in parts:
        key.update(part.encode() + b"\0")
    cache = Path(__file__).resolve().parent.parent / NOMINAL_CACHE
    cache.mkdir(parents=True, exist_ok=True)
    stored = cache / f"{key.hexdigest()}.txt"
    with open(cache / f"{key.hexdigest()}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not stored.exists():
            place = Path(workdir) / "nominal"
            place.mkdir(exist_ok=True)
            (place / ".spiceinit").write_text(spiceinit())
            (place / "header.spice").write_text(header_text)
            voltages, _ = transient_end(place / "settle.sp", deck_text(place / "header.spice"), place,
                                        NOMINAL_FAILURE_WORDS)
            if check is not None:
                check(voltages)
            partial = stored.with_suffix(".part")
            partial.write_text("".join(f"{node} {value!r}\n" for node, value in sorted(voltages.items())))
            partial.replace(stored)
    try:
        return {line.split()[0]: float(line.split()[1]) for line in stored.read_text().splitlines()}
    except (IndexError, ValueError) as failure:
        raise RuntimeError(f"unreadable nominal state {stored}: {failure}") from failure


def running(voltages):
    """Fails unless the bias runs (NB above 0.4 V) and BIAS_OK is high at the logic's side."""
    if voltages.get("xdut.nb", 0.0) < 0.4 or voltages.get("bias_ok", 0.0) < 0.6:
        raise RuntimeError(f"nominal state without a running bias: NB {voltages.get('xdut.nb')}, "
                           f"BIAS_OK {voltages.get('bias_ok')}")


def settle(header, netlist, root, bench_lines, workdir):
    """Node voltages of the sample in its reset state, settled from its corner's nominal state."""
    start = nominal_state(header, netlist,
                          lambda nominal: nominal_text(nominal, netlist, root, bench_lines, "settle.raw"),
                          workdir, [Path(root) / "spice/pga_analog.spice", Path(root) / FIXTURE], running)
    text = settle_from_text(header, netlist, root, bench_lines, start, "settle.raw")
    voltages, output = transient_end(workdir / "settle.sp", text, workdir)
    return voltages, draws(output)


def environment():
    """The run folder, header and netlist that signoff hands a command bench, with the folder's .spiceinit."""
    workdir = Path(os.environ["SIGNOFF_DIR"])
    (workdir / ".spiceinit").write_text(spiceinit())
    return workdir, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]


def open_points(header, netlist, root, bench_lines, workdir):
    """A Points session on the sample settled from its corner's nominal state."""
    voltages, settled_draws = settle(header, netlist, root, bench_lines, workdir)
    deck, guessed = points_text(header, netlist, root, bench_lines, voltages)
    return Points(deck, guessed, workdir, settled_draws, settled_voltages=voltages)


def nearest(solved, controls):
    """Voltages of the solved point with the fewest controls unlike `controls`, the latest on a tie."""
    best = None
    for known, voltages in solved:
        distance = sum(known.get(name) != value for name, value in controls.items())
        if best is None or distance <= best[0]:
            best = (distance, voltages)
    return None if best is None else best[1]


class Points:
    """One ngspice process in pipe mode, so every point is solved on the same mismatch draw.

    Each point's nodesets are the node voltages of the solved point whose
    controls differ from the new ones in the fewest places (the settled state
    to begin with), with the switch levels taken from the new controls. Going
    from normal operation back to the calibration state in one step did not
    converge at slow_cold, while each search step did.
    """

    def __init__(self, deck_text, guessed, workdir, settled_draws, probes=DRAW_PROBES, settled_voltages=None,
                 setup=SELF_HEATING_OFF):
        self.setup = list(setup)
        # options for the next points that `reset` would undo, such as the temperature
        self.after_reset = []
        self.guessed = guessed
        self.settled_draws = settled_draws
        self.probes = probes
        self.workdir = Path(workdir)
        self.solved = [(dict(RESET_STATE), settled_voltages)] if settled_voltages else []
        self.log = []
        deck = self.workdir / "points.sp"
        deck.write_text(deck_text)
        self.process = subprocess.Popen(
            ["ngspice", "-p", str(deck)],
            cwd=self.workdir,
            stdin=subprocess.PIPE,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
            bufsize=1,
        )
        self.count = 0

    def solve(self, settings, commands=()):
        """Operating point at `settings`, then `commands`; returns the output lines of the commands."""
        self.count += 1
        raw = f"point{self.count}.raw"
        controls = {**RESET_STATE, **settings}
        lines = [f"alterparam {name}={value}" for name, value in controls.items()]
        seed = nearest(self.solved, controls)
        if seed is not None:
            lines += [f"alterparam s{index}={seed[node]:.9g}" for index, node in enumerate(self.guessed)
                      if node in seed]
        lines += [*self.setup, "reset", *self.after_reset, "optran 1 1 1 0 10u 0", "op", "set filetype=ascii",
                  f"write {raw}",
                  'echo "operating point written"']
        if self.count == 1:
            lines += draw_commands(self.probes)
        lines += list(commands)
        lines += [f'echo "{END_MARK}"']
        output = self.send(lines).splitlines()

        # the prompt echoes each command, so the mark is a whole line of its own
        written = [index for index, line in enumerate(output) if line.strip() == "operating point written"]
        failure = failure_in("\n".join(output))
        path = self.workdir / raw
        if not written or failure is not None or not path.exists():
            raise RuntimeError(f"point {settings}: {failure or 'no operating point'}")
        if self.count == 1 and not same_draw(draws("\n".join(output), len(self.probes)), self.settled_draws):
            raise RuntimeError("the operating points were not solved on the settled mismatch draw")
        self.solved.append((controls, last_point(path.read_text())))
        path.unlink()
        return output[written[0] + 1:]

    def send(self, lines):
        self.process.stdin.write("\n".join(lines) + "\n")
        self.process.stdin.flush()
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise RuntimeError("ngspice ended early:\n" + "".join(self.log[-30:]))
            self.log.append(line)
            if line.strip() == END_MARK:
                return "".join(output)
            output.append(line)

    def close(self):
        (self.workdir / "ngspice.log").write_text("".join(self.log))
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=60)
