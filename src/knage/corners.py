"""Process, voltage and temperature corners"""

from dataclasses import dataclass, replace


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
    aged: bool = False

    @property
    def fresh(self) -> str:
        """Name of the fresh corner whose process, supplies and temperature this one shares."""
        return self.name.removesuffix("_aged") if self.aged else self.name


CORNERS = {
    "typ": PadCorner("typ", "mos_tt", "res_typ", "dio_tt", 1.2, 3.3, 25.0, "typ", "sg13g2_io_typ_1p2V_3p3V_25C"),
}
CORNERS.update({f"{name}_aged": replace(fresh, name=f"{name}_aged", aged=True) for name, fresh in CORNERS.items()})


def corner(name: str) -> PadCorner:
    if name not in CORNERS:
        raise KeyError(f"corner {name!r} is not built yet; known corners: {', '.join(CORNERS)}")
    return CORNERS[name]
