# =============================================================================
# parameters.py  parameters of the converter's behavioural model
# =============================================================================
"""Every figure that the loop uses, either design values or the block runs of one corner."""

import math
from dataclasses import dataclass, field, replace

import numpy as np

SENSOR_V_MT = 12.4e-6
CLOCK_S = 1e-6
SAMPLES = 65536

# Current spinning: counted clocks a phase, and clocks held at each phase change
PHASE_CLOCKS = 512
HOLD_CLOCKS = 32


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class Parameters:
    # Sensor and MOP, DC transfer from the MOP's differential input (V) to its output (V)
    sensor_v_mt: float
    mop_input_v: np.ndarray
    mop_output_v: np.ndarray

    # MOP noise referred to its input, one-sided: S(f) = white^2 + flicker_v2 / f
    white_v_rthz: float
    flicker_v2: float
    flicker_from_hz: float

    # Output filter and sampling phase
    rf_ohm: float
    cb_f: float
    sampling_s: float

    # Integrator, OTA and comparator
    cin_f: float
    cref_f: float
    ci_f: float
    ota_gain: float
    ota_offset_v: float
    comparator_offset_v: float
    vref_v: float
    clock_s: float = CLOCK_S

    # Offset of the trimmed chain at the modulator input (X_static), which spinning cancels
    static_offset_v: float = 0.0

    source: str = "design"
    notes: dict = field(default_factory=dict)

    def __post_init__(self):
        inputs, outputs = np.asarray(self.mop_input_v, float), np.asarray(self.mop_output_v, float)
        if inputs.ndim != 1 or inputs.shape != outputs.shape or len(inputs) < 2:
            raise ModelError("the MOP transfer needs two columns of equal length")
        if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))) or np.any(np.diff(inputs) <= 0):
            raise ModelError("the MOP transfer must be finite and rise in input")
        if not math.isfinite(self.static_offset_v):
            raise ModelError("the static offset must be finite")
        positive = (self.sensor_v_mt, self.cin_f, self.cref_f, self.ci_f, self.ota_gain, self.vref_v, self.clock_s,
                    self.flicker_from_hz)
        if not all(value > 0 for value in positive):
            raise ModelError("sensor, capacitors, OTA gain, reference, clock and flicker corner must be positive")
        if min(self.white_v_rthz, self.flicker_v2, self.rf_ohm, self.cb_f, self.sampling_s) < 0:
            raise ModelError("noise densities, Rf, Cb and the sampling phase cannot be negative")
        object.__setattr__(self, "mop_input_v", inputs)
        object.__setattr__(self, "mop_output_v", outputs)

    # --- Derived figures --------------------------------------------------------
    def mop_output(self, input_v):
        return np.interp(input_v, self.mop_input_v, self.mop_output_v)

    @property
    def filter_tau_s(self):
        return self.rf_ohm * (self.cb_f + self.cin_f)

    @property
    def kick_residue(self):
        """Fraction of the MOP output that Cin still lacks when the sampling phase ends. Cin arrives
        empty, shares charge with Cb and recovers through Rf with Cb and Cin in parallel."""
        if self.rf_ohm == 0 or self.sampling_s == math.inf:
            return 0.0
        return self.cin_f / (self.cin_f + self.cb_f) * math.exp(-self.sampling_s / self.filter_tau_s)

    @property
    def codes_per_v(self):
        return SAMPLES * self.cin_f / (self.cref_f * self.vref_v)

    def with_changes(self, **changes):
        return replace(self, **changes)


def ideal_parameters():
    """Design values: 12.4 uV/mT, a MOP gain of 101, Vref 160 mV, Cin = Cref, Ci = 4 Cin, an ideal
    OTA, no filter loss, no offset and no noise."""
    gain = 101.0
    span = np.array([-1.0, 1.0])
    return Parameters(sensor_v_mt=SENSOR_V_MT, mop_input_v=span, mop_output_v=gain * span,
                      white_v_rthz=0.0, flicker_v2=0.0, flicker_from_hz=0.1,
                      rf_ohm=0.0, cb_f=0.0, sampling_s=CLOCK_S / 2,
                      cin_f=0.5e-12, cref_f=0.5e-12, ci_f=2e-12, ota_gain=math.inf, ota_offset_v=0.0,
                      comparator_offset_v=0.0, vref_v=0.160, source="design")
