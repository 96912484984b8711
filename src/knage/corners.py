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
    "slow": PadCorner("slow", "mos_ss", "res_wcs", "dio_ss", 1.08, 3.0, 125.0, "min",
                      "sg13g2_io_slow_1p08V_3p0V_125C"),
    "fast": PadCorner("fast", "mos_ff", "res_bcs", "dio_ff", 1.32, 3.6, -40.0, "max",
                      "sg13g2_io_fast_1p32V_3p6V_m40C"),
}
# Resistor and diode sections follow the MOS corner; sign-off's corners set res = "wcs" and "bcs" to match
CORNERS.update({f"{name}_aged": replace(fresh, name=f"{name}_aged", aged=True) for name, fresh in CORNERS.items()})


def corner(name: str) -> PadCorner:
    if name not in CORNERS:
        raise KeyError(f"corner {name!r} is not built yet; known corners: {', '.join(CORNERS)}")
    return CORNERS[name]
