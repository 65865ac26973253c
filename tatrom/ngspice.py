"""ngspice in batch on the project's own decks, with the sign-off's start-up lines."""

import subprocess
from pathlib import Path

# ngbehavior=hsa keeps the expansion of the kit's device subcircuits, which copy their
# binned models into every instance, to seconds; without it a whole-circuit read spends
# minutes before its first time point
START_UP = (
    "set num_threads=1",
    "set ng_nomodcheck",
    "set norefvalue",
    "set numdgt=10",
    "set ngbehavior=hsa",
)


def write_spiceinit(folder):
    """The start-up file that ngspice reads from the folder it runs in."""
    path = Path(folder) / ".spiceinit"
    path.write_text("\n".join(START_UP) + "\n")
    return path


def run(deck):
    """ngspice -b on the deck, in the deck's folder, beside its start-up file."""
    deck = Path(deck)
    write_spiceinit(deck.parent)
    return subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
