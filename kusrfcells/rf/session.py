"""An ngspice process driven command by command through a pipe, for a transient that is stopped and resumed.

The power bench stops a transient at whole periods to judge whether it has settled, and changes the drive
between two stops, which a batch run cannot do. Every command's output is read up to a marker that the
command line echoes after it, so each command is finished before the next is sent; an error line, a
transient that ends before the stop it was given, or the end of ngspice's output is an error.
"""

import os
import re
import resource
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
MARK = "@@kusrfcells-session-done@@"
# ngspice names its stop condition in this line when a transient pauses at it
STOP_MET = re.compile(r"condition met: stop", re.I)
FAILED = re.compile(r"^\s*error|timestep too small|simulation\(s\) aborted", re.I | re.M)


class SessionError(Exception):
    pass


@dataclass
class Usage:
    cpu: float
    analysis: float
    iterations: int = 0


def spiceinit():
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise SessionError(f"missing {path}")
    return path


class Session:
    """One deck in its own folder with the kit's .spiceinit, loaded by `ngspice -p` and driven by commands."""

    def __init__(self, folder, text, program="ngspice"):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(spiceinit(), self.folder / ".spiceinit")
        (self.folder / "run.sp").write_text(text)
        environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
        self.log = []
        self.before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            self.process = subprocess.Popen([program, "-p", "run.sp"], cwd=self.folder, stdin=subprocess.PIPE,
                                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1,
                                            env=environment)
        except OSError as error:
            raise SessionError(f"cannot start {program}: {error}") from None
        self.usage = None
        self.saved = []
        # ngspice counts analysis time and iterations for each circuit; a reset starts them again
        self.analysis = 0.0
        self.iterations = 0

    def command(self, text):
        """Send one command and return its output; an error line in it fails."""
        if self.process.poll() is not None:
            raise SessionError(f"{self.folder}: ngspice has ended")
        try:
            self.process.stdin.write(f"{text}\necho {MARK}\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            self._end()
            raise SessionError(f"{self.folder}: ngspice ended before '{text}' (see run.log)") from None
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log += lines
                self._end()
                raise SessionError(f"{self.folder}: ngspice ended during '{text}' (see run.log)")
            if line.strip() == MARK:
                break
            lines.append(line)
        self.log += [f"> {text}\n"] + lines
        output = "".join(lines)
        if FAILED.search(output):
            self._write_log()
            raise SessionError(f"{self.folder}: ngspice failed on '{text}' (see run.log)")
        return output

    def save(self, vectors):
        """The vectors that every transient from here on records."""
        self.saved = list(vectors)
        self.command(f"save {' '.join(self.saved)}")

    def run_until(self, start, stop_time, slack):
        """Start (`start` is the tran command) or resume the transient and pause it past stop_time seconds.

        The pause must come within `slack` seconds after stop_time; a later one (ngspice tests the condition
        only on points that it keeps) fails.
        """
        # delete all drops the saves with the stops; before a transient starts that would leave device
        # vectors such as @q[ic] out of the record, so they are saved again
        self.command("delete all")
        if start and self.saved:
            self.command(f"save {' '.join(self.saved)}")
        self.command(f"stop when time > {stop_time:.12g}")
        output = self.command(start or "resume")
        if not STOP_MET.search(output):
            self._write_log()
            raise SessionError(f"{self.folder}: the transient did not pause at {stop_time:.6g} s (see run.log)")
        reached = self.value("time[length(time)-1]")
        if not stop_time < reached <= stop_time + slack:
            self._write_log()
            raise SessionError(f"{self.folder}: the transient paused at {reached:.6g} s, not within {slack:.3g} s "
                               f"after {stop_time:.6g} s")
        return output

    def value(self, expression):
        """One real number that ngspice prints for `expression`."""
        output = self.command(f"print {expression}")
        number = r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)"
        found = [re.fullmatch(re.escape(expression) + r"\s*=\s*" + number, line.strip(), re.I)
                 for line in output.splitlines()]
        found = [match for match in found if match]
        if len(found) != 1:
            self._write_log()
            raise SessionError(f"{self.folder}: cannot read '{expression}' from {output.strip()!r}")
        return float(found[0].group(1))

    def tally(self):
        """Add the present circuit's analysis time and Newton iterations to the session's; call it before
        a reset, which starts ngspice's counts again."""
        output = self.command("rusage all")
        analysis = re.search(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$", output, re.M)
        iterations = re.search(r"^Total iterations = ([0-9]+)\s*$", output, re.M)
        if not analysis or not iterations:
            self._write_log()
            raise SessionError(f"{self.folder}: no analysis time or iteration count in the ngspice output")
        self.analysis += float(analysis.group(1))
        self.iterations += int(iterations.group(1))

    def close(self):
        """Quit ngspice and return its Usage: the child's CPU seconds, ngspice's own analysis time and its
        Newton iterations."""
        self.tally()
        self._end()
        self.usage = Usage(self.usage.cpu, self.analysis, self.iterations)
        return self.usage

    def abort(self):
        """Quit ngspice after a failure; the Usage holds its CPU seconds only."""
        self._end()
        return self.usage

    def _end(self):
        if self.usage is not None:
            return
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except (BrokenPipeError, OSError):
                pass
        rest, _ = self.process.communicate()
        self.log.append(rest or "")
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (after.ru_utime - self.before.ru_utime) + (after.ru_stime - self.before.ru_stime)
        self.usage = Usage(cpu, 0.0)
        self._write_log()

    def _write_log(self):
        (self.folder / "run.log").write_text("".join(self.log))
