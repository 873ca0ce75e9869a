"""teststep bench: the stage's threshold in one transient, then the conversions and test mode.

The conversion deck needs the threshold before it starts, because d_cosim takes part in one analysis
only (a second tran or a reset leaves the sequencer with no ports). The search therefore runs first
as a deck of its own, without the sequencer and at the default tolerances.
"""

import os
import pathlib
import sys

from benches.decks import printed, simulate
from measure import teststep


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    text = simulate(folder, "teststep_search.sp")
    threshold = printed(text, "threshold_found_mv")
    print(f"threshold_found_mv = {threshold:.4f}")

    simulate(folder, "teststep.sp", f".param vth={threshold * 1e-3:.7e}")
    return teststep.main([str(folder / "teststep.txt"), "--normal", "200e-9", "300e-9",
                          "--test-first", "400e-9", "--test-count", "9"])


if __name__ == "__main__":
    sys.exit(main())
