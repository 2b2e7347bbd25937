"""The loop logic in ngspice, with its gains, d_cosim bit map, model build and checks."""

import pathlib
import re
import shutil
import subprocess

from pyrstep import spice

ROOT = pathlib.Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl"
TESTS = ROOT / "tests" / "rtl"
BENCHES = ROOT / "benches"

SOURCES = (
    "pyrstep_reset_sync.sv",
    "pyrstep_tdc_decode.sv",
    "pyrstep_phase_decode.sv",
    "pyrstep_settings.sv",
    "pyrstep_restart.sv",
    "pyrstep_filter.sv",
    "pyrstep_sigma_delta.sv",
    "pyrstep_loop.sv",
)
COSIM_TOP = "pyrstep_cosim"
COSIM_SOURCE = "pyrstep_cosim.sv"
COSIM_MODEL = "pyrstep_cosim.vvp"
TESTBENCH = "pyrstep_loop_tb.sv"

GAIN_FRACTION = 17
GAIN_WIDTH = 20
REFERENCE_PERIOD = 4e-9
KI_TOLERANCE = 0.02

# The wrapper's ports are at most 32 bits because ivlng packs each port into one
# 32-bit VPI word; a wider port reads back garbled. INPUTS and OUTPUTS are
# (name, width) fields in node order, each field least significant bit first.
INPUTS = (
    ("ckr", 1),
    ("ckd", 1),
    ("rst_n", 1),
    ("crossing", 1),
    ("q", 16),
    ("sign", 1),
    ("band", 6),
    ("phase_code", 5),
    ("fine_preset", 13),
    ("trim", 6),
    ("n_div", 5),
)
OUTPUTS = (
    ("fine", 32),
    ("band", 6),
    ("trim", 6),
    ("tap", 5),
    ("sel", 6),
    ("n", 5),
    ("restart", 1),
    ("interp_rst_n", 1),
    ("en", 1),
    ("err", 6),
    ("word", 13),
    ("closed", 1),
    ("wide", 1),
)
INPUT_PORTS = (32, 24)
OUTPUT_PORTS = (32, 32, 20)


class BuildError(RuntimeError):
    pass


def bit_names(fields):
    """Bit names in node order: q0 .. q15 for a bus, the bare name for one bit."""
    names = []
    for name, width in fields:
        names.extend([name] if width == 1 else [f"{name}{i}" for i in range(width)])
    return tuple(names)


INPUT_BITS = bit_names(INPUTS)
OUTPUT_BITS = bit_names(OUTPUTS)
INPUT_POSITION = {name: k for k, name in enumerate(INPUT_BITS)}
OUTPUT_POSITION = {name: k for k, name in enumerate(OUTPUT_BITS)}
if len(INPUT_BITS) != sum(INPUT_PORTS) or len(OUTPUT_BITS) != sum(OUTPUT_PORTS):
    raise ImportError("cosim bit map does not fill the wrapper's ports")


def gains(kdco_hz, step_s, n, g, ratio, tref_s=REFERENCE_PERIOD, fraction=GAIN_FRACTION):
    """Proportional and integral gains in fine LSB per TDC step, as codes.

    G = Kp Kdco Tref^2 / (N step) gives Kp; Ki = ratio Kp. A code is the gain
    times 2^fraction, rounded.
    """
    if min(kdco_hz, step_s, n, g, ratio, tref_s) <= 0:
        raise ValueError("gains need positive Kdco, step, N, G, ratio and Tref")
    kp = g * n * step_s / (kdco_hz * tref_s**2)
    ki = kp * ratio
    scale = 2**fraction
    kp_code = round(kp * scale)
    ki_code = round(ki * scale)
    if not 0 < kp_code < 2**GAIN_WIDTH or not 0 < ki_code < 2**GAIN_WIDTH:
        raise ValueError(f"gain out of range: Kp {kp:.4g}, Ki {ki:.4g} LSB per step")
    ki_error = ki_code / scale / ki - 1
    if abs(ki_error) > KI_TOLERANCE:
        raise ValueError(f"Ki {ki:.4g} LSB per step is {ki_error:+.1%} off with {fraction} bits")
    return {
        "kp": kp,
        "ki": ki,
        "kp_code": kp_code,
        "ki_code": ki_code,
        "kp_error": kp_code / scale / kp - 1,
        "ki_error": ki_error,
    }


