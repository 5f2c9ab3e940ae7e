#!/usr/bin/env python3
import pickle
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import frame, train  # noqa: E402
from model import params_file  # noqa: E402
from model.fit import params_from_characterisation  # noqa: E402


def main(argv=None):
    """The lane model's figures from a stored characterisation, fitted as the train bench fits
    them, written as text for tests/cases. RUN names the run whose decks made the characterisation."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: benches/lane_params.py CHARACTERISATION.pickle OUT.json RUN", file=sys.stderr)
        return 2
    source, target, run = argv
    with open(source, "rb") as handle:
        kept = pickle.load(handle)
    char = kept["char"] if "char" in kept else kept
    char["deskew"]["clock_offset_s"] = frame.FAR_CLOCK_SKEW
    params = params_from_characterisation(char, taps=train.TAPS)
    generated = (f"written by benches/lane_params.py from the {params.corner} characterisation of {run}, "
                 f"fitted with {train.TAPS} taps and the lane bench's far clock offset")
    Path(target).write_text(params_file.to_text(params, generated))
    return 0


if __name__ == "__main__":
    sys.exit(main())
