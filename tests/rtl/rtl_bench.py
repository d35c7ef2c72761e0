"""Running an RTL testbench in Icarus, and writing wrong copies of a design for it to reject."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import icarus  # noqa: E402


def run(folder, sources, bench, top, names, parameters=None):
    """The figures named, from the bench built on the sources in the folder; parameters override the top's."""
    image = icarus.build([*sources, bench], top, Path(folder) / f"{top}.vvp", parameters)
    return icarus.figures(icarus.simulate(image), names)


def mutant(folder, design, original, replacement):
    """A copy of the design in the folder with the one occurrence of original replaced."""
    text = design.read_text()
    assert text.count(original) == 1, f"mutation target {original!r} not found once in {design}"
    path = Path(folder) / design.name
    path.write_text(text.replace(original, replacement))
    return path
