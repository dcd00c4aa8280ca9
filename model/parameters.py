"""Block parameters of the savquad loop, and the loop they make."""

import math
import numbers
from dataclasses import dataclass, fields

import loop

BITS = 5
MID_CODE = 1 << (BITS - 1)
TRIM_LSB = 2.15e-15

# A gain or PSRR this high leaves no trace in double precision. Infinity itself is refused,
# because a bench that reports it has failed.
IDEAL_DB = 300.0

INTEGRATING = ("cia", "cib", "ci2a", "ci2b")


def _finite(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"parameter {name} is {value!r}, not a finite number")
    return float(value)


def _code(code):
    if code != int(code) or not 0 <= code < 1 << BITS:
        raise ValueError(f"trim code {code} is not a {BITS}-bit code")
    return int(code)


@dataclass
class Parameters:
    """One corner and mismatch sample of the blocks.

    A sampling or DAC capacitor is positive when its branch adds to the integration step with the
    sign of the loop's sign table and negative when the simulated branch does the opposite.
    """

    # stage 1
    cs1: float          # F, sampling capacitor for input and DAC, adds Cs1/Ci (x - y)
    cia: float          # F, integrating capacitor A
    cib: float          # F, integrating capacitor B with every trim bit off
    trim_on: tuple      # F, what each trim bit adds to CiB when on, LSB first
    trim_off: tuple     # F, what each trim bit still adds when off (its parasitic), LSB first

    # stage 2
    cs2: float          # F, sampling capacitor, adds Cs2/Ci2 v1
    cd2: float          # F, DAC capacitor, adds -Cd2/Ci2 y
    ci2a: float         # F, integrating capacitor A
    ci2b: float         # F, integrating capacitor B

    # OTAs
    gain1_db: float     # dB, DC gain of stage 1
    gain2_db: float     # dB, DC gain of stage 2
    settle1: float      # relative error of a transfer left at the end of P2, stage 1
    settle2: float      # relative error of a transfer left at the end of P2, stage 2
    psrr_db: float      # dB, differential PSRR at 10.75 MHz

    # comparator
    comparator_offset: float    # V, input offset
    comparator_noise: float     # V rms, input-referred noise

    # sampled noise and clock
    ktc1_v: float       # V rms, kT/C noise at stage 1's input per transfer
    ktc2_v: float       # V rms, kT/C noise at stage 2's input per transfer
    jitter_s: float     # s rms, edge error of the input sampling

    vref: float         # V, full scale (VREFP - VREFN)
    trim_code: int      # TRIM[4:0]

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if item.name in ("trim_on", "trim_off"):
                if isinstance(value, (str, bytes)) or not hasattr(value, "__len__") or len(value) != BITS:
                    raise ValueError(f"{item.name} needs {BITS} values, LSB first, not {value!r}")
                setattr(self, item.name, tuple(_finite(item.name, v) for v in value))
            else:
                setattr(self, item.name, _finite(item.name, value))
        for name in INTEGRATING:
            if getattr(self, name) <= 0:
                raise ValueError(f"{name} must be a positive capacitance, not {getattr(self, name)}")
        for name in ("settle1", "settle2"):
            if not 0 <= getattr(self, name) < 1:
                raise ValueError(f"{name} is a residue between 0 and 1, not {getattr(self, name)}")
        for name in ("comparator_noise", "ktc1_v", "ktc2_v", "jitter_s"):
            if getattr(self, name) < 0:
                raise ValueError(f"{name} is an rms value and cannot be negative")
        if min(self.trim_off) < 0:
            raise ValueError("a trim bit's parasitic cannot be negative")
        if self.vref <= 0:
            raise ValueError(f"vref must be positive, not {self.vref}")
        self.trim_code = _code(self.trim_code)

    @classmethod
    def nominal(cls):
        """The plan's capacitors with a binary trim whose mid-code matches CiA, and no error."""
        trim_on = tuple(TRIM_LSB * (1 << bit) for bit in range(BITS))
        cia = 5e-12
        return cls(cs1=1.25e-12, cia=cia, cib=cia - trim_on[BITS - 1], trim_on=trim_on, trim_off=(0.0,) * BITS,
                   cs2=0.4e-12, cd2=0.2e-12, ci2a=0.8e-12, ci2b=0.8e-12,
                   gain1_db=IDEAL_DB, gain2_db=IDEAL_DB, settle1=0.0, settle2=0.0, psrr_db=IDEAL_DB,
                   comparator_offset=0.0, comparator_noise=0.0, ktc1_v=0.0, ktc2_v=0.0, jitter_s=0.0,
                   vref=loop.VREF, trim_code=MID_CODE)

    def cib_at(self, code):
        """CiB in farads with the trim at code."""
        code = _code(code)
        return self.cib + sum(self.trim_on[bit] - self.trim_off[bit] for bit in range(BITS) if code >> bit & 1)


def to_loop(parameters, code=None, ripple_vpp=0.0):
    """The loop of these parameters, with the trim at code (the parameters' own when None).

    ripple_vpp is a supply ripple at loop.RIPPLE_FREQUENCY in volts peak to peak.
    """
    p = parameters
    cib = p.cib_at(p.trim_code if code is None else code)
    gain1, gain2 = 10 ** (p.gain1_db / 20), 10 ** (p.gain2_db / 20)

    # capacitance on each summing node in P2
    summing1 = abs(p.cs1)
    summing2 = abs(p.cs2) + abs(p.cd2)

    first = loop.Stage(
        gain=p.cs1 / p.cia, dac=p.cs1 / p.cia,
        leak=(summing1 / p.cia / (1 + gain1), summing1 / cib / (1 + gain1)),
        ratio=(1.0, p.cia / cib), settle=p.settle1,
        noise=p.ktc1_v / p.vref, summing=summing1 / p.cia)
    second = loop.Stage(
        gain=p.cs2 / p.ci2a, dac=p.cd2 / p.ci2a,
        leak=(summing2 / p.ci2a / (1 + gain2), summing2 / p.ci2b / (1 + gain2)),
        ratio=(1.0, p.ci2a / p.ci2b), settle=p.settle2,
        noise=p.ktc2_v / p.vref, summing=summing2 / p.ci2a)
    return loop.Loop(
        stage1=first, stage2=second,
        comparator_noise=p.comparator_noise / p.vref, comparator_offset=p.comparator_offset / p.vref,
        jitter=p.jitter_s, ripple=ripple_vpp / 2 * 10 ** (-p.psrr_db / 20) / p.vref)
