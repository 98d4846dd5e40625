"""In-process ngspice session."""

import ctypes
import ctypes.util
import os
import re

SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
CONTROLLED_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                                   ctypes.c_int, ctypes.c_void_p)
BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("real", ctypes.POINTER(ctypes.c_double)),
        ("complex", ctypes.c_void_p),
        ("length", ctypes.c_int),
    ]


# Lines that void a run. ngspice reports most failures only as text.
FAILURE = re.compile(r"error|no convergence|timestep too small|singular matrix|cannot|aborted|fatal",
                     re.IGNORECASE)


class SpiceError(RuntimeError):
    pass


class SpiceSession:
    """One ngspice instance, driven by commands; every failure raises SpiceError."""

    def __init__(self, log_path, library=None):
        path = library or os.environ.get("NGSPICE_LIBRARY") or ctypes.util.find_library("ngspice")
        if not path:
            raise SpiceError("libngspice not found")
        self.lib = ctypes.CDLL(path)
        self.log = open(log_path, "w")
        self.failures = []
        self.exited = False

        # keep the callbacks referenced for the life of the library
        self._send_char = SEND_CHAR(self._on_char)
        self._send_stat = SEND_STAT(lambda text, ident, user: 0)
        self._exit = CONTROLLED_EXIT(self._on_exit)
        self._bg = BG_RUNNING(lambda running, ident, user: 0)

        self.lib.ngSpice_Init.argtypes = [SEND_CHAR, SEND_STAT, CONTROLLED_EXIT, ctypes.c_void_p,
                                          ctypes.c_void_p, BG_RUNNING, ctypes.c_void_p]
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.lib.ngSpice_Init(self._send_char, self._send_stat, self._exit, None, None, self._bg, None)

        # The shared library skips the user init file that batch ngspice reads, and that file
        # loads the kit's OSDI models, so replay it line by line.
        init_dir = os.environ.get("SPICE_USERINIT_DIR")
        init_file = os.path.join(init_dir, ".spiceinit") if init_dir else None
        if not init_file or not os.path.isfile(init_file):
            raise SpiceError("no .spiceinit under SPICE_USERINIT_DIR")
        for line in open(init_file):
            line = line.strip()
            if line and not line.startswith("*"):
                self.command(line)

    def _on_char(self, text, ident, user):
        line = text.decode(errors="replace")
        self.log.write(line + "\n")
        body = line.split(" ", 1)[1] if " " in line else line
        if FAILURE.search(body):
            self.failures.append(body.strip())
        return 0

    def _on_exit(self, status, unload, quit_request, ident, user):
        self.exited = True
        self.failures.append(f"ngspice exited with status {status}")
        return 0

    def command(self, text):
        """Run one command; raise if ngspice printed a failure while running it."""
        self.log.write(f"> {text}\n")
        self.failures = []
        self.lib.ngSpice_Command(text.encode())
        self.log.flush()
        if self.failures or self.exited:
            raise SpiceError(f"'{text}' failed: {'; '.join(self.failures[:3])}")

    def vector(self, name):
        """Return the real values of a vector of the current plot as a list."""
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or info.contents.length <= 0 or not info.contents.real:
            raise SpiceError(f"no vector {name}")
        return [info.contents.real[i] for i in range(info.contents.length)]

    def last(self, name):
        return self.vector(name)[-1]

    def close(self):
        self.log.close()
