# ------------------------------------------------------------------
# legs.py
# Runs the legs of a command bench as separate ngspice jobs
# ------------------------------------------------------------------
"""Each leg of a whole-channel bench is its own circuit. In one deck the
legs share every time step, so each is simulated in its own ngspice run,
one thread each, started together.
"""
import os
import subprocess

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
PDK      = "ihp-sg13g2"
OSDI     = ["psp103.osdi", "psp103_nqs.osdi", "mosvar.osdi", "r3_cmc.osdi"]
ROOT     = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def spiceinit(workdir):
    """Write the start-up file that signoff gives a deck but not a command."""
    path = os.path.join(workdir, ".spiceinit")
    if not os.path.exists(path):
        osdi = os.path.join(PDK_ROOT, PDK, "libs.tech", "ngspice", "osdi")
        lines = ["set num_threads=1", "set ng_nomodcheck"]
        lines += [f"osdi {osdi}/{name}" for name in OSDI]
        with open(path, "w") as handle:
            handle.write("\n".join(lines) + "\n")


def includes():
    """Header, cells and the project's own levels, for the top of a deck."""
    files = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
             os.path.join(ROOT, "spice", "vga_chain.spice"),
             os.path.join(ROOT, "spice", "agc_channel.spice")]
    return "\n".join(f".include {path}" for path in files)


# lines of an ngspice log that mean a run did not finish as written
FAILURE_MARKS = ("Error", "error:", "Simulation interrupted",
                 "Timestep too small", "simulation(s) aborted")


def log_failed(text):
    """True if an ngspice log is empty or shows an error or a transient that
    stopped early."""
    return not text.strip() or any(mark in text for mark in FAILURE_MARKS)


# A leg whose transient stops on a timestep too small is run once more with
# a tighter relative tolerance. Such stops come at slicer and carrier-gate
# edges and move with any small change of the time steps; the rerun is more
# accurate than the first run, never less, and a second stop fails the bench.
RELTOL       = "reltol=1e-3"
RELTOL_RERUN = "reltol=8e-4"


def stopped(text):
    """True if an ngspice log shows a transient stopped on its time step."""
    return "Timestep too small" in text


def transient_op(text):
    """True if ngspice found no operating point and settled one in time."""
    return "Transient op" in text


def tightened(text):
    """The deck text with the rerun's relative tolerance; None if it has none."""
    lines = text.splitlines(keepends=True)
    hits = [i for i, line in enumerate(lines)
            if line.lower().startswith(".option") and RELTOL in line]
    if len(hits) != 1:
        return None
    lines[hits[0]] = lines[hits[0]].replace(RELTOL, RELTOL_RERUN)
    return "".join(lines)


def start(workdir, name, text):
    """Start ngspice on a deck. Its standard output goes to name.log and its
    standard error to name.err: ngspice writes its output in blocks and its
    warnings at once, so one file for both can split an echoed line."""
    deck = os.path.join(workdir, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    log = open(os.path.join(workdir, f"{name}.log"), "w")
    err = open(os.path.join(workdir, f"{name}.err"), "w")
    return subprocess.Popen(["ngspice", "-b", deck], cwd=workdir,
                            stdout=log, stderr=err), (log, err)


def finish(workdir, jobs):
    """Wait for {name: (job, files)}; return {name: (status, text)}, the text
    being the standard output followed by the standard error."""
    result = {}
    for name, (job, files) in jobs.items():
        status = job.wait()
        texts = []
        for handle, suffix in zip(files, (".log", ".err")):
            handle.close()
            with open(os.path.join(workdir, name + suffix)) as reread:
                texts.append(reread.read())
        result[name] = (status, texts[0] + texts[1])
    return result


def run(decks, from_op=()):
    """Run {name: deck text} in SIGNOFF_DIR; return {name: log text}.

    Every run must end with status 0, without an ngspice error line and
    without a transient that stopped early, or the bench stops with a
    non-zero exit. A run named in from_op starts from its operating point,
    so it also fails if that point was a transient one. A run that stopped
    on its time step is run once more at the tighter tolerance; its first
    output is kept as name.stopped.log and name.stopped.err.
    """
    workdir = os.environ["SIGNOFF_DIR"]
    unknown = set(from_op) - set(decks)
    if unknown:
        raise ValueError(f"no deck named {', '.join(sorted(unknown))}")
    spiceinit(workdir)
    done = finish(workdir, {name: start(workdir, name, text) for name, text in decks.items()})
    rerun = {}
    for name, (status, text) in done.items():
        if stopped(text) and tightened(decks[name]) is not None:
            for suffix in ("log", "err"):
                os.replace(os.path.join(workdir, f"{name}.{suffix}"),
                           os.path.join(workdir, f"{name}.stopped.{suffix}"))
            print(f"{name}: transient stopped on a timestep too small; run again at {RELTOL_RERUN}")
            rerun[name] = start(workdir, name, tightened(decks[name]))
    done.update(finish(workdir, rerun))
    failed = [name for name, (status, text) in done.items() if status != 0 or log_failed(text)]
    if failed:
        raise SystemExit(f"ngspice failed in {', '.join(sorted(failed))}; see the .log files in {workdir}")
    shaky = [name for name in from_op if transient_op(done[name][1])]
    if shaky:
        raise SystemExit(f"no operating point in {', '.join(sorted(shaky))}, only a transient one; "
                         f"see the .err files in {workdir}")
    return {name: text for name, (status, text) in done.items()}


def echoed(log, name):
    """The value of a line 'name = number' that a deck echoed."""
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == name and words[1] == "=":
            return float(words[2])
    raise SystemExit(f"no line '{name} = number' in the log")
