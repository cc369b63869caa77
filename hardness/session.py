"""One ngspice process driven command by command (`ngspice -p`, pipe mode): the strike
engine sources its circuits in turn and decides each next transient from the last one's
outcome, which a batch deck cannot.

Every command sent is written to the transcript (<name>.cmd in the run folder: with the
circuits beside it, it replays the session as `ngspice -b` would run a deck) and all that
ngspice printed to <name>.log.  One thread (the run folder's .spiceinit, char/common.py
prepare_run_dir).  A command's output ends at an echoed mark; ngspice ending, or a line
the batch runs also refuse (char/common.py run_ngspice: error, fatal, failed!, aborted,
timestep too small), is an error naming the command and the log.

  with Session(run_dir, "strikes") as s:
      s.send(["source c.cir", ...])        # -> the text ngspice printed for them
"""
import re
import shutil
import subprocess
from pathlib import Path

from char.common import CharError, NgspiceFailed, need_tool, prepare_run_dir, rel

MARK = "@@yarcs-done"
BAD = re.compile(r"(^|\s)(error|fatal)\b|failed!|aborted|timestep too small", re.I)


class Session:
    def __init__(self, run_dir, name):
        need_tool("ngspice")
        self.run_dir = prepare_run_dir(run_dir)
        self.cmd_path = self.run_dir / f"{name}.cmd"
        self.log_path = self.run_dir / f"{name}.log"
        self.proc = None
        self.sent = 0

    def __enter__(self):
        cmd = ["ngspice", "-p"]
        if shutil.which("stdbuf"):        # unbuffered, so each command's output arrives before its mark
            cmd = ["stdbuf", "-o0", "-e0"] + cmd
        self._cmd = open(self.cmd_path, "w")
        self._log = open(self.log_path, "w")
        self._cmd.write("* the strike engine's session: each command as sent to `ngspice -p` (hardness/session.py)\n")
        self.proc = subprocess.Popen(cmd, cwd=self.run_dir, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                     stderr=subprocess.STDOUT, text=True, bufsize=1)
        return self

    def __exit__(self, *exc):
        try:
            if self.proc and self.proc.poll() is None:
                self.proc.stdin.write("quit\n")
                self.proc.stdin.flush()
                self.proc.stdin.close()
                self._log.write(self.proc.stdout.read())
                self.proc.wait()
        finally:
            self._cmd.close()
            self._log.close()
        return False

    def send(self, lines):
        """Send the commands, then an echo of the mark; the text printed up to the mark.
        A refused line or an ended process raises NgspiceFailed naming the command."""
        lines = [lines] if isinstance(lines, str) else list(lines)
        for line in lines:
            if "\n" in line:
                raise CharError(f"a command with a line break: {line!r}")
        self.sent += 1
        text = "\n".join(lines + [f"echo {MARK}"]) + "\n"
        self._cmd.write("\n".join(lines) + "\n")
        try:
            self.proc.stdin.write(text)
            self.proc.stdin.flush()
        except (BrokenPipeError, OSError):
            raise NgspiceFailed(self._ended(lines), "") from None
        out = []
        while True:
            line = self.proc.stdout.readline()
            if not line:
                self._log.write("".join(out))
                raise NgspiceFailed(self._ended(lines), "".join(out))
            if line.strip() == MARK:
                break
            out.append(line)
        got = "".join(out)
        self._log.write(got)
        # the prompts echo each command: judge what ngspice printed, not the commands
        printed = [l for l in got.splitlines() if not re.match(r"^ngspice \d+ ->", l)]
        bad = [l.strip() for l in printed if BAD.search(l) and "no error" not in l.lower()]
        if bad:
            self._log.flush()
            raise NgspiceFailed(f"ngspice refused {lines[-1]!r} (session {rel(self.cmd_path)}, log "
                                f"{rel(self.log_path)}): " + "; ".join(bad[:3]), got)
        return got

    def _ended(self, lines):
        rc = self.proc.poll()
        self._log.flush()
        return (f"ngspice ended (exit status {rc}) at {lines[-1]!r} (session {rel(self.cmd_path)}, log "
                f"{rel(self.log_path)})")
