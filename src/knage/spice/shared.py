"""libngspice through ctypes"""

import ctypes
import ctypes.util
import os
import re
import shutil
import tempfile

import numpy as np


class SpiceError(Exception):
    """An ngspice run that failed or can't be trusted."""


class Complex(ctypes.Structure):
    _fields_ = [("real", ctypes.c_double), ("imag", ctypes.c_double)]


class VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)), ("v_compdata", ctypes.POINTER(Complex)),
                ("v_length", ctypes.c_int)]


SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
CONTROLLED_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                                   ctypes.c_int, ctypes.c_void_p)

# Lines that void a run, even where ngspice goes on and finishes
FAILURE_PATTERNS = [re.compile(pattern, re.IGNORECASE) for pattern in (
    r"^\s*(stderr\s+)?error\b",
    r"\berror:",
    r"timestep too small",
    r"singular matrix",
    r"gmin stepping failed",
    r"source stepping failed",
    r"simulation\(s\) aborted",
    r"no such vector",
    r"iteration limit reached",
    r"could not find",
    r"unknown (model|subckt|device)",
)]


LIBRARY_FOLDERS = ["/usr/local/lib", "/usr/lib/x86_64-linux-gnu", "/usr/lib64", "/usr/lib"]


def library_path() -> str:
    configured = os.environ.get("KNAGE_LIBNGSPICE")
    if configured and not os.path.isfile(configured):
        raise SpiceError(f"KNAGE_LIBNGSPICE={configured}: no such file")
    path = configured or ctypes.util.find_library("ngspice")
    if path and not os.path.isabs(path):
        folders = os.environ.get("LD_LIBRARY_PATH", "").split(":") + LIBRARY_FOLDERS
        found = [os.path.join(folder, path) for folder in folders
                 if folder and os.path.isfile(os.path.join(folder, path))]
        path = found[0] if found else None
    if not path or not os.path.isfile(path):
        raise SpiceError("libngspice not found: install ngspice with its shared library "
                         "or set KNAGE_LIBNGSPICE to the path of libngspice.so")
    return path


def failures(lines: list[str]) -> list[str]:
    return [line for line in lines if any(pattern.search(line) for pattern in FAILURE_PATTERNS)]


class NgSpice:
    """One ngspice instance of the shared library, driven by commands."""

    _copies = 0

    def __init__(self, path: str | None = None):
        path = path or library_path()
        # Each instance loads its own copy of the library, because a second
        # ngSpice_Init in the same copy keeps the state of a crashed run.
        NgSpice._copies += 1
        self._folder = tempfile.mkdtemp(prefix="knage-ngspice-")
        copy = os.path.join(self._folder, f"libngspice{NgSpice._copies}.so")
        shutil.copy(os.path.realpath(path), copy)
        try:
            self.lib = ctypes.CDLL(copy, mode=ctypes.RTLD_LOCAL)
            self.lib.ngSpice_Init
        except (OSError, AttributeError) as error:
            shutil.rmtree(self._folder, ignore_errors=True)
            raise SpiceError(f"{path}: not a usable libngspice ({error})") from None
        self.lines: list[str] = []
        self.exited = False
        self._callbacks = (SEND_CHAR(self._on_char), SEND_STAT(self._on_stat),
                           CONTROLLED_EXIT(self._on_exit))
        self.lib.ngSpice_Init.argtypes = [SEND_CHAR, SEND_STAT, CONTROLLED_EXIT,
                                          ctypes.c_void_p, ctypes.c_void_p, ctypes.c_void_p, ctypes.c_void_p]
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.lib.ngSpice_Init(*self._callbacks, None, None, None, None)
        os.unlink(copy)
        os.rmdir(self._folder)

    def _on_char(self, text, ident, user):
        line = text.decode(errors="replace")
        if line.startswith("stdout "):
            line = line[7:]
        self.lines.append(line)
        return 0

    def _on_stat(self, text, ident, user):
        return 0

    def _on_exit(self, status, unload, quit_request, ident, user):
        self.exited = True
        self.lines.append(f"ngspice exited with status {status}")
        return status

    def take_lines(self) -> list[str]:
        lines, self.lines = self.lines, []
        return lines

    def command(self, text: str) -> list[str]:
        if self.exited:
            raise SpiceError("ngspice has exited; the instance can't take commands")
        status = self.lib.ngSpice_Command(text.encode())
        lines = self.take_lines()
        if status != 0:
            lines.append(f"command {text!r} returned {status}")
        return lines

    def load(self, deck_lines: list[str]) -> list[str]:
        array = (ctypes.c_char_p * (len(deck_lines) + 1))()
        array[:-1] = [line.encode() for line in deck_lines]
        array[-1] = None
        self.lib.ngSpice_Circ(array)
        return self.take_lines()

    def current_plot(self) -> str:
        return self.lib.ngSpice_CurPlot().decode()

    def vector(self, name: str) -> np.ndarray:
        """A vector of the current plot, real or complex as ngspice holds it."""
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info:
            raise SpiceError(f"no vector {name}")
        length = info.contents.v_length
        if length <= 0:
            raise SpiceError(f"vector {name} is empty")
        if info.contents.v_realdata:
            return np.ctypeslib.as_array(info.contents.v_realdata, shape=(length,)).copy()
        if info.contents.v_compdata:
            pairs = np.ctypeslib.as_array(info.contents.v_compdata, shape=(length,))
            return pairs["real"] + 1j * pairs["imag"]
        raise SpiceError(f"vector {name} holds neither real nor complex data")
