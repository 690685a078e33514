import functools
import hashlib
import math
import os
import re
import shutil
import subprocess
import sys
import traceback
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from plovt.deck import STOP_ATTEMPTS, digest

MARKER = "PLOVT_DONE"
FAILURE_WORDS = ("error", "aborted", "timestep too small", "singular matrix")


class SimulationError(Exception):
    pass


@functools.cache
def ngspice_version():
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    for line in result.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip("* \n")
    raise SimulationError("ngspice -v printed no version")


def cores():
    return len(os.sched_getaffinity(0))


def pool_limit(limit):
    if limit == "cores":
        return cores()
    if limit == "cores2":
        return cores() ** 2
    raise ValueError(f"unknown pool limit {limit}")


# CACHE

class Cache:
    """Raw files by key; an entry counts only with its stamp, which holds the key."""

    def __init__(self, root):
        self.root = Path(root) if root else None

    def key(self, deck, commands):
        parts = [ngspice_version(), deck.text, commands]
        parts += [f"{path}:{digest(path)}" for path in deck.prelude.files + deck.prelude.osdi]
        return hashlib.sha256("\n".join(parts).encode()).hexdigest()

    def lookup(self, key):
        if self.root is None:
            return None
        raw = self.root / key[:2] / f"{key}.raw"
        stamp = raw.with_suffix(".stamp")
        if raw.is_file() and stamp.is_file() and stamp.read_text().strip() == key:
            return raw
        return None

    def store(self, key, raw):
        if self.root is None:
            return raw
        folder = self.root / key[:2]
        folder.mkdir(parents=True, exist_ok=True)
        target = folder / f"{key}.raw"
        partial = folder / f"{key}.{os.getpid()}.part"
        shutil.copyfile(raw, partial)
        os.replace(partial, target)
        stamp = folder / f"{key}.{os.getpid()}.stampart"
        stamp.write_text(key + "\n")
        os.replace(stamp, target.with_suffix(".stamp"))
        return target


# NGSPICE IN PIPE MODE

