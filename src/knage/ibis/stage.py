"""IBIS stage: runs, models and files of the pads"""

import json
import textwrap
from pathlib import Path

from ..ageing.profile import Profile
from ..ageing.stage import NO_AGEING_DATA, shown
from ..corners import CORNERS, PadCorner
from ..kit import Kit, KitError, kit_header
from ..netlist.cdl import checked_netlists
from ..netlist.flat import pad_devices, write_flat
from ..spice.engine import Engine
from . import IbisError
from .model import EDGES, IbisFile, Pin
from .runs import (CCOMP_FREQUENCY, CLAMP_CELL, Fixture, Netlists, ccomp_choice, finish_corner, model_type,
                   plan_corner, run_planned)
from .tables import build_model
from .writer import MAX_LINE, file_name

STATES = {"fresh": {column: corner.name for column, corner in
                    (("typ", CORNERS["typ"]), ("min", CORNERS["slow"]), ("max", CORNERS["fast"]))}}
STATES["aged"] = {column: f"{name}_aged" for column, name in STATES["fresh"].items()}
SUPPLY_PINS = (("iovdd", "POWER"), ("iovss", "GND"), ("vdd", "POWER"), ("vss", "GND"))
MANUFACTURER = "IHP, sg13g2_io library of the ihp-sg13g2 PDK"


def written_path(build: Path, cell: str) -> Path:
    """A pad's written file, in the library or, where playback left it out, beside it."""
    for folder in (build / "out" / "ibis", build / "left_out" / "ibis"):
        if (folder / file_name(cell)).is_file():
            return folder / file_name(cell)
    raise IbisError(f"no IBIS file of {cell} in {build / 'out' / 'ibis'}; run knage ibis --cells {cell} first")


def runs_path(build: Path, corner: str, cell: str) -> Path:
    return build / "tables" / "ibis" / corner / f"{cell}.json"


def corner_netlists(kit: Kit, corner: PadCorner, cell: str, build: Path) -> Netlists:
    """DC and transient netlists of a pad at a corner; an aged corner's come from knage age."""
    kind = model_type(pad_devices(kit, cell)[0])
    clamp = None
    if corner.aged:
        folder = build / corner.name
        paths = [folder / f"{cell}.dc.sp", folder / f"{cell}.sp"]
        missing = [str(path) for path in paths if not path.is_file()]
        if missing:
            raise KitError(f"no aged netlist {', '.join(missing)}; run knage age --corner {corner.name} first")
        dc, transient = paths
    else:
        transient = checked_netlists(kit, corner.name, [cell], build)[cell]
        dc = write_flat(kit, cell, build / corner.name, transient=False)
    if kind == "Output":
        # NBTI leaves the diodes alone, so both models take their clamps from the fresh sg13g2_IOPadIn
        checked_netlists(kit, corner.fresh, [CLAMP_CELL], build)
        clamp = write_flat(kit, CLAMP_CELL, build / corner.fresh, transient=False)
    return Netlists(dc, transient, clamp)


def wrapped(lines: list[str]) -> list[str]:
    out = []
    for line in lines:
        out += textwrap.wrap(line, MAX_LINE - 4) + [""]
    return out[:-1]


