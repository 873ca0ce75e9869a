"""startup bench: the settled residue from a biased run, then the stage powered up from zero."""

import os
import pathlib
import sys

from benches.decks import simulate
from measure import startup

# the start-up deck's 25 conversions begin with the amplify phase at 1 us, as the ramp ends;
# the reference starts from its operating point in the sampling phase, amplifying from 100 ns
STARTUP_FIRST = "1044.5e-9"
REFERENCE_FIRST = "144.5e-9"


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    simulate(folder, "startup_reference.sp")
    simulate(folder, "startup.sp")
    return startup.main([str(folder / "startup.txt"), str(folder / "startup_reference.txt"),
                         "--first", STARTUP_FIRST, "--reference-first", REFERENCE_FIRST,
                         "--count", "25", "--reference-count", "5",
                         "--residues", str(folder / "residues.txt")])


if __name__ == "__main__":
    sys.exit(main())
