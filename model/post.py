"""Figures of the model's benches from the files their decks wrote.

Run as `python3 -m model.post BENCH [FOLDER]`; FOLDER defaults to $SIGNOFF_DIR.
"""

import sys

import numpy as np

from meas import carrier, cli
from meas.post import carrier_of, emit
from meas.spicedata import DataError

from . import alone, blocks
from .resonator import ModelError
from .tank import COARSE_CODES, REFERENCE

TABLE = "model_check_table.txt"


def model_check(folder):
    model = blocks.from_folder(folder, banks=alone.run(folder))
    band, mid, fine = REFERENCE
    modelled = model.table()[band, :, fine]
    simulated = np.array([carrier_of(folder / f"model_full_{code}") for code in range(COARSE_CODES)])
    model_offset = carrier.ppm(modelled, modelled[mid])
    simulated_offset = carrier.ppm(simulated, simulated[mid])
    for error in model_offset - simulated_offset:
        emit("coarse_error_ppm", error)

    rows = np.column_stack([np.arange(COARSE_CODES), modelled, simulated, model_offset, simulated_offset])
    np.savetxt(folder / TABLE, rows, fmt=["%d", "%.3f", "%.3f", "%.3f", "%.3f"],
               header="coarse model_ac_carrier_hz transistor_ac_carrier_hz model_offset_ppm "
                      "transistor_offset_ppm (band 2, fine 64, offsets from coarse 8)")

    emit("model_carrier_mid_hz", modelled[mid])
    emit("model_gm_ratio_min", model.conductance_ratio(band, np.arange(COARSE_CODES), fine).min())
    emit("model_startup_tau_ns", model.startup_tau(2, 16, 128) * 1e9)


BENCHES = {"model_check": model_check}


def main(argv):
    return cli.main(argv, BENCHES, (DataError, carrier.CarrierError, ModelError), "model.post")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
