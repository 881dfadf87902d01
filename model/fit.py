"""Fit of the Verilog-A model to block runs, and runs of the compiled model in ngspice."""

import math
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "gridtrim.va"
BITS = 7
MID_CODE = 1 << (BITS - 1)
GAINS_DB = (0, 6, 12, 18, 24)
FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)$")


def columns(path, count):
    """x and `count` y columns of a wrdata file (x, y pairs), or RuntimeError."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as failure:
        raise RuntimeError(f"unreadable data file {path}: {failure}") from failure
    if data.shape[1] != 2 * count or data.shape[0] < 3 or not np.all(np.isfinite(data)):
        raise RuntimeError(f"{path}: expected {count} finite columns of data, found {data.shape}")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


# open loop

def open_loop(frequency, magnitude, phase_deg):
    """A0, gain-bandwidth and output pole of A(s) = A0 / ((1 + s/p1)(1 + s/p2)).

    A0 is the gain at the lowest frequency, the gain-bandwidth is |A| f in
    the single-pole stretch a decade and more below the unity-gain
    frequency, and the output pole gives the phase lag at the unity-gain
    frequency beyond the dominant pole's.
    """
    frequency = np.asarray(frequency, float)
    magnitude = np.asarray(magnitude, float)
    phase_deg = np.asarray(phase_deg, float)
    if frequency.size < 10 or np.any(np.diff(frequency) <= 0):
        raise ValueError("open-loop sweep too short or not rising in frequency")
    a0 = magnitude[0]
    if not a0 > 10:
        raise ValueError(f"open-loop gain {a0:.3g} at {frequency[0]:.3g} Hz is no op amp's")
    if magnitude[-1] >= 1:
        raise ValueError("the sweep ends above the unity-gain frequency")
    crossing = int(np.argmax(magnitude < 1))
    ugf = crossing_frequency(frequency, magnitude, crossing, 1.0)

    # single-pole stretch: between 30 times the dominant pole and a tenth of the crossing
    rough_pole = frequency[int(np.argmax(magnitude < a0 / math.sqrt(2)))]
    stretch = (frequency > 30 * rough_pole) & (frequency < ugf / 10)
    if np.count_nonzero(stretch) < 3:
        raise ValueError("no single-pole stretch between the dominant pole and the crossing")
    gbw = float(np.median(magnitude[stretch] * frequency[stretch]))
    pole1 = gbw / a0

    # phase from the continuous phase, wrapped near -90 deg at the stretch
    lag = -np.interp(math.log(ugf), np.log(frequency), phase_deg)
    excess = lag - math.degrees(math.atan(ugf / pole1))
    if not 0 < excess < 90:
        raise ValueError(f"phase at the unity-gain frequency {-lag:.1f} deg leaves no output pole")
    pole2 = ugf / math.tan(math.radians(excess))
    return {"a0": float(a0), "gbw": gbw, "fp2": float(pole2), "ugf": float(ugf)}


def crossing_frequency(frequency, value, index, level):
    """Frequency where `value` falls through `level` between points index-1 and index, on log f."""
    if index < 1:
        raise ValueError("the response starts below the level it should fall through")
    f0, f1 = math.log(frequency[index - 1]), math.log(frequency[index])
    v0, v1 = value[index - 1], value[index]
    return math.exp(f0 + (level - v0) * (f1 - f0) / (v1 - v0))


def bandwidth(frequency, gain_db):
    """-3 dB frequency below the flat gain at the sweep's first point."""
    frequency = np.asarray(frequency, float)
    gain_db = np.asarray(gain_db, float)
    level = gain_db[0] - 3
    below = np.flatnonzero(gain_db < level)
    if below.size == 0:
        raise ValueError("the response never falls 3 dB")
    return crossing_frequency(frequency, gain_db, int(below[0]), level)


# linear range

def linear_range(time, vin, vout, windows, band=0.01):
    """(VIN, VOUT) where dVOUT/dVIN first leaves `band` of its value at the start, in each ramp window.

    `windows` holds (start, end) times of ramps that leave VCM; the slope at
    the start of the first is the reference.
    """
    time, vin, vout = (np.asarray(x, float) for x in (time, vin, vout))
    if time.size < 10 or np.any(np.diff(time) <= 0):
        raise ValueError("ramp record too short or not rising in time")
    # VIN stands still between the ramps, where the slope is left undefined
    with np.errstate(divide="ignore", invalid="ignore"):
        slope = np.gradient(vout, time) / np.gradient(vin, time)
    reference = np.interp(windows[0][0], time, slope)
    if not reference > 0:
        raise ValueError(f"incremental gain {reference:.3g} at VCM is no amplifier's")
    ends = []
    for start, end in windows:
        inside = np.flatnonzero((time >= start) & (time <= end))
        leaving = inside[np.abs(slope[inside] / reference - 1) > band]
        if leaving.size == 0:
            raise ValueError(f"the ramp from {start:.3g} s ended before the gain left its band")
        ends.append((float(vin[leaving[0]]), float(vout[leaving[0]])))
    return ends


