# ==============================================================================
# synth_cases.py   synthesis of the case suite with CPU times
# ==============================================================================

import argparse
import multiprocessing
import os
import resource
import statistics
import subprocess
import sys
import tempfile
from pathlib import Path


def timed(command, **options):
    """Run a command and return its CompletedProcess and the CPU seconds of its process."""
    # Take the change in the children's usage over the run. A pool worker
    # runs one child at a time, so the change belongs to this child alone.
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(command, **options)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return result, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def refusal(result):
    lines = [line for line in (result.stderr or "").splitlines() if line.strip()]
    if lines:
        return lines[-1].strip()
    if result.returncode < 0:
        return f"killed by signal {-result.returncode}"
    return f"exit status {result.returncode}"


# ------------------------------------------------------------------------------
# One case
# ------------------------------------------------------------------------------

RUNNER = {}


def start_worker(run):
    RUNNER["run"] = run


def synthesise(netlist, folder):
    run = RUNNER["run"]
    name = Path(netlist).stem
    views = {suffix: Path(folder) / f"{name}.{suffix}" for suffix in ("gds", "synth", "lef")}
    # Remove the case's old views first, so that a refused case leaves no
    # stale GDS behind for the sign-off to judge.
    for path in views.values():
        path.unlink(missing_ok=True)

    # Synthesis
    command = [sys.executable, "-m", "shareddiff", "synth", netlist, "-o", folder]
    result, seconds = run(command, capture_output=True, text=True)
    if result.returncode:
        return name, seconds, refusal(result)

    # Abstract through a part file
    part = views["lef"].with_name(views["lef"].name + ".part")
    command = [sys.executable, "-m", "shareddiff", "abstract", str(views["gds"]), "--netlist", netlist]
    try:
        with open(part, "w") as stream:
            lef, _ = run(command, stdout=stream, stderr=subprocess.PIPE, text=True)
    except OSError as error:
        return name, seconds, f"drawn, no abstract: {part}: cannot be written ({error.strerror})"
    if lef.returncode:
        part.unlink(missing_ok=True)
        return name, seconds, f"drawn, no abstract: {refusal(lef)}"
    os.replace(part, views["lef"])
    return name, seconds, "drawn"


def synthesise_job(job):
    return synthesise(*job)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def writable(folder):
    try:
        folder.mkdir(parents=True, exist_ok=True)
        with tempfile.TemporaryFile(dir=folder):
            pass
    except OSError as error:
        return error.strerror
    return None


def main(argv=None, run=timed):
    parser = argparse.ArgumentParser()
    parser.add_argument("output")
    parser.add_argument("netlists", nargs="*")
    arguments = parser.parse_args(argv)

    # Inputs and output folder
    if not arguments.netlists:
        print("synth_cases: no netlist given", file=sys.stderr)
        return 2
    for netlist in arguments.netlists:
        if not Path(netlist).is_file():
            print(f"synth_cases: {netlist}: no such netlist", file=sys.stderr)
            return 2
    folder = Path(arguments.output)
    fault = writable(folder)
    if fault:
        print(f"synth_cases: {folder}: cannot be written ({fault})", file=sys.stderr)
        return 2

    # Start the workers by fork. The runner then reaches them without being
    # pickled, which a test's fake runner could not be.
    workers = min(os.cpu_count() or 1, len(arguments.netlists))
    context = multiprocessing.get_context("fork")
    width = max(len(Path(netlist).stem) for netlist in arguments.netlists) + 2
    times = {}
    with context.Pool(workers, initializer=start_worker, initargs=(run,)) as pool:
        jobs = [(netlist, str(folder)) for netlist in arguments.netlists]
        for name, seconds, result in pool.imap(synthesise_job, jobs):
            times[name] = seconds
            print(f"{name:<{width}}{seconds:8.2f} s   {result}", flush=True)

    # Summary
    slowest = max(times, key=times.get)
    print(f"{'median':<{width}}{statistics.median(times.values()):8.2f} s")
    print(f"{'maximum':<{width}}{times[slowest]:8.2f} s   {slowest}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
