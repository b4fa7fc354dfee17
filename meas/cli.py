"""Command line of the benches' post-processing."""

import os
import sys
from pathlib import Path


def run_folder(function, folder, errors):
    """Call function on the run folder (default $SIGNOFF_DIR); 1 on a known error, 2 on no folder."""
    folder = folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: no folder and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        function(Path(folder))
    except errors as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv, benches, errors, program):
    """`python3 -m PROGRAM BENCH [FOLDER]`."""
    if len(argv) not in (2, 3) or argv[1] not in benches:
        print(f"usage: python3 -m {program} {{{','.join(benches)}}} [FOLDER]", file=sys.stderr)
        return 2
    return run_folder(benches[argv[1]], argv[2] if len(argv) == 3 else None, errors)
