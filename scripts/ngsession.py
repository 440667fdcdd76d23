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