# narrow target G by loop latency in reference cycles: the 8.5 MHz targets of Ki/Kp = 1/48 raised
# 9% for the zero at 1/96, which settles a 34 ps step within one TDC step in about 20 cycles
LATENCY_TARGETS = ((1.5, 0.130 * 1.09), (1.75, 0.125 * 1.09), (2.25, 0.116 * 1.09))
NARROW_RATIO = 1 / 96
WIDE = (0.20, 1 / 32)

# ckd is the DCO divided by CKD_RATIO; it clocks the frequency counter and the sigma-delta
CKD_RATIO = 2

# the TDC step that calibration's first gains assume, before the loop gain is measured: the
# smallest of any corner and temperature, so the wide gear stays under 25 MHz (Tref / 1080)
FIRST_STEP_S = REFERENCE_PERIOD / 1080


def latency_cycles(n):
    """Measured loop latency: 2.25 cycles at N = 8 (2.0 GHz) falling to 1.75 at N = 16 (4.0 GHz)."""
    if not 8 <= n <= 16:
        raise ValueError(f"N {n} outside 8 to 16")
    return 2.25 - 0.5 * (n - 8) / 8


def target_g(n):
    latencies, targets = zip(*LATENCY_TARGETS)
    d = latency_cycles(n)
    for (d0, g0), (d1, g1) in zip(LATENCY_TARGETS, LATENCY_TARGETS[1:]):
        if d0 <= d <= d1:
            return g0 + (g1 - g0) * (d - d0) / (d1 - d0)
    raise ValueError(f"latency {d} outside {latencies[0]} to {latencies[-1]} cycles")


def loop_gains(kdco_hz, step_s, n, tref_s=REFERENCE_PERIOD):
    """Narrow and wide gain codes for this N, Kdco and TDC step, as the calibration loads them."""
    narrow = gains(kdco_hz, step_s, n, target_g(n), NARROW_RATIO, tref_s=tref_s)
    wide = gains(kdco_hz, step_s, n, *WIDE, tref_s=tref_s)
    return {"narrow": narrow, "wide": wide, "g_narrow": target_g(n), "g_wide": WIDE[0]}


def gain_parameters(loop, skip_wide=False):
    """The wrapper's gain register parameters for cosim.build."""
    return {
        "KP_NARROW": loop["narrow"]["kp_code"],
        "KI_NARROW": loop["narrow"]["ki_code"],
        "KP_WIDE": loop["wide"]["kp_code"],
        "KI_WIDE": loop["wide"]["ki_code"],
        "SKIP_WIDE": int(bool(skip_wide)),
    }


def _run(command, cwd, what):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    except FileNotFoundError as missing:
        raise BuildError(f"{what}: {command[0]} not found") from missing
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise BuildError(f"{what} failed (exit {result.returncode}):\n{output}")
    return output


def _icarus(out_dir, top, sources, output, parameters):
    if shutil.which("iverilog") is None:
        raise BuildError("iverilog not found on PATH")
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", str(RTL), "-s", top, "-o", str(output)]
    for name, value in (parameters or {}).items():
        command.append(f"-P{top}.{name}={value}")
    command.extend(str(source) for source in sources)
    log = _run(command, out_dir, "iverilog")
    warnings = [line for line in log.splitlines() if "warning" in line.lower()]
    if warnings:
        raise BuildError("iverilog warnings:\n" + "\n".join(warnings))
    return output


