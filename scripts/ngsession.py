"""An interactive ngspice process that a bench driver feeds with commands."""
import re
import subprocess
from pathlib import Path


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
        # a failed measure is reported by the caller, which knows what it asked for
        bad = re.search(r"(?im)^.*(error|timestep too small|aborted).*$", text)
        if bad and "measure" not in bad[0].lower():
            raise RuntimeError(f"ngspice: {bad[0].strip()}")
        return text

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=60)
        self.log.close()
