"""An interactive ngspice process that a bench driver feeds with commands."""
import re
import subprocess
from pathlib import Path


def ngspice_error(text):
    """The first line of ngspice output that reports a failed run, or None.

    A failed measure is left to the caller, which knows what it asked for.
    """
    for match in re.finditer(r"(?im)^.*(error|timestep too small|aborted).*$", text):
        if "measure" not in match[0].lower():
            return match[0].strip()
    return None


class NgspiceSession:
    """ngspice -p on one deck; every command batch returns what ngspice printed."""

    def __init__(self, deck, log_name):
        deck = Path(deck)
        self.log_name = log_name
        self.log = open(deck.parent / log_name, "w")
        self.process = subprocess.Popen(["ngspice", "-p", str(deck)], cwd=deck.parent, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)

    def command(self, lines):
        self.process.stdin.write("\n".join(lines) + "\necho @@done\n")
        self.process.stdin.flush()
        out = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise RuntimeError(f"ngspice ended early; see {self.log_name}")
            self.log.write(line)
            if line.strip() == "@@done":
                break
            out.append(line)
        text = "".join(out)
        bad = ngspice_error(text)
        if bad:
            raise RuntimeError(f"ngspice: {bad}")
        return text

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=60)
        self.log.close()


class ClockedSession(NgspiceSession):
    """An ngspice process that runs one transient and pauses read_after past
    each rising edge of a latch clock. Subclasses set CLOCK (the node), LATCH
    (its name in messages), LOG (the log file), READ_AFTER and PHASE_TOLERANCE
    (seconds), and vddd and clock (the last edge) before they step."""

    CLOCK = LATCH = LOG = None
    READ_AFTER = PHASE_TOLERANCE = None

    def last_clock(self):
        text = self.command([f"meas tran cklast when v({self.CLOCK})={self.vddd / 2!r} rise=last"])
        found = re.findall(r"(?m)^cklast\s*=\s*(\S+)", text)
        if not found:
            raise RuntimeError(f"ngspice found no {self.LATCH} latch clock; see {self.LOG}")
        return float(found[-1])

    def now(self):
        text = self.command(["let tnow = time[length(time) - 1]", "print tnow"])
        found = re.findall(r"(?m)^tnow\s*=\s*(\S+)", text)
        if not found:
            raise RuntimeError(f"ngspice gave no time; see {self.LOG}")
        return float(found[-1])

    def align(self):
        """Check that the pause sits READ_AFTER past the last latch clock."""
        now = self.now()
        if abs(now - self.clock - self.READ_AFTER) > self.PHASE_TOLERANCE:
            raise RuntimeError(f"paused at {now:.4e} s, {now - self.clock:.3e} s after the last {self.LATCH} latch clock")

    def step(self, stop):
        self.command(["delete all", f"stop when time > {stop!r}", "resume"])
