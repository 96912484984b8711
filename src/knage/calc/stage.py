"""Calculator answers of a pad into board loads"""

import re
from dataclasses import dataclass
from pathlib import Path

from ..ageing.profile import Profile
from ..ageing.stage import shown
from ..corners import CORNERS
from ..ibis import IbisError
from ..ibis.model import EDGES, IbisFile
from ..ibis.reader import read
from ..ibis.stage import written_path
from ..kit import Kit, kit_header
from ..decks import PROJECT
from ..loads import BoardLoad, loads_of
from . import CalcError
from .driver import STEP, Driver, edge_figures, make_driver, model_of, state_column


@dataclass
class Answer:
    """Delay and slew of one edge of a pad into one board load, at one corner."""
    cell: str
    corner: str
    state: str
    column: str
    model: str
    edge: str
    load: BoardLoad
    delay: float
    slew: float

    @property
    def figures(self) -> dict[str, float]:
        return {"delay": self.delay, "slew": self.slew}


@dataclass
class Source:
    """A written IBIS file of a pad, and whether playback left it out of the library."""
    path: Path
    written: IbisFile
    left_out: bool


def read_source(build: Path, cell: str, path: Path | None = None) -> Source:
    try:
        path = Path(path) if path else written_path(build, cell)
        written = read(path)
    except (IbisError, OSError) as error:
        raise CalcError(str(error)) from None
    if written.component != cell:
        raise CalcError(f"{path}: [Component] is {written.component}, not {cell}")
    return Source(path, written, path.parent.parent.name == "left_out")


def mission_check(source: Source, cell: str, profile: Profile):
    """The aged model must be written for the profile: its [Model Selector] entry and the file's notes name the
    profile's file, years and temperature. Other fields of the profile are not in the file."""
    mission = f"{profile.years:g} years at {profile.temperature_c:g} C"
    aged = model_of(source.written, cell, "aged", source.path)
    notes = " ".join(" ".join(source.written.notes).split())
    named = f"mission profile {shown(profile.path)} ({mission})"
    if aged.description != f"aged by NBTI for {mission}" or named not in notes:
        raise CalcError(f"{source.path}: [Model Selector] {aged.name} is {aged.description!r}, and its notes do not "
                        f"name the {named}; run knage ibis --cells {cell} --profile {shown(profile.path)}")


# Board loads of the calculator's checks against the transistor pad
CHECKED_LOADS = (PROJECT / "tests" / "cases" / "unseen_loads.toml", PROJECT / "tests" / "cases" / "calc_loads.toml")


@dataclass
class Span:
    """The loads that the calculator's checks cover for a pad."""
    capacitance: tuple[float, float]
    resistance: float

    def outside(self, load: BoardLoad) -> str | None:
        low, high = self.capacitance
        if not low <= load.capacitance <= high:
            return (f"holds {load.capacitance * 1e12:g} pF, outside the {low * 1e12:g} to {high * 1e12:g} pF that the "
                    "calculator's checks cover for this pad")
        if load.resistance > self.resistance:
            return (f"holds {load.resistance:g} ohm, above the {self.resistance:g} ohm that the calculator's checks "
                    "cover for this pad")
        return None


def checked_loads(cell: str, paths=CHECKED_LOADS) -> list[BoardLoad]:
    loads = [load for path in paths for load in loads_of(path, cell)]
    names = [load.name for load in loads]
    if len(set(names)) != len(names):
        raise CalcError(f"{', '.join(str(path) for path in paths)}: a load name of {cell} appears twice")
    return loads


def checked_span(cell: str) -> Span:
    loads = checked_loads(cell)
    return Span((min(load.capacitance for load in loads), max(load.capacitance for load in loads)),
                max(load.resistance for load in loads))


TRANSITION = re.compile(r"input transition of ([0-9.]+(?:[eE][-+]?[0-9]+)?) ns")


def stated_transition(source: Source) -> float:
    """The c2p input transition that the file's notes give for its waveforms, in seconds."""
    found = TRANSITION.findall(" ".join(" ".join(source.written.notes).split()))
    if len(found) != 1:
        raise CalcError(f"{source.path}: [Notes] state {len(found)} c2p input transitions of the waveforms, not one")
    return float(found[0]) * 1e-9


class Calculator:
    """Drivers of one pad's file, solved once per model, column and edge."""

    def __init__(self, kit: Kit, cell: str, source: Source, step: float = STEP):
        self.kit, self.cell, self.source, self.step = kit, cell, source, step
        self._drivers: dict[tuple[str, str, str], Driver] = {}
        self._headers: dict[str, object] = {}

    def header(self, corner: str):
        if corner not in self._headers:
            self._headers[corner] = kit_header(self.kit, CORNERS[corner])
        return self._headers[corner]

    def driver(self, state: str, column: str, edge: str) -> Driver:
        key = (state, column, edge)
        if key not in self._drivers:
            model = model_of(self.source.written, self.cell, state, self.source.path)
            try:
                self._drivers[key] = make_driver(model, column, edge)
            except CalcError as error:
                raise CalcError(f"{self.source.path}: {error}") from None
        return self._drivers[key]

    def answer(self, corner: str, edge: str, load: BoardLoad) -> Answer:
        state, column = state_column(corner)
        driver = self.driver(state, column, edge)
        figures = edge_figures(driver, load, self.header(corner), self.step)
        return Answer(self.cell, corner, state, column, driver.model.name, edge, load, figures["delay"],
                      figures["slew"])

    def answers(self, corner: str, loads: list[BoardLoad]) -> list[Answer]:
        return [self.answer(corner, edge, load) for load in loads for edge in EDGES]

    def transition(self) -> float:
        """The c2p input transition at which the file's waveforms were taken."""
        return stated_transition(self.source)
