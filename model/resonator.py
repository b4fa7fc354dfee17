"""The resonator's modified Butterworth-Van Dyke model, read from the bench model.

Guillot et al., "A 2GHz 65nm CMOS digitally-tuned BAW oscillator", section II-A: a motional arm
Lm, Cm, Rm in parallel with Ce, here behind the series resistance Re of the bench model.
"""

import re
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

BENCH_MODEL = Path(__file__).resolve().parent.parent / "benches" / "resonator.spice"

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}


class ModelError(Exception):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if match is None:
        raise ModelError(f"not a SPICE number: {text!r}")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


@dataclass(frozen=True)
class Resonator:
    fm: float  # motional frequency, Hz
    cm: float
    qm: float
    ce: float
    re: float

    @property
    def lm(self):
        return 1 / ((2 * np.pi * self.fm) ** 2 * self.cm)

    @property
    def rm(self):
        # Guillot, equation 2
        return 1 / (2 * np.pi * self.fm * self.qm * self.cm)

    def shifted(self, error_ppm):
        """The bench model's error_ppm, which scales fm at fixed Cm."""
        return replace(self, fm=self.fm * (1 + error_ppm * 1e-6))

    def admittance(self, frequency):
        omega = 2 * np.pi * np.asarray(frequency, dtype=float)
        motional = 1 / (self.rm + 1j * omega * self.lm + 1 / (1j * omega * self.cm))
        inner = motional + 1j * omega * self.ce
        return 1 / (self.re + 1 / inner)


def read_resonator(path=BENCH_MODEL):
    """fm_typ, cm_val, qm, Re and Ce of the subcircuit bvd."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"{path}: {error}") from error
    body = re.search(r"(?ims)^\.subckt\s+bvd\b(.*?)^\.ends\b", text)
    if body is None:
        raise ModelError(f"{path}: no subcircuit bvd")
    body = body[1]

    def param(name):
        match = re.search(rf"(?im)^\.param\s+{name}\s*=\s*(\S+)\s*$", body)
        if match is None:
            raise ModelError(f"{path}: no .param {name}")
        return spice_number(match[1])

    def element(name):
        match = re.search(rf"(?im)^{name}\s+\S+\s+\S+\s+(\S+)\s*$", body)
        if match is None:
            raise ModelError(f"{path}: no element {name}")
        return spice_number(match[1])

    return Resonator(fm=param("fm_typ"), cm=param("cm_val"), qm=param("qm"),
                     ce=element("ce"), re=element("re"))
