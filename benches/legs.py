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


def run(decks):
    """Run {name: deck text} in SIGNOFF_DIR; return {name: log text}.

    Every run must end with status 0 and without an ngspice error line, or
    the bench stops with a non-zero exit.
    """
    workdir = os.environ["SIGNOFF_DIR"]
    spiceinit(workdir)
    jobs = {}
    for name, text in decks.items():
        deck = os.path.join(workdir, f"{name}.sp")
        with open(deck, "w") as handle:
            handle.write(text)
        log = open(os.path.join(workdir, f"{name}.log"), "w")
        jobs[name] = (subprocess.Popen(["ngspice", "-b", deck], cwd=workdir,
                                       stdout=log, stderr=subprocess.STDOUT), log)
    failed = []
    for name, (job, log) in jobs.items():
        if job.wait() != 0:
            failed.append(name)
        log.close()
    logs = {name: open(os.path.join(workdir, f"{name}.log")).read() for name in decks}
    for name, text in logs.items():
        if "Error" in text or "error:" in text or "Simulation interrupted" in text:
            failed.append(name)
    if failed:
        raise SystemExit(f"ngspice failed in {', '.join(sorted(set(failed)))}; see the .log files in {workdir}")
    return logs


def echoed(log, name):
    """The value of a line 'name = number' that a deck echoed."""
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == name and words[1] == "=":
            return float(words[2])
    raise SystemExit(f"no line '{name} = number' in the log")
