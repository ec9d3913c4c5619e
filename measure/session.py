import os
import queue
import re
import subprocess
import threading
from pathlib import Path

POLL_SECONDS = 0.5
COMMAND_POLLS = 1200
SESSION_POLLS = 3000
MAX_LINES = 100000

# a singular matrix that gmin or source stepping recovers from is not listed, but the
# transient op that ngspice falls back to when both fail is, since it need not be a DC solution
ERROR_PATTERNS = re.compile(
    r"\berror\b|no such command|timestep too small|aborted|iteration limit|transient op started|"
    r"not available|no such vector|no circuit|circuit not parsed|ignored|"
    r"can't find|could not find|unable to find|unknown (subckt|model|device)",
    re.IGNORECASE)
# the top cell's own includes repeat the netlist's subcircuits, and the first definition is kept
HARMLESS = re.compile(r"redefinition of \.subckt \S+, ignored", re.IGNORECASE)
PROMPT = re.compile(r"^ngspice \d+ ->")


class SessionError(Exception):
    pass


class Session:
    """One interactive ngspice process (pipe mode) on one deck.

    Each call to run() sends its commands followed by an echo of a sentinel and
    waits for the sentinel, at most `polls` waits of POLL_SECONDS each. The whole
    session is limited to SESSION_POLLS waits (25 minutes at the defaults). Any line
    that looks like an ngspice error, or the process ending, raises SessionError.
    """

    def __init__(self, deck, folder, log=None, command_polls=COMMAND_POLLS,
                 session_polls=SESSION_POLLS, poll_seconds=POLL_SECONDS):
        self.deck = Path(deck)
        self.folder = Path(folder)
        self.command_polls = command_polls
        self.polls_left = session_polls
        self.poll_seconds = poll_seconds
        self.log_path = Path(log) if log else self.folder / "session.log"
        self.process = None
        self.count = 0
        self.lines = queue.Queue()

    def __enter__(self):
        self.start()
        return self

    def __exit__(self, *exception):
        self.close()
        return False

    def start(self):
        if not self.deck.is_file():
            raise SessionError(f"{self.deck}: no such deck")
        self.log = open(self.log_path, "a")
        try:
            self.process = subprocess.Popen(
                ["ngspice", "-p", str(self.deck)], cwd=self.folder,
                stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                text=True, bufsize=1, env=dict(os.environ))
        except OSError as error:
            raise SessionError(f"ngspice does not start: {error}") from None
        threading.Thread(target=self._read, daemon=True).start()
        try:
            self.run("set num_threads=1", "set noaskquit")
        except SessionError as error:
            self.close()
            raise SessionError(f"{self.deck} does not load: {error}") from None

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line.rstrip("\n"))
        self.lines.put(None)

    def run(self, *commands, polls=None):
        if self.process is None:
            raise SessionError("session not started")
        self.count += 1
        sentinel = f"@@kq-done-{self.count}"
        text = "".join(command + "\n" for command in commands) + f"echo {sentinel}\n"
        self.log.write(text)
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise SessionError(f"ngspice has ended (exit {self.process.poll()}) "
                               f"before {commands[0]!r}") from None

        output, errors = [], []
        sent = {command.strip() for command in commands}
        waits = polls or self.command_polls
        for _ in range(waits + MAX_LINES):
            try:
                line = self.lines.get(timeout=self.poll_seconds)
            except queue.Empty:
                waits -= 1
                self.polls_left -= 1
                if waits <= 0 or self.polls_left <= 0:
                    break
                continue
            if line is None:
                self._keep(output)
                raise SessionError(f"ngspice ended (exit {self.process.wait()}) during "
                                   f"{commands[0]!r}: {' | '.join(output[-5:])}")
            if line.strip() == sentinel:
                self._keep(output)
                if errors:
                    hint = ""
                    if any("transient op started" in error.lower() for error in errors):
                        hint = " (gmin and source stepping found no operating point)"
                    raise SessionError(f"ngspice error during {commands[0]!r}{hint}: "
                                       f"{' | '.join(errors[:5])}")
                return output
            output.append(line)
            # echoed commands are not messages
            if PROMPT.match(line) or line.strip() in sent:
                continue
            if ERROR_PATTERNS.search(line) and not HARMLESS.search(line):
                errors.append(line.strip())
        self._keep(output)
        raise SessionError(f"no answer to {commands[0]!r} within {polls or self.command_polls} "
                           f"polls of {self.poll_seconds} s, {self.polls_left} left in the session")

    def _keep(self, output):
        self.log.write("".join(line + "\n" for line in output))
        self.log.flush()

    def close(self):
        if self.process is None:
            return
        try:
            if self.process.poll() is None:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            self.process.wait(timeout=30)
        except (BrokenPipeError, OSError, subprocess.TimeoutExpired):
            self.process.kill()
            self.process.wait()
        finally:
            self.process = None
            self.log.close()