class Session:
    """One ngspice process for one deck: models load once, then point after point."""

    def __init__(self, folder, deck, cache):
        self.folder = Path(folder)
        self.deck = deck
        self.cache = cache
        self.process = None
        self.log = None
        self.count = 0
        self.transients = 0
        self.cached = 0
        self.operating_points = 0
        self.cpu_seconds = 0.0

    def start(self):
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "deck.sp").write_text(self.deck.text)
        self.log = open(self.folder / "ngspice.log", "w")
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        self.process = subprocess.Popen(
            ["ngspice", "-p", "-n"], cwd=self.folder, stdin=subprocess.PIPE,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, env=environment)
        setup = ["set filetype=binary", "set num_threads=1"]
        setup += [f"osdi {path}" for path in self.deck.prelude.osdi]
        setup += ["source deck.sp"]
        self.send("\n".join(setup))

    def send(self, commands):
        self.count += 1
        marker = f"{MARKER} {self.count}"
        self.process.stdin.write(commands + f"\necho {marker}\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            text = line.strip()
            if text == marker:
                break
            if text.startswith("ngspice") and "->" in text:
                continue
            lines.append(text)
        else:
            raise SimulationError(f"{self.folder}: ngspice ended: {last_error(lines)}")
        bad = [number for number, line in enumerate(lines) if any(word in line.lower() for word in FAILURE_WORDS)]
        if bad:
            # ngspice names the element and the cause on the lines around its error line
            context = [line for line in lines[max(0, bad[0] - 2):bad[-1] + 3] if line]
            raise SimulationError(f"{self.folder}: {' | '.join(context[-12:])}")
        return lines

    def through_cache(self, commands, name, attempts):
        """Raw file for commands (RAW stands for its path), from the cache or from ngspice.

        attempts(shift, finer) gives the commands of a try: shift counts the retries after a
        failure at the last step, finer those after a time step that shrank to nothing before
        it. The key is that of the first try, so a retried run is found again.
        """
        key = self.cache.key(self.deck, commands)
        found = self.cache.lookup(key)
        if found:
            self.cached += 1
            return found
        if self.process is None:
            self.start()
        raw = self.folder / f"{name}.raw"
        shift = finer = 0
        while True:
            if raw.exists():
                raw.unlink()
            text = attempts(shift, finer)
            try:
                self.send(text.replace("RAW", raw.name))
                break
            except SimulationError as error:
                # ngspice 45 sometimes aborts on a vanishing last step exactly at tstop; the same
                # transient is run again with tstop moved by part of a step. A step that vanishes
                # earlier is retried with 7/10 of the largest step. Both a fixed number of times.
                if final_step_failure(str(error), text):
                    shift += 1
                elif step_failure(str(error)):
                    finer += 1
                else:
                    raise
                if shift + finer == STOP_ATTEMPTS:
                    raise
        if not raw.is_file() or raw.stat().st_size == 0:
            raise SimulationError(f"{self.folder}: ngspice wrote no {raw.name}")
        return self.cache.store(key, raw)

    def run(self, params, tstop, tmax, vectors, name):
        """Raw file of one transient."""
        def attempts(shift, finer):
            self.transients += 1
            return self.deck.commands(params, tstop, tmax, vectors, shift, finer)

        return self.through_cache(self.deck.commands(params, tstop, tmax, vectors), name, attempts)

    def operating_point(self, params, vectors, name):
        """Raw file of the deck's DC operating point at the given parameters."""
        commands = self.deck.operating_point_commands(params, vectors)

        def attempts(shift, finer):
            self.operating_points += 1
            return commands

        return self.through_cache(commands, name, attempts)

    def close(self):
        if self.process is None:
            return
        self.cpu_seconds += process_cpu(self.process.pid)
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
        self.process = None

    def __enter__(self):
        return self

    def __exit__(self, *args):
        self.close()


def step_failure(message):
    return re.search(r"timestep too small", message, re.IGNORECASE) is not None


def final_step_failure(message, commands):
    match = re.search(r"timestep too small; time = ([0-9.eE+-]+)", message, re.IGNORECASE)
    stop = re.search(r"^tran \S+ (\S+)", commands, re.MULTILINE)
    return bool(match and stop and math.isclose(float(match.group(1)), float(stop.group(1)), rel_tol=1e-6))


def process_cpu(pid):
    fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


def last_error(lines):
    for line in reversed(lines):
        if any(word in line.lower() for word in FAILURE_WORDS):
            return line
    return lines[-1] if lines else "no output"


# POOL

def _call(job):
    function, arguments = job
    try:
        return function(*arguments)
    except Exception as error:
        raise RuntimeError(f"{error}\n{traceback.format_exc()}") from None


def job_parts(name):
    parts = name.split("/", 2)
    if len(parts) != 3 or not all(parts):
        raise SimulationError(f"job name {name!r} is not CELL/CORNER/JOB")
    return parts


def job_transients(name, result):
    try:
        transients = result["stats"]["transients"]
    except (KeyError, TypeError):
        raise SimulationError(f"job {name} returned no stats with a transient count") from None
    if not isinstance(transients, int) or isinstance(transients, bool) or transients < 0:
        raise SimulationError(f"job {name} returned a transient count of {transients!r}")
    return transients


def run_jobs(jobs, limit):
    """Runs (name, function, arguments) jobs on at most limit workers; any failure stops the run.

    Each finished job prints a progress line on standard error.
    """
    for name, _, _ in jobs:
        job_parts(name)
    results = {}
    done = 0
    transients = 0
    workers = max(1, min(limit, len(jobs)))
    with ProcessPoolExecutor(max_workers=workers) as executor:
        futures = {executor.submit(_call, (function, arguments)): name for name, function, arguments in jobs}
        for future in as_completed(futures):
            name = futures[future]
            try:
                error = future.exception()
                if error:
                    raise SimulationError(f"job {name} failed: {error}")
                result = future.result()
                transients += job_transients(name, result)
            except SimulationError:
                for other in futures:
                    other.cancel()
                raise
            results[name] = result
            done += 1
            cell, corner, job = job_parts(name)
            print(f"plovt: {cell} {corner} {job} done, {done} of {len(jobs)} jobs, "
                  f"{transients} transients", file=sys.stderr, flush=True)
    return results
