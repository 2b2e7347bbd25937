#!/usr/bin/env python3
"""Logic bench: the Icarus reset test and the self-checking bench of pyrstep_logic.

Usage: benches/logic.py [folder] [--reset-only]

Prints reset_unknowns and the self-checking bench's figures as name = value lines.
Exits non-zero when a bench can't be built or run.
"""
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
TESTS = ROOT / "tests" / "rtl"

LOGIC_SOURCES = (
    "pyrstep_reset_sync.sv",
    "pyrstep_sync.sv",
    "pyrstep_tdc_decode.sv",
    "pyrstep_phase_decode.sv",
    "pyrstep_settings.sv",
    "pyrstep_restart.sv",
    "pyrstep_filter.sv",
    "pyrstep_sigma_delta.sv",
    "pyrstep_loop.sv",
    "pyrstep_gray_count.sv",
    "pyrstep_watchdog.sv",
    "pyrstep_muldiv.sv",
    "pyrstep_regs.sv",
    "pyrstep_lock_detect.sv",
    "pyrstep_ramp.sv",
    "pyrstep_sequencer.sv",
    "pyrstep_logic.sv",
)
RESET_BENCH = ("pyrstep_logic_reset_tb", "pyrstep_logic_reset_tb.sv")
LOGIC_BENCH = ("pyrstep_logic_tb", "pyrstep_logic_tb.sv")
LOCK_RATIOS = (8, 12, 16)


class BenchError(RuntimeError):
    pass


def build(folder, top, testbench, sources=LOGIC_SOURCES):
    """Compile a bench with Icarus; any error or warning is a build failure."""
    if shutil.which("iverilog") is None:
        raise BenchError("iverilog not found on PATH")
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    files = [TESTS / testbench] + [RTL / name for name in sources]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise BenchError("missing sources: " + ", ".join(missing))
    output = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", str(output)]
    result = subprocess.run(command + [str(path) for path in files], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    warnings = [line for line in log.splitlines() if "warning" in line.lower() or "error" in line.lower()]
    if result.returncode != 0 or warnings or not output.is_file():
        raise BenchError(f"iverilog failed on {top} (exit {result.returncode}):\n" + "\n".join(warnings or [log]))
    return output


def run(folder, model, plusargs=()):
    """Run a compiled bench with vvp and return its log; a crash or FATAL line is a run failure."""
    if shutil.which("vvp") is None:
        raise BenchError("vvp not found on PATH")
    result = subprocess.run(["vvp", "-n", str(model), *plusargs], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (pathlib.Path(folder) / (pathlib.Path(model).stem + ".log")).write_text(log)
    fatal = [line for line in log.splitlines() if re.match(r"\s*FATAL\b", line)]
    if result.returncode != 0 or fatal:
        raise BenchError(f"{pathlib.Path(model).stem} did not run (exit {result.returncode}): " + "; ".join(fatal[:3]))
    return log


def figure(log, name):
    """The integer figure printed as 'name = value', or None."""
    found = re.findall(rf"^{re.escape(name)} = (-?\d+)\s*$", log, flags=re.MULTILINE)
    return int(found[-1]) if found else None


def reset_test(folder, plusargs=()):
    """Output bits of pyrstep_logic that read X or Z around reset."""
    folder = pathlib.Path(folder)
    log = run(folder, build(folder, *RESET_BENCH), plusargs)
    unknowns = figure(log, "reset_unknowns")
    if unknowns is None:
        raise BenchError("reset test printed no reset_unknowns")
    return unknowns


def logic_bench(folder, plusargs=()):
    """Run the self-checking bench; returns its figures, raises if it ran without a verdict."""
    folder = pathlib.Path(folder)
    log = run(folder, build(folder, *LOGIC_BENCH), plusargs)
    lines = [line.strip() for line in log.splitlines()]
    errors = [line for line in lines if line.startswith("ERROR")]
    passed = "PASS" in lines
    if not passed and not any(line.startswith("FAIL") for line in lines):
        raise BenchError("logic bench ended without PASS or FAIL")
    figures = {"plant_bench_errors": len(errors), "plant_bench_pass": int(passed and not errors)}
    for n in LOCK_RATIOS:
        value = figure(log, f"lock_cycles_n{n}")
        if value is not None:
            figures[f"lock_cycles_n{n}"] = value
    failed = re.search(r"^cal_fail: .* cal_status (\d{4}), loop open (\d)", log, flags=re.MULTILINE)
    if failed:
        figures["plant_cal_fail_flagged"] = int(failed.group(1) == "0001" and failed.group(2) == "1")
    return {"figures": figures, "errors": errors, "log": log}


def check(result):
    """Raise unless the self-checking bench passed."""
    if not result["figures"]["plant_bench_pass"]:
        raise BenchError("logic bench failed: " + "; ".join(result["errors"][:5]))
    return result


def main(argv):
    reset_only = "--reset-only" in argv
    names = [arg for arg in argv if not arg.startswith("--")]
    folder = pathlib.Path(names[0]) if names else pathlib.Path(tempfile.mkdtemp(prefix="pyrstep_logic_"))
    try:
        print(f"reset_unknowns = {reset_test(folder)}", flush=True)
        if not reset_only:
            for name, value in logic_bench(folder)["figures"].items():
                print(f"{name} = {value}", flush=True)
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