# trim DAC

CARRY_CODES = sorted({0, (1 << BITS) - 1} | {code for bit in range(BITS) for code in ((1 << bit) - 1, 1 << bit)})


def trim_transfer(offsets):
    """Mid-code offset, step and worst DNL from offsets at each major carry and both ends.

    `offsets` maps code to input-referred offset. The step is the end-point
    slope from code 0 to 127, and the DNL is taken at each carry from code
    2^k - 1 to 2^k, where a bit's weight error shows in full.
    """
    missing = [code for code in CARRY_CODES if code not in offsets]
    if missing:
        raise ValueError(f"no offset at codes {missing}")
    top = (1 << BITS) - 1
    step = (offsets[top] - offsets[0]) / top
    if not step > 0:
        raise ValueError(f"trim step {step:.3g} V: a higher code must move the offset up")
    carries = [(offsets[1 << bit] - offsets[(1 << bit) - 1]) / step - 1 for bit in range(BITS)]
    return {
        "vos": float(offsets[MID_CODE]),
        "lsb": float(step),
        "dnl": float(max(carries, key=abs)),
        "range": float(min(offsets[MID_CODE] - offsets[0], offsets[top] - offsets[MID_CODE])),
    }


# temperature

def temperature_terms(temperatures, values, tnom=27.0):
    """Value at tnom and its first and second temperature terms, least squares on (T - tnom)."""
    temperatures = np.asarray(temperatures, float)
    values = np.asarray(values, float)
    if temperatures.size < 3 or len(set(temperatures.tolist())) < 3:
        raise ValueError("three distinct temperatures are needed for the temperature terms")
    if not np.any(np.isclose(temperatures, tnom)):
        raise ValueError(f"no run at {tnom} C")
    offsets = temperatures - tnom
    design = np.vstack([np.ones_like(offsets), offsets, offsets ** 2]).T
    (value, first, second), *_ = np.linalg.lstsq(design, values, rcond=None)
    return float(value), float(first), float(second)


def drift(temperatures, offsets, tnom=27.0):
    """Largest |offset(T) - offset(tnom)| / |T - tnom| over the temperatures other than tnom."""
    pairs = dict(zip((float(t) for t in temperatures), (float(v) for v in offsets)))
    reference = [value for temperature, value in pairs.items() if math.isclose(temperature, tnom)]
    if not reference:
        raise ValueError(f"no offset at {tnom} C")
    slopes = [abs(value - reference[0]) / abs(temperature - tnom)
              for temperature, value in pairs.items() if not math.isclose(temperature, tnom)]
    if not slopes:
        raise ValueError("no temperature other than the calibration's")
    return max(slopes)


# the compiled model

def compile_model(folder):
    """gridtrim.osdi compiled by OpenVAF into `folder`."""
    target = Path(folder) / "gridtrim.osdi"
    run = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True,
                         timeout=300)
    if run.returncode != 0 or not target.exists():
        raise RuntimeError(f"openvaf failed on {SOURCE}:\n{run.stdout}{run.stderr}")
    return target


def model_card(parameters):
    """The .model line of the fitted parameters."""
    words = " ".join(f"{name}={value:.9g}" if isinstance(value, float) else f"{name}={value}"
                     for name, value in parameters.items())
    return f".model gtm gridtrim {words}"


def circuit(parameters):
    """The model in the benches' fixture: VIN through 1 kOhm, VCM through 10 Ohm, 5 pF load."""
    return [
        model_card(parameters),
        "VCMS VCMS 0 1.5",
        "RCM VCMS VCM 10",
        "VSIG SIG VCMS dc 0 ac 1",
        "RIN SIG VIN 1k",
        "NDUT VIN VCM VOUT gtm",
        "CL VOUT 0 5p",
        # from zero, Newton's method has settled on a false operating point with
        # VOUT at a rail at unity gain, so it starts at VCM
        ".nodeset v(vout)=1.5",
    ]


def corner_lines(header):
    """Temperature, options and parameters of the corner's header; the model needs no device models."""
    try:
        lines = Path(header).read_text().splitlines()
    except OSError as failure:
        raise RuntimeError(f"no header: {failure}") from failure
    kept = [line for line in lines if line.lower().startswith((".temp", ".option", ".param"))]
    if not any(line.lower().startswith(".temp") for line in kept):
        raise RuntimeError(f"{header} sets no temperature")
    return kept


