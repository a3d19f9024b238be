import os
import re
import selectors
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from .spice import TIMEOUT, SimulationError, first_error

PROMPT = re.compile(r"^ngspice \d+ -> ")
QUESTION = "y/n ?"
NON_FINITE = re.compile(r"(?<![\w.])[+-]?(nan|inf|infinity)(?![\w.])", re.IGNORECASE)


@dataclass(frozen=True)
class Circuit:
    """The circuit part of a deck, sourced once by a session: title line, models, devices and sources."""
    name: str
    text: str
    model_files: tuple


@dataclass(frozen=True)
class Request:
    """The control part of a deck; measure(folder, log) turns its outputs into a result."""
    name: str
    text: str
    outputs: tuple
    measure: object


def batch_deck(circuit_text, request_text):
    """The deck as `ngspice -b` reads it, which is also the text of the cache key."""
    return f"{circuit_text.rstrip()}\n\n.control\n{request_text.rstrip()}\nquit\n.endc\n.end\n"


def check_finite(text, label):
    match = NON_FINITE.search(text)
    if match:
        raise SimulationError(label, f"non-finite value {match.group(0)!r} in the deck text")
    return text


def without_prompts(output):
    return "\n".join(line for line in output.splitlines() if not PROMPT.match(line))


def cpu_seconds(pid):
    """CPU time of every thread of a live process, from the scheduler's own accounting."""
    total = 0
    for task in os.listdir(f"/proc/{pid}/task"):
        with open(f"/proc/{pid}/task/{task}/schedstat") as status:
            total += int(status.read().split()[0])
    return total * 1e-9


class Session:
    """One ngspice in pipe mode holding one circuit; every failure kills it."""

    def __init__(self, circuit, folder, timeout=TIMEOUT):
        self.circuit = circuit
        self.folder = Path(folder)
        self.timeout = timeout
        self.serial = 0
        self.requests = 0
        self.request_seconds = 0.0
        self.buffer = b""
        self.process = None

        self.folder.mkdir(parents=True, exist_ok=True)
        check_finite(circuit.text, self.folder / "circuit.sp")
        (self.folder / "circuit.sp").write_text(circuit.text.rstrip() + "\n.end\n")
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        try:
            self.process = subprocess.Popen(
                ["ngspice", "-p"], cwd=self.folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                stderr=subprocess.STDOUT, env=environment,
            )
        except OSError as error:
            raise SimulationError(self.folder / "circuit.sp", f"ngspice cannot be started: {error}") from error
        self.selector = selectors.DefaultSelector()
        self.selector.register(self.process.stdout, selectors.EVENT_READ)
        self.load_output = self._exchange("set num_threads=1\nsource circuit.sp", "load")
        self.load_seconds = cpu_seconds(self.process.pid)
        error = first_error(without_prompts(self.load_output))
        if error:
            self._fail(error, "load")

    @property
    def alive(self):
        return self.process is not None and self.process.poll() is None

    def _fail(self, message, point):
        self.kill()
        raise SimulationError(self.folder / "circuit.sp", message, point=point)

    def _exchange(self, text, point):
        """Send lines and an echo of a fresh marker; the output up to the marker's own line."""
        self.serial += 1
        marker = f"umfit-marker-{self.serial}"
        try:
            self.process.stdin.write(f"{text.rstrip()}\necho {marker}\n".encode())
            self.process.stdin.flush()
        except (BrokenPipeError, OSError) as error:
            self._fail(f"ngspice session gone before the request was written ({error})", point)

        # pipe mode echoes each command, so the marker only counts as a line of its own
        lines = []
        deadline = time.monotonic() + self.timeout
        while True:
            while b"\n" in self.buffer:
                raw, self.buffer = self.buffer.split(b"\n", 1)
                line = raw.decode(errors="replace").rstrip("\r")
                if line.strip() == marker:
                    return "\n".join(lines)
                lines.append(line)
                if QUESTION in line:
                    self._fail(f"ngspice asks {line.strip()!r}", point)
            if QUESTION.encode() in self.buffer:
                self._fail(f"ngspice asks {self.buffer.decode(errors='replace').strip()!r}", point)
            remaining = deadline - time.monotonic()
            if remaining <= 0 or not self.selector.select(remaining):
                self._fail(f"no end of request within {self.timeout:g} s", point)
            chunk = os.read(self.process.stdout.fileno(), 65536)
            if not chunk:
                error = first_error("\n".join(lines))
                self._fail(f"ngspice session ended ({error or 'no error line'})", point)
            self.buffer += chunk

    def request(self, request):
        """Output of one request and its CPU seconds; an error line or missing output fails it."""
        check_finite(request.text, self.folder / "circuit.sp")
        for name in request.outputs:
            (self.folder / name).unlink(missing_ok=True)
        before = cpu_seconds(self.process.pid)
        output = self._exchange(request.text, request.name)
        seconds = cpu_seconds(self.process.pid) - before
        error = first_error(without_prompts(output))
        if error:
            self._fail(error, request.name)
        for name in request.outputs:
            path = self.folder / name
            if not path.is_file() or path.stat().st_size == 0:
                self._fail(f"output {name} missing", request.name)
        self.requests += 1
        self.request_seconds += seconds
        return output, seconds

    def kill(self):
        if self.process is not None and self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        self._release()

    def close(self):
        if self.process is not None and self.process.poll() is None:
            try:
                self.process.stdin.write(b"quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=10)
            except (OSError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self._release()

    def _release(self):
        if self.process is None:
            return
        self.selector.close()
        for stream in (self.process.stdin, self.process.stdout):
            try:
                stream.close()
            except OSError:
                pass
        self.process = None
