import ctypes
import os
import re
import shutil
import signal
import subprocess
from pathlib import Path

FAILURE = re.compile(r"(?i)\berror|\bfatal\b|abort|too small|singular")

# CI runs every bench at once on all cores. Block and bench runs yield to the lane's transistor runs,
# which are the longest chain of the run and would otherwise miss their time-out on a loaded machine.
BACKGROUND_NICE = 4


# loaded ahead of any fork, because the child may only call into it
PRCTL = getattr(ctypes.CDLL(None, use_errno=True), "prctl", None)
PR_SET_PDEATHSIG = 1


class SimulationError(RuntimeError):
    pass


def child_setup(nice, session, parent):
    if nice:
        os.nice(nice)

    # a run in its own session escapes a kill of the bench's group, so it is killed when the bench dies
    if session:
        if PRCTL is None or PRCTL(PR_SET_PDEATHSIG, signal.SIGKILL) != 0:
            raise OSError("cannot tie the run to the bench's life")
        if os.getppid() != parent:
            os._exit(1)


class Run:
    """One deck in batch mode in its folder, started at once; wait() gives its log and the CPU seconds it took.

    With session, the run gets its own session and process group, stop() kills the whole group,
    and the run is killed as well when the process that started it dies.
    """

    def __init__(self, folder, deck, nice=BACKGROUND_NICE, session=False):
        self.folder, self.deck = Path(folder), str(deck)
        environment = dict(os.environ, PDK="ihp-sg13g2")

        # signoff points ngspice at its own start-up file; a run by hand takes the kit's
        if "SPICE_USERINIT_DIR" not in environment:
            kit_init = Path(environment.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
            shutil.copy(kit_init, self.folder / ".spiceinit")

        # the streams go to files, because the process is reaped by wait4 for its own cpu time
        self.log_file = self.folder / (Path(deck).stem + ".log")
        self.streams = [open(self.log_file.with_suffix(suffix), "w+") for suffix in (".out", ".err")]
        parent = os.getpid()
        try:
            self.process = subprocess.Popen(["ngspice", "-b", self.deck], cwd=self.folder, env=environment,
                                            stdin=subprocess.DEVNULL, stdout=self.streams[0], stderr=self.streams[1],
                                            start_new_session=session,
                                            preexec_fn=(lambda: child_setup(nice, session, parent))
                                            if nice or session else None)
        except OSError:
            self.close()
            raise
        except subprocess.SubprocessError as error:
            self.close()
            raise SimulationError(f"ngspice did not start on {self.deck} in {self.folder}: {error}") from None
        self.session, self.stopped, self.cpu = session, False, None

    def close(self):
        text = []
        for stream in self.streams:
            stream.seek(0)
            text.append(stream.read())
            stream.close()
            Path(stream.name).unlink()
        return "".join(text)

    def stop(self):
        # only wait() reaps the process, so its pid is still its own here
        self.stopped = True
        if self.process.returncode is None:
            if self.session:
                os.killpg(self.process.pid, signal.SIGKILL)
            else:
                os.kill(self.process.pid, signal.SIGKILL)

    def wait(self):
        _, status, usage = os.wait4(self.process.pid, 0)
        self.process.returncode = code = os.waitstatus_to_exitcode(status)
        self.cpu = usage.ru_utime + usage.ru_stime
        log = self.close()
        self.log_file.write_text(log)
        if self.stopped:
            raise SimulationError(f"ngspice was stopped on {self.deck} in {self.folder}")

        failed = [line for line in log.splitlines() if FAILURE.search(line) and "no error" not in line.lower()]
        if code or failed:
            shown = "\n".join(failed[:10]) or f"exit {code}"
            raise SimulationError(f"ngspice failed on {self.deck} in {self.folder}, see {self.log_file}:\n{shown}")
        return log, self.cpu


def run(folder, deck, nice=BACKGROUND_NICE):
    """Run one deck in batch mode in folder; return its log and the CPU seconds it took."""
    return Run(folder, deck, nice).wait()


def extracted_cells(text):
    """Names of the subcircuits that signoff marks as extracted ("* NAME, extracted by ..." above
    the .subckt), in order; every other cell of a bench netlist is a schematic."""
    found, marked = [], None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        mark = re.match(r"^\*\s*(\S+),\s*extracted\b", line)
        if mark:
            marked = mark.group(1).lower()
        elif words[0].lower() == ".subckt":
            if len(words) < 2:
                raise ValueError(f"a .subckt line without a name: {line.strip()}")
            if marked == words[1].lower():
                found.append(marked)
            marked = None
        elif not line.startswith("*"):
            marked = None
    return found


def views(text):
    """'driver extracted' or 'schematic' words for a bench's first line."""
    cells = extracted_cells(text)
    return (", ".join(cells) + " extracted, other blocks schematic") if cells else "schematic"