def run_deck(lines, folder, name, osdi, header=None):
    """Runs a model deck in batch mode; returns the figures it echoed as name = number."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    text = [f"* gridtrim-pga model: {name}"]
    if header is not None:
        text += corner_lines(header)
    text += list(lines)
    deck.write_text("\n".join(text).replace("OSDI", str(osdi)) + "\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                            timeout=600)
    output = result.stdout + result.stderr
    deck.with_suffix(".log").write_text(output)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode} on {deck.name}")
    for line in output.splitlines():
        lowered = line.lower()
        if any(word in lowered for word in ("error", "no convergence", "timestep too small", "not available")):
            raise RuntimeError(f"{deck.name}: {line.strip()}")
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError as failure:
                raise RuntimeError(f"{deck.name}: unreadable figure line {line.strip()}") from failure
    return figures


def model_bandwidth(parameters, folder, osdi, header=None):
    """24 dB closed-loop -3 dB frequency of the model, from the same AC sweep as the transistors'."""
    lines = circuit({**parameters, "gain": 4})
    lines += [
        ".control",
        "pre_osdi OSDI",
        "ac dec 40 1k 100meg",
        "let gain_db = db(v(vout)/v(sig, vcms))",
        "wrdata model_ac.txt gain_db",
        ".endc",
    ]
    run_deck(lines, folder, "model_ac", osdi, header)
    frequency, (gain_db,) = columns(Path(folder) / "model_ac.txt", 1)
    return bandwidth(frequency, gain_db), float(gain_db[0])


def search_lines():
    """Control lines of the seven-decision search on the model gtm, which leave the code in `code`.

    A bit is cleared when VOUT ends above VCM. altermod takes effect without a
    reset, so options such as the temperature hold through the search.
    """
    return [
        "setplot const",
        "let code = 0",
        f"let bit = {MID_CODE}",
        "while bit >= 1",
        "  let trial = code + bit",
        "  altermod gtm code=$&trial",
        "  op",
        "  let out = v(vout) - v(vcm)",
        '  set out = "$&out"',
        "  setplot const",
        "  if abs($out) > 0.5",
        '    echo "error: the model settled at a rail during the search"',
        "  end",
        "  if $out < 0",
        "    let code = trial",
        "  end",
        "  let bit = floor(bit / 2)",
        "end",
    ]


def calibrate_and_drift(parameters, temperatures, folder, osdi, header, tnom=27.0):
    """The model's seven-decision search at tnom, then its input offset at each temperature.

    The search runs at unity gain with the centring cell on, as the logic
    runs it. Returns the final code and the input-referred offsets at
    `temperatures`.
    """
    lines = circuit({**parameters, "gain": 0, "centre": 1, "code": MID_CODE})
    lines += [
        ".control",
        "pre_osdi OSDI",
        f"option temp={tnom}",
        *search_lines(),
        'echo "code = $&code"',
        # altermod takes one parameter a command
        "altermod gtm code=$&code",
        "altermod gtm gain=4",
        "altermod gtm centre=0",
    ]
    for index, temperature in enumerate(temperatures):
        lines += [
            f"option temp={temperature}",
            "op",
            f"let d{index} = v(vout) - v(vcm)",
            f'set d{index} = "$&d{index}"',
            "ac lin 1 10 10",
            f"let g{index} = mag(v(vout) / v(sig, vcms))",
            f"let offset_{index} = $d{index} / g{index}",
            f'echo "offset_{index} = $&offset_{index}"',
        ]
    lines += [".endc"]
    figures = run_deck(lines, folder, "drift", osdi, header)
    names = ["code"] + [f"offset_{index}" for index in range(len(temperatures))]
    missing = [name for name in names if name not in figures]
    if missing:
        raise RuntimeError(f"the model's drift run printed no {missing}")
    return int(figures["code"]), [figures[f"offset_{index}"] for index in range(len(temperatures))]


SAMPLE = re.compile(r"^sample (\d+) code (\S+) offset (\S+)$")


def calibrate_many(samples, folder, osdi, header, name="record"):
    """The model's search for each (vos, lsb) of `samples` at the corner's temperature.

    Returns (code, input-referred offset after calibration at 24 dB) a sample.
    """
    card = {"gain": 4, "centre": 0, "code": MID_CODE, "vos": 0.0}
    lines = circuit(card)
    lines += [
        ".control",
        "pre_osdi OSDI",
        "ac lin 1 10 10",
        "let gain = mag(v(vout) / v(sig, vcms))",
        'set gain = "$&gain"',
        "setplot const",
    ]
    for index, (vos, lsb) in enumerate(samples):
        lines += [
            # altermod takes one parameter a command
            f"altermod gtm vos={vos:.9g}",
            f"altermod gtm lsb={lsb:.9g}",
            "altermod gtm gain=0",
            "altermod gtm centre=1",
            *search_lines(),
            "altermod gtm code=$&code",
            "altermod gtm gain=4",
            "altermod gtm centre=0",
            "op",
            "let offset = (v(vout) - v(vcm)) / $gain",
            f'echo "sample {index} code $&const.code offset $&offset"',
            "setplot const",
            # every op leaves a plot, and a deck slows as they pile up
            "destroy all",
        ]
    lines += [".endc"]
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    run_deck(lines, folder, name, osdi, header)
    found = {}
    for line in deck.with_suffix(".log").read_text().splitlines():
        match = SAMPLE.match(line.strip())
        if match:
            found[int(match.group(1))] = (int(float(match.group(2))), float(match.group(3)))
    if sorted(found) != list(range(len(samples))):
        raise RuntimeError(f"{deck.name}: {len(samples) - len(found)} of {len(samples)} samples printed nothing")
    return [found[index] for index in range(len(samples))]