def build(out_dir, parameters=None, name="pyrstep_logic"):
    """Compile the d_cosim model with Icarus into out_dir.

    Returns the model file and the .model card, named name, for a deck.
    parameters overrides the wrapper's parameters by name; the four gain
    registers must be among them, since no gain is built in.
    """
    missing = [key for key in ("KP_NARROW", "KI_NARROW", "KP_WIDE", "KI_WIDE") if key not in (parameters or {})]
    if missing:
        raise BuildError("gain registers not given: " + ", ".join(missing))
    out_dir = pathlib.Path(out_dir).resolve()
    if str(out_dir) != str(out_dir).lower():
        # ngspice lower-cases the deck, sim_args too, so the model would not load and the logic stay dead
        raise BuildError(f"the co-simulation model's folder must be lower case for ngspice: {out_dir}")
    out_dir.mkdir(parents=True, exist_ok=True)
    for library in ("ivlng.so", "ivlng.vpi"):
        if not (pathlib.Path("/usr/local/lib/ngspice") / library).is_file():
            raise BuildError(f"ngspice's {library} not found in /usr/local/lib/ngspice")
    sources = [RTL / COSIM_SOURCE] + [RTL / name for name in SOURCES]
    model = _icarus(out_dir, COSIM_TOP, sources, out_dir / COSIM_MODEL, parameters)
    if not model.is_file():
        raise BuildError(f"iverilog wrote no {model}")
    card = f'.model {name} d_cosim simulation="ivlng" sim_args=["{model}"] delay=1e-12'
    return {"model": model, "card": card, "simulation": "ivlng", "delay": 1e-12}


def instance(name, model, inputs, outputs, unused="cosim_unused"):
    """The d_cosim instance line; inputs and outputs map digital bit names to nodes.

    Every input needs a node. An output left out gets a node of its own named
    after unused.
    """
    unknown = (set(inputs) - set(INPUT_POSITION)) | (set(outputs) - set(OUTPUT_POSITION))
    if unknown:
        raise ValueError("not in the bit map: " + ", ".join(sorted(unknown)))
    missing = set(INPUT_POSITION) - set(inputs)
    if missing:
        raise ValueError("inputs left open: " + ", ".join(sorted(missing)))
    ins = [inputs[bit] for bit in INPUT_BITS]
    outs = [outputs.get(bit, f"{unused}_{bit}") for bit in OUTPUT_BITS]
    return f"{name} [{' '.join(ins)}]\n+ [{' '.join(outs)}] {model}"


def check_logic(folder, plusargs=()):
    """Compile and run the Icarus bench of pyrstep_loop; return its log.

    Raises BuildError on a compile error, a failed check or a missing PASS.
    """
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if shutil.which("vvp") is None:
        raise BuildError("vvp not found on PATH")
    sources = [TESTS / TESTBENCH] + [RTL / name for name in SOURCES]
    bench = _icarus(folder, "pyrstep_loop_tb", sources, folder / "pyrstep_loop_tb.vvp", None)
    try:
        result = subprocess.run(
            ["vvp", "-n", str(bench), *plusargs], cwd=folder, capture_output=True, text=True
        )
    except FileNotFoundError as missing:
        raise BuildError("vvp not found") from missing
    log = result.stdout + result.stderr
    (folder / "pyrstep_loop_tb.log").write_text(log)
    failures = [line for line in log.splitlines() if re.match(r"\s*(ERROR|FATAL|FAIL)\b", line)]
    passed = any(line.strip() == "PASS" for line in log.splitlines())
    if result.returncode != 0 or failures or not passed:
        detail = "; ".join(failures[:5]) or f"exit {result.returncode}, no PASS line"
        raise BuildError(f"logic bench failed: {detail}")
    return log


# gains of the smoke deck: Kdco of the ring near 2.0 GHz, so the wide integral moves
# the word at least one lsb every update
SMOKE_GAINS = {"kdco_hz": 4.6e6, "step_s": 5.05e-12, "n": 16}


def run_smoke(folder):
    """Build the model and run benches/cosim_smoke.sp in folder; return its figures."""
    folder = pathlib.Path(folder).resolve()
    build(folder, parameters=gain_parameters(loop_gains(**SMOKE_GAINS)))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    found = spice.run(folder, BENCHES / "cosim_smoke.sp")
    spice.require(found, "cosim.falling_cycles", "cosim.rising_cycles")
    return found
