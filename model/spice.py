# ngspice runs of the model and lock benches

import os
import re
import resource
import signal
import subprocess

# A singular matrix that ngspice reports as a warning and clears by gmin stepping is no
# failure, nor is a kit resistor's range error on the way to an operating point that
# stepping then reaches.
FATAL = re.compile(r"\berror\b|aborted|singular matrix|timestep too small|^\s*meas.*failed|"
                   r"source stepping failed|no convergence|transient solution failed", re.I)


class SpiceError(RuntimeError):
    pass


def cpu_limited(seconds):
    """preexec hook that stops ngspice after so many seconds of its own CPU."""
    def limit():
        resource.setrlimit(resource.RLIMIT_CPU, (seconds, seconds + 10))
    return limit


def fatal_lines(output):
    lines = output.splitlines()
    found = [k for k, line in enumerate(lines) if re.search(r"stepping completed", line, re.I)]
    searched = found[-1] if found else -1
    return [line for k, line in enumerate(lines)
            if FATAL.search(line) and "no error" not in line.lower()
            and not line.lower().startswith("warning: singular matrix")
            and not (k < searched and re.search(r"out of range for \^", line))]


def run(folder, name, text, cpu_limit):
    """Run a deck and return its output and the CPU seconds that ngspice used.

    Each deck ends at its own stop time. cpu_limit (seconds of ngspice's own CPU) only
    catches a hang, so it is set well above the deck's measured cost; the machine's load
    never enters it.
    """
    deck = folder / name
    deck.write_text(text)
    out_path, err_path = deck.with_suffix(".out"), deck.with_suffix(".err")
    try:
        with out_path.open("w") as out, err_path.open("w") as err:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=err,
                                       stdin=subprocess.DEVNULL, preexec_fn=cpu_limited(int(cpu_limit)))
            # wait4 gives this run's own CPU, whatever else the bench runs beside it
            _, status, usage = os.wait4(process.pid, 0)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    returncode = process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    stdout, stderr = out_path.read_text(errors="replace"), err_path.read_text(errors="replace")
    out_path.unlink()
    err_path.unlink()
    output = stdout + stderr
    deck.with_suffix(".log").write_text(output)
    if returncode in (-signal.SIGXCPU, -signal.SIGKILL):
        raise SpiceError(f"{name} ran past its CPU limit of {int(cpu_limit)} s "
                         f"(used {cpu:.0f} s); see {deck.with_suffix('.log')}")
    bad = fatal_lines(output)
    if returncode != 0 or bad:
        raise SpiceError(f"ngspice failed on {name} (exit {returncode}): "
                         + "; ".join(bad[:3]) + f"; see {deck.with_suffix('.log')}")
    return stdout, cpu
