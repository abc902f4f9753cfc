import ctypes
import math
import os
from pathlib import Path

from . import corners as corner_table
from .measure import RunError, Wave, check_log

LIBRARY = "libngspice.so.0"

_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_THREAD = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class LibraryExit(RunError):
    """ngspice called its exit: this process can run nothing more, so its session starts again."""


class _Vector(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p), ("length", ctypes.c_int)]


class Shared:
    """ngspice as a shared library in this process, so one session loads the models once.

    ngspice can be started only once in a process, so a session is a process.
    """

    started = False

    def __init__(self, osdi):
        if Shared.started:
            raise RunError("ngspice is already started in this process")
        try:
            self.library = ctypes.CDLL(LIBRARY)
        except OSError as error:
            raise RunError(f"cannot load {LIBRARY}: {error}") from None
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(_Vector)
        self.library.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.library.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lines = []
        self.errors = []
        self.exited = None

        # the callbacks must outlive every call into ngspice
        self._callbacks = (_PRINT(self._print), _STATUS(lambda *args: 0), _EXIT(self._exit),
                           _THREAD(lambda *args: 0))
        printer, status, exiter, thread = self._callbacks
        if self.library.ngSpice_Init(printer, status, exiter, None, None, thread, None) != 0:
            raise RunError("ngSpice_Init failed")
        Shared.started = True
        self.command("set num_threads=1")
        self.command("set ng_nomodcheck")
        for path in osdi:
            self.command(f"osdi '{path}'")

    def _print(self, text, ident, user):
        line = text.decode(errors="replace").rstrip("\r\n")
        if line.startswith("stderr "):
            line = line[len("stderr "):]
            lowered = line.lower()
            if "error" in lowered or "no such command" in lowered:
                self.errors.append(line)
        elif line.startswith("stdout "):
            line = line[len("stdout "):]
        self.lines.append(line)
        return 0

    def _exit(self, status, unload, quit, ident, user):
        self.exited = status
        return 0

    def command(self, text):
        if self.exited is not None:
            raise RunError(f"ngspice exited with {self.exited}")
        code = self.library.ngSpice_Command(text.encode())
        if self.exited is not None:
            raise RunError(f"ngspice exited with {self.exited} on: {text}")
        if code != 0:
            raise RunError(f"ngspice refused: {text}")

    def output(self):
        """What ngspice printed since the last call; an error it wrote stops the run."""
        text = "\n".join(self.lines)
        errors = self.errors
        self.lines = []
        self.errors = []
        if errors:
            raise RunError(f"ngspice: {errors[0].strip()}")
        return text

    def names(self):
        """Every vector of the current plot."""
        plot = self.library.ngSpice_CurPlot()
        found = self.library.ngSpice_AllVecs(plot)
        names = []
        while found and found[len(names)]:
            names.append(found[len(names)].decode())
        return names

    def vector(self, name):
        found = self.library.ngGet_Vec_Info(name.encode())
        if not found:
            raise RunError(f"ngspice has no vector {name}")
        vector = found.contents
        if not vector.real:
            raise RunError(f"vector {name} holds no real values")
        return [vector.real[index] for index in range(vector.length)]


def osdi_files():
    folder = corner_table.kit() / "libs.tech" / "ngspice" / "osdi"
    return [folder / name for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]


class Session:
    """A deck's circuit loaded once, then one transient for each stimulus."""

    ATTEMPTS = 2

    def __init__(self, folder, deck, names, max_step, shared=None):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "deck.cir").write_text(deck)
        self.names = list(names)
        self.max_step = max_step
        self.log = open(self.folder / "ngspice.log", "w")
        os.environ["OMP_NUM_THREADS"] = "1"
        self.shared = shared if shared is not None else Shared(osdi_files())
        self.shared.command(f"source {self.folder / 'deck.cir'}")
        self._checked("loading the deck")
        self.transients = 0
        self.reruns = 0
        self.simulated = 0.0
        self.time_points = 0

    def _checked(self, what):
        text = "\n".join(self.shared.lines)
        self.log.write(f"* {what}\n{text}\n")
        self.log.flush()
        self.shared.output()
        check_log(text)
        return text

    def run(self, alters, stop, final=False):
        """One transient to stop; a run that stops is run once more, then it is an error.

        With final, the wave also holds every node's last value, to start an operating point from.
        """
        failure = None
        for attempt in range(1, self.ATTEMPTS + 1):
            self.transients += 1
            if attempt > 1:
                self.reruns += 1

            # what a failed try printed must not judge the next
            self.shared.lines = []
            self.shared.errors = []
            self.log.write("".join(f"* {line}\n" for line in alters))
            try:
                for line in alters:
                    self.shared.command(line)
                step = f"{self.max_step:.6g}"
                self.shared.command(f"tran {step} {stop:.12g} 0 {step}")
                self._checked(f"transient {self.transients} to {stop:.6g} s")
                wave = self._wave(stop)
                self.simulated += stop
                self.time_points += len(wave.time)
                if final:
                    wave.final = {name: self.shared.vector(name)[-1] for name in self.shared.names()
                                  if name != "time" and "#" not in name and not name.startswith("n.")}
                self.shared.command("destroy all")
                return wave
            except RunError as error:
                failure = error
                self.log.write(f"* run failed: {error}\n")
                if getattr(self.shared, "exited", None) is not None:
                    raise LibraryExit(f"{error}; the library exited and takes no further run") from None
                try:
                    self.shared.command("destroy all")
                except RunError:
                    break
        raise RunError(f"{failure} ({attempt} runs)")

    def load(self, name, deck):
        """A deck of its own in place of the session's circuit; later transients run on it."""
        path = self.folder / f"{name}.cir"
        path.write_text(deck)
        self.shared.command(f"source {path}")
        self._checked(f"loading {path.name}")

    def operating_point(self, name, deck, names):
        """A deck of its own, loaded beside the session's circuit, and its operating point.

        The deck becomes ngspice's current circuit, so every transient comes before the first of these.
        """
        self.load(name, deck)
        self.shared.command("op")
        self._checked(f"operating point of {name}.cir")
        found = {}
        for vector in names:
            values = self.shared.vector(vector)
            if len(values) != 1 or not math.isfinite(values[0]):
                raise RunError(f"{path.name}: {vector} is not one finite value")
            found[vector] = values[0]
        self.shared.command("destroy all")
        return found

    def _wave(self, stop):
        time = self.shared.vector("time")
        columns = {name: self.shared.vector(name) for name in self.names}
        if len(time) < 2 or any(len(values) != len(time) for values in columns.values()):
            raise RunError("vectors of unequal length")
        if time[-1] < stop * (1 - 1e-6):
            raise RunError(f"transient ended at {time[-1]:.4g} s, before {stop:.4g} s")
        # the last point is the stop time but for rounding
        time[-1] = max(time[-1], stop)
        for values in [time] + list(columns.values()):
            if not all(math.isfinite(value) for value in values):
                raise RunError("a vector holds a value that is not finite")
        return Wave(time, columns)

    def close(self):
        self.log.close()
