"""Short calculator report of a pad"""

from ..ibis.playback import Played

CHECK_NAMES = {"calc": "transistor pad", "calc-sta": "OpenSTA report_dcalc, C loads",
               "calc-aged": "aged shift against direct runs"}


def status(item) -> str:
    return "listed miss" if item.listed else "pass" if item.passed else "FAIL"


def ps(seconds: float) -> str:
    return f"{seconds * 1e12:.1f}"


def figure_rows(compared: list[Played], figures: tuple[str, ...]) -> list[str]:
    rows = []
    for item in compared:
        cells = [item.state, item.column, item.edge, item.load.name]
        for figure in figures:
            cells += [ps(item.reference[figure]), ps(item.played[figure]), f"{item.error_pct(figure):+.2f}"]
        rows.append("| " + " | ".join(cells) + " |")
    return rows


def render(command: str, cell: str, source: str, left_out: bool, transition: float, verdicts: list, transistor: list[Played],
           playback: list[Played], sta: list[Played], beside: list[Played], shifts: list[Played], moved: float,
           problems: list[str]) -> str:
    lines = [f"# {cell}: delay calculator checks", "",
             f"Made by `{command}` from `{source}`"
             + (", which is left out of the library because an edge misses playback" if left_out else "")
             + f". Every answer is at the c2p input transition of the waveforms, {transition * 1e9:g} ns. "
             "Each bound is 5 % or 2 ps, whichever is larger, on the worst figure of each pad and edge.", "",
             "| check | edge | worst | verdict |", "| --- | --- | --- | --- |"]
    lines += [f"| {CHECK_NAMES[item.check]} | {item.edge} | {item.worst.text()} | {status(item)} |"
              for item in verdicts]
    worst_playback = max((abs(item.difference(figure)) for item in playback for figure in item.played),
                         default=float("nan"))
    lines += ["", f"Against ngspice's playback of the same model the figures differ by {ps(worst_playback)} ps at "
              f"most, and halving the kernel's step moves them by {moved * 1e12:.3f} ps at most.", ""]
    if problems:
        lines += ["Failed:", ""] + [f"- {text}" for text in problems] + [""]
    lines += ["## Transistor pad", "", "The reference is ngspice on the transistor pad of the same corner.", "",
              "| state | column | edge | load | delay ngspice (ps) | delay calculator (ps) | delay error (%) | "
              "slew ngspice (ps) | slew calculator (ps) | slew error (%) |", "| --- " * 10 + "|"]
    lines += figure_rows(transistor, ("delay", "slew"))
    lines += ["", "## OpenSTA", "", "The reference is OpenSTA's report_dcalc on the written Liberty of the corner. "
              "RC loads are reported beside and not judged.", "",
              "| state | column | edge | load | delay STA (ps) | delay calculator (ps) | delay error (%) | "
              "slew STA (ps) | slew calculator (ps) | slew error (%) |", "| --- " * 10 + "|"]
    lines += figure_rows(sta, ("delay", "slew"))
    lines += figure_rows(beside, ("delay", "slew"))
    lines += ["", "## Aged shift", "", "The reference is the aged minus fresh delay of direct runs of the transistor "
              "pad at the aged-shift step.", "",
              "| state | column | edge | load | direct (ps) | calculator (ps) | error (%) |", "| --- " * 7 + "|"]
    lines += figure_rows(shifts, ("shift",))
    return "\n".join(lines) + "\n"
