"""A mismatch sample settled once, then solved at further points as seeded operating points."""

import os
import re
import subprocess
import sys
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

# Each sample settles on its own draw inside its own run folder: a DC solution
# at full supply from the fixture's starting guesses, then the same 10 us in
# the reset state. Nothing is kept between runs. Before the fixture guessed
# the whole bias cell, the DC solution failed on one sample in 60 at tt, a
# different one with each change of the netlist, so a sample whose DC
# solution fails settles from its own ramp from zero instead, which stopped
# on one sample in 60 at slow_cold (Design failures, "Settling without shared
# state").
SETTLE_SAMPLE = "tran 100n 10u 9.8u 100n"
# VCM comes from a stage on the same supply and rises with it
RAMPED_SUPPLIES = ["VDDA VDDA 0 pwl(0 0 1u {vdd})", "VDDD VDDD 0 pwl(0 0 1u {vddd})"]
RAMPED_COMMON_MODE = "VCMS VCMS 0 pwl(0 0 1u 1.5)"
FIXTURE = "benches/fixture.spice"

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


def circuit_lines(header, netlist, root, bench_lines, common_mode="VCMS VCMS 0 1.5"):
    lines = [
        f".include {header}",
        f".include {netlist}",
        f".include {root}/spice/pga_analog.spice",
        common_mode,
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


def settle_text(header, netlist, root, bench_lines, raw, probes=DRAW_PROBES):
    """The sample in its reset state at full supply: a DC solution from the fixture's guesses, then 10 us."""
    lines = ["* settling transient of the sample"]
    lines += [".param " + " ".join(f"{name}={value}" for name, value in RESET_STATE.items())]
    lines += circuit_lines(header, netlist, root, bench_lines)
    lines += ["VDDA VDDA 0 {vdd}", "VDDD VDDD 0 {vddd}"]
    lines += starting_guesses(root)
    return "\n".join(lines + settle_control(SETTLE_SAMPLE, raw, probes))


def ramp_text(header, netlist, root, bench_lines, raw, probes=DRAW_PROBES):
    """The sample in its reset state from zero, supplies and VCM ramped in 1 us, for 10 us."""
    lines = ["* settling transient of the sample from zero"]
    lines += [".param " + " ".join(f"{name}={value}" for name, value in RESET_STATE.items())]
    lines += circuit_lines(header, netlist, root, bench_lines, RAMPED_COMMON_MODE)
    lines += RAMPED_SUPPLIES
    return "\n".join(lines + settle_control(SETTLE, raw, probes))


def settle_control(analysis, raw, probes):
    return [
        ".option method=gear",
        ".control",
        *SELF_HEATING_OFF,
        "reset",
        analysis,
        "set filetype=ascii",
        f"write {raw}",
        *draw_commands(probes),
        ".endc",
        ".end",
        "",
    ]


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


def running(voltages):
    """Fails unless the bias runs (NB above 0.4 V) and BIAS_OK is high at the logic's side."""
    if voltages.get("xdut.nb", 0.0) < 0.4 or voltages.get("bias_ok", 0.0) < 0.6:
        raise RuntimeError(f"settled without a running bias: NB {voltages.get('xdut.nb')}, "
                           f"BIAS_OK {voltages.get('bias_ok')}")


def settle(header, netlist, root, bench_lines, workdir):
    """Node voltages of the sample in its reset state and its probed sizes, settled in `workdir`.

    Where the sample's DC solution fails, it settles from its own ramp from
    zero instead, and the run fails only when both do.
    """
    workdir = Path(workdir)
    try:
        text = settle_text(header, netlist, root, bench_lines, "settle.raw")
        voltages, output = transient_end(workdir / "settle.sp", text, workdir)
        running(voltages)
    except RuntimeError as failure:
        print(f"DC solution failed ({failure}), settling from zero", file=sys.stderr)
        text = ramp_text(header, netlist, root, bench_lines, "settle.raw")
        voltages, output = transient_end(workdir / "ramp.sp", text, workdir)
        running(voltages)
    return voltages, draws(output)


def environment():
    """The run folder, header and netlist that signoff hands a command bench, with the folder's .spiceinit."""
    workdir = Path(os.environ["SIGNOFF_DIR"])
    (workdir / ".spiceinit").write_text(spiceinit())
    return workdir, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]


def open_points(header, netlist, root, bench_lines, workdir):
    """A Points session on the sample, settled first in its own run folder."""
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