def notes(cell: str, kind: str, choice: str, runs: dict, profile: Profile, profile_path: Path) -> list[str]:
    fresh = {column: CORNERS[name] for column, name in STATES["fresh"].items()}
    lines = [f"Written by knage ibis from ngspice runs of the sg13g2_io SPICE netlist of {cell} in the ihp-sg13g2 "
             f"PDK. Do not edit; run knage ibis --cells {cell} again.",
             "Columns: " + "; ".join(f"{column} is the {corner.name} corner ({corner.mos}, {corner.res}, "
                                     f"{corner.dio}, vdd {corner.vdd:g} V, iovdd {corner.iovdd:g} V, "
                                     f"{corner.temperature:g} C)" for column, corner in fresh.items()) + ".",
             "The PDK ships no package data, so [Package] is zero. Put the board's package there.",
             f"C_comp is the small-signal capacitance at the pad at {CCOMP_FREQUENCY / 1e6:g} MHz, averaged over "
             f"pad levels from 0 to Vcc " + {"driven": "and over both driven states.",
                                                  "off": "with the driver off." if kind != "Input" else "."}[choice] +
             " Its min and max columns come from the slow and fast corners like every other column, so min is "
             "not the lowest figure.",
             "Both clamp tables span -Vcc to 2 Vcc of the highest column. GND Clamp is the current into the pad "
             "with the driver off up to the column's Vcc and holds its Vcc value above; POWER Clamp is the rest, "
             "zero below Vcc. So the two add up to the driver-off current on every row from -Vcc to 2 Vcc of each "
             "column, whatever a tool does past the ends of a table."]
    if kind == "Output":
        lines.append(f"The driver of {cell} can't be turned off, so the driver-off current is measured on "
                     f"{CLAMP_CELL}, which carries the same pad diodes.")
    if kind != "Input":
        typ = runs["fresh"]["typ"]
        lines += ["Pullup is measured with c2p high and Pulldown with c2p low" +
                  (", c2p_en high," if kind != "Output" else ",") + " each less the driver-off current.",
                  f"Waveforms start at the c2p threshold crossing, so they hold the pad's delay. c2p ramps with an "
                  f"input transition of {typ['input_transition'] * 1e9:g} ns, the smallest of the PDK's c2p index. "
                  "Fixtures, chosen for this pad by a fixture study: " + "; ".join(
                      f"{edge} " + " and ".join(Fixture(item["r_fixture"], item["rail"]).label
                                                for item in typ["fixtures"] if item["edge"] == edge)
                      for edge in EDGES) + ". Ramp is read from the first fixture of each edge."]
    if kind in ("I/O", "Input"):
        lines.append("Vinl and Vinh are the pad voltages where the DC transfer from pad to p2c, driver off, has a "
                     "slope of 1, below and above the switching point.")
    lines += [f"The aged model carries an NBTI threshold shift on every pMOS gate for the mission profile "
              f"{shown(profile_path)} ({profile.years:g} years at {profile.temperature_c:g} C). " + NO_AGEING_DATA]
    if profile.extrapolation:
        lines.append(f"Flag: the mission temperature is a {profile.extrapolation}.")
    return wrapped(lines)


def ibis_file(cell: str, runs: dict, profile: Profile, profile_path: Path, kit: Kit) -> IbisFile:
    kind = runs["fresh"]["typ"]["model_type"]
    mission = f"{profile.years:g} years at {profile.temperature_c:g} C"
    choice = ccomp_choice(kind)
    models = [build_model(cell, runs["fresh"], "fresh, as the PDK's netlist", choice),
              build_model(f"{cell}_aged", runs["aged"], f"aged by NBTI for {mission}", choice)]
    selector = f"{cell}_state"
    pins = [Pin("pad", "pad", selector)] + [Pin(name, name, model) for name, model in SUPPLY_PINS]
    return IbisFile(file_name=file_name(cell), component=cell, manufacturer=MANUFACTURER, selector=selector,
                    pins=pins, models=models, notes=notes(cell, kind, choice, runs, profile, profile_path),
                    source="knage ibis, ngspice runs of the ihp-sg13g2 sg13g2_io netlist")


def measure_pads(engine: Engine, kit: Kit, cells, build: Path) -> dict[str, dict]:
    """Every run of every pad at the six corners, at once, saved per pad and corner."""
    plans = []
    for cell in cells:
        for state, names in STATES.items():
            for column, name in names.items():
                corner = CORNERS[name]
                header = kit_header(kit, corner)
                netlists = corner_netlists(kit, corner, cell, build)
                span = max(CORNERS[other].iovdd for other in names.values())
                data, plan = plan_corner(kit, corner, cell, netlists, header, span)
                plans.append((cell, state, column, data, plan))
    results = iter(run_planned(engine, [item for *_, plan in plans for item in plan]))
    runs: dict[str, dict] = {}
    for cell, state, column, data, plan in plans:
        record = finish_corner(data, plan, [next(results) for _ in plan])
        path = runs_path(build, record["corner"], cell)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(record) + "\n")
        runs.setdefault(cell, {}).setdefault(state, {})[column] = record
    return runs
