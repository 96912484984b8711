"""Process, voltage and temperature corners"""

from dataclasses import dataclass


@dataclass(frozen=True)
class PadCorner:
    name: str
    mos: str
    res: str
    dio: str
    vdd: float
    iovdd: float
    temperature: float
    ibis_column: str
    kit_liberty: str


CORNERS = {
    "typ": PadCorner("typ", "mos_tt", "res_typ", "dio_tt", 1.2, 3.3, 25.0, "typ", "sg13g2_io_typ_1p2V_3p3V_25C"),
}


def corner(name: str) -> PadCorner:
    if name not in CORNERS:
        raise KeyError(f"corner {name!r} is not built yet; known corners: {', '.join(CORNERS)}")
    return CORNERS[name]
