"""pMOS oxide thickness from the kit"""

import re

from ..kit import Kit, KitError

# Parameter file, corner file and PSP model of each pMOS kind
PMOS_MODELS = {
    "lv": ("sg13g2_moslv_parm.lib", "cornerMOSlv.lib", "sg13g2_lv_pmos_psp"),
    "hv": ("sg13g2_moshv_parm.lib", "cornerMOShv.lib", "sg13g2_hv_pmos_psp"),
}
TYPICAL_SECTION = "mos_tt"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_text(path) -> str:
    try:
        return path.read_text()
    except OSError as error:
        raise KitError(f"{path}: can't read ({error.strerror})") from None


def model_toxo(path, model: str) -> tuple[float, str | None]:
    """Base toxo of a .model card and the name of the corner parameter that scales it."""
    text = read_text(path)
    card = re.search(rf"^\.model\s+{model}\s.*?(?=^\.|\Z)", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not card:
        raise KitError(f"{path}: no .model {model}")
    found = re.search(r"\btoxo\s*=\s*('[^']*'|\S+)", card.group(0), re.IGNORECASE)
    if not found:
        raise KitError(f"{path}: .model {model} has no toxo")
    expression = found.group(1).strip("'").replace(" ", "")

    # Accept a plain number or a number times one corner parameter
    plain = re.fullmatch(NUMBER, expression)
    if plain:
        return float(expression), None
    scaled = re.fullmatch(rf"({NUMBER})\*(\w+)", expression)
    if not scaled:
        raise KitError(f"{path}: toxo of .model {model} is '{expression}', not a number or a number times a parameter")
    return float(scaled.group(1)), scaled.group(2)


def corner_parameter(path, section: str, name: str) -> float:
    text = read_text(path)
    block = re.search(rf"^\.lib\s+{section}\s*$(.*?)^\.endl\b", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not block:
        raise KitError(f"{path}: no .LIB {section} section")
    found = re.search(rf"^\s*\.param\s+{name}\s*=\s*(\S+)\s*$", block.group(1), re.IGNORECASE | re.MULTILINE)
    if not found:
        raise KitError(f"{path}: .LIB {section} sets no {name}")
    if not re.fullmatch(NUMBER, found.group(1)):
        raise KitError(f"{path}: {name} in .LIB {section} is '{found.group(1)}', not a number")
    return float(found.group(1))


def oxide_thickness(kit: Kit, kind: str) -> float:
    """toxo in m of the pMOS of one kind on typical models."""
    if kind not in PMOS_MODELS:
        raise KitError(f"no pMOS kind {kind!r}; kinds are {', '.join(PMOS_MODELS)}")
    parameter_file, corner_file, model = PMOS_MODELS[kind]
    base, multiplier = model_toxo(kit.models_dir / parameter_file, model)
    if multiplier is None:
        return base
    return base * corner_parameter(kit.models_dir / corner_file, TYPICAL_SECTION, multiplier)


def thickness_ratios(kit: Kit) -> dict[str, float]:
    """tox of each pMOS kind over the lv pMOS's own."""
    thickness = {kind: oxide_thickness(kit, kind) for kind in PMOS_MODELS}
    return {kind: value / thickness["lv"] for kind, value in thickness.items()}
