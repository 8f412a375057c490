# =============================================================================
# loop.py  modulator loop, readings and conversions
# =============================================================================
"""The first-order loop, run sample by sample and vectorised across conversions.

Each clock the comparator decides on the integrator output, then one charge transfer adds
Cin x (sampled MOP output) and takes off Cref x y Vref, with y = 2 bit - 1. A conversion's code
is the sum of y over its samples.

In spin mode the field reaches the MOP input as s B, with s = +1 in phase A and -1 in phase B,
while the noise and every static offset keep their sign. The integrator's capacitors exchange
sides at each phase change, which negates its state, and the counter sums s y.
"""

import numpy as np

from . import noise as noise_records
from .parameters import HOLD_CLOCKS, PHASE_CLOCKS, SAMPLES, ModelError


def mop_input(parameters, field_mt, noise_v=0.0):
    """MOP differential input: the sensor's voltage plus the input-referred noise."""
    return parameters.sensor_v_mt * field_mt + noise_v


def sampled(parameters, field_mt, noise_v=0.0):
    """What Cin holds at the end of the sampling phase: the MOP output less the kick residue, with
    the trimmed chain's static offset referred to the modulator input."""
    return (parameters.mop_output(mop_input(parameters, field_mt, noise_v)) * (1.0 - parameters.kick_residue)
            + parameters.static_offset_v)


def run(parameters, fields_mt, samples, noise_v=None):
    """The loop from a reset integrator for each field. Returns the decisions y (+1 or -1, one row
    a field) and the final integrator outputs (differential, V)."""
    fields = np.atleast_1d(np.asarray(fields_mt, dtype=float))
    if fields.ndim != 1 or samples < 1:
        raise ModelError("the loop needs a list of fields and at least one sample")
    if noise_v is not None and np.shape(noise_v) != (len(fields), samples):
        raise ModelError(f"the noise record is {np.shape(noise_v)}, not {(len(fields), samples)}")
    p = parameters

    # Charge transfer with a finite OTA gain A: the summing node sits at -Vout/A
    leak = p.ci_f * (1.0 + 1.0 / p.ota_gain)
    denominator = leak + (p.cin_f + p.cref_f) / p.ota_gain
    offset_charge = (p.cin_f + p.cref_f) * p.ota_offset_v

    vint = np.zeros(len(fields))
    decisions = np.empty((len(fields), samples), dtype=np.int8)
    quiet = sampled(p, fields) if noise_v is None else None
    for n in range(samples):
        y = np.where(vint >= p.comparator_offset_v, 1, -1)
        decisions[:, n] = y
        vin = quiet if noise_v is None else sampled(p, fields, noise_v[:, n])
        charge = p.cin_f * vin - p.cref_f * p.vref_v * y + offset_charge
        vint = (leak * vint + charge) / denominator
    return decisions, vint


# =============================================================================
# Spin mode
# =============================================================================

def spin_phases(samples, conversions=1):
    """Sign s and counted flag of every clock of back-to-back spin-mode codes from a restart.
    Phases of PHASE_CLOCKS counted clocks (samples/2 where that is shorter) follow each other with
    HOLD_CLOCKS held clocks at each change. A code holds an even number of phases, so the next
    code starts in the phase that the last one ended in, with no hold at the boundary."""
    phase = min(PHASE_CLOCKS, samples // 2)
    if phase < 1 or samples % (2 * phase) or conversions < 1:
        raise ModelError(f"{conversions} spin-mode codes of {samples} samples need even phases of {phase} clocks")
    signs, counted = [], []
    for code in range(conversions):
        for index in range(samples // phase):
            s = 1 if (code + index) % 2 == 0 else -1
            if index > 0:
                signs.append(np.full(HOLD_CLOCKS, s, dtype=np.int8))
                counted.append(np.zeros(HOLD_CLOCKS, dtype=bool))
            signs.append(np.full(phase, s, dtype=np.int8))
            counted.append(np.ones(phase, dtype=bool))
    return np.concatenate(signs), np.concatenate(counted)


def exchanged(vint):
    """Integrator state after its two capacitors exchange sides at a phase change."""
    return -vint


def run_spinning(parameters, fields_mt, samples, conversions=1, noise_v=None):
    """Back-to-back spin-mode codes from a reset integrator for each field. The noise record runs
    over every clock, held ones included. Returns the demodulated decisions s y of the counted
    clocks (one row a field), the final integrator outputs and the final phase's sign."""
    fields = np.atleast_1d(np.asarray(fields_mt, dtype=float))
    if fields.ndim != 1 or samples < 1:
        raise ModelError("the loop needs a list of fields and at least one sample")
    signs, counted = spin_phases(samples, conversions)
    if noise_v is not None and np.shape(noise_v) != (len(fields), len(signs)):
        raise ModelError(f"the noise record is {np.shape(noise_v)}, not {(len(fields), len(signs))}")
    p = parameters

    leak = p.ci_f * (1.0 + 1.0 / p.ota_gain)
    denominator = leak + (p.cin_f + p.cref_f) / p.ota_gain
    offset_charge = (p.cin_f + p.cref_f) * p.ota_offset_v

    # Held clocks neither integrate nor decide, so only the counted ones are stepped
    clocks = np.flatnonzero(counted)
    clock_signs = signs[clocks]
    changes = np.zeros(len(clocks), dtype=bool)
    changes[1:] = clock_signs[1:] != clock_signs[:-1]
    spun = {1: fields, -1: -fields}
    quiet = {s: sampled(p, spun[s]) for s in spun} if noise_v is None else None

    vint = np.zeros(len(fields))
    decisions = np.empty((len(fields), len(clocks)), dtype=np.int8)
    for n, (clock, s, change) in enumerate(zip(clocks.tolist(), clock_signs.tolist(), changes.tolist())):
        if change:
            vint = exchanged(vint)
        y = np.where(vint >= p.comparator_offset_v, 1, -1)
        decisions[:, n] = s * y
        vin = quiet[s] if noise_v is None else sampled(p, spun[s], noise_v[:, clock])
        charge = p.cin_f * vin - p.cref_f * p.vref_v * y + offset_charge
        vint = (leak * vint + charge) / denominator
    return decisions, vint, int(clock_signs[-1])


def spinning_sums(parameters, fields, samples, conversions, seed):
    """Demodulated sums of back-to-back spin-mode codes, one row a field."""
    noise_v = None
    if seed is not None:
        clocks = len(spin_phases(samples, conversions)[0])
        noise_v = noise_records.record(parameters, len(fields), clocks, seed)
    decisions, _, _ = run_spinning(parameters, fields, samples, conversions, noise_v)
    return decisions.reshape(len(fields), conversions, samples).sum(axis=2, dtype=np.int64)


# =============================================================================
# Codes and readings
# =============================================================================

def count(bits):
    """The counter's code: the sum of 2 bit - 1."""
    bits = np.asarray(bits)
    if bits.size == 0 or not np.all(np.isin(bits, (0, 1))):
        raise ModelError("a count needs decisions of 0 and 1")
    return int(np.sum(2 * bits.astype(np.int64) - 1))


def bitstream(parameters, field_mt, samples, seed=None):
    """0/1 decisions from a reset integrator at one field, the first decision first. With a seed
    the MOP's input noise is added, without one the loop is noiseless."""
    noise_v = None if seed is None else noise_records.record(parameters, 1, samples, seed)
    decisions, _ = run(parameters, [field_mt], samples, noise_v)
    return ((decisions[0] + 1) // 2).astype(np.uint8)


def reading(parameters, field_mt, clocks, seed=None, spin=False):
    """D over `clocks` from a reset integrator, with the final residual added as in the transistor
    reading: D = (sum y + (Ci/Cin) Vint/Vref) / N. In spin mode the residual takes the last
    phase's sign."""
    if spin:
        noise_v = None
        if seed is not None:
            noise_v = noise_records.record(parameters, 1, len(spin_phases(clocks)[0]), seed)
        decisions, vint, sign = run_spinning(parameters, [field_mt], clocks, 1, noise_v)
        residual = sign * parameters.ci_f / parameters.cin_f * vint[0] / parameters.vref_v
        return float((decisions[0].sum() + residual) / clocks)
    noise_v = None if seed is None else noise_records.record(parameters, 1, clocks, seed)
    decisions, vint = run(parameters, [field_mt], clocks, noise_v)
    return float((decisions[0].sum() + parameters.ci_f / parameters.cin_f * vint[0] / parameters.vref_v) / clocks)


def gain_mv_mt(parameters, field_mt=80.0, clocks=SAMPLES):
    """Conversion gain as the convert bench takes it, Vref (D(+B) - D(-B)) / 2B, noiseless."""
    decisions, vint = run(parameters, [field_mt, -field_mt], clocks)
    d = (decisions.sum(axis=1) + parameters.ci_f / parameters.cin_f * vint / parameters.vref_v) / clocks
    return parameters.vref_v * 1e3 * (d[0] - d[1]) / (2 * field_mt)


def codes(parameters, fields_mt, samples=SAMPLES, seed=None, spin=False):
    """65536-sample codes at each field, noiseless or with one seeded noise record a field."""
    fields = np.atleast_1d(np.asarray(fields_mt, dtype=float))
    if spin:
        return spinning_sums(parameters, fields, samples, 1, seed)[:, 0]
    noise_v = None if seed is None else noise_records.record(parameters, len(fields), samples, seed)
    decisions, _ = run(parameters, fields, samples, noise_v)
    return decisions.sum(axis=1, dtype=np.int64)


def running_codes(parameters, fields_mt, samples, conversions, seed=None, spin=False):
    """Back-to-back conversions of `samples` decisions each from one reset integrator, as the logic
    makes them in its short modes: each code is the sum of y over its own block, scaled to the
    65536-sample weight, and the integrator runs on across the blocks. One row of codes a field."""
    fields = np.atleast_1d(np.asarray(fields_mt, dtype=float))
    if samples < 1 or SAMPLES % samples or conversions < 1:
        raise ModelError(f"{conversions} conversions of {samples} samples do not divide {SAMPLES}")
    if spin:
        return spinning_sums(parameters, fields, samples, conversions, seed) * (SAMPLES // samples)
    total = samples * conversions
    noise_v = None if seed is None else noise_records.record(parameters, len(fields), total, seed)
    decisions, _ = run(parameters, fields, total, noise_v)
    sums = decisions.reshape(len(fields), conversions, samples).sum(axis=2, dtype=np.int64)
    return sums * (SAMPLES // samples)


def conversion(parameters, field_mt, seed=None):
    """One 65536-sample code at `field_mt` and the field it reads with the model's own gain."""
    code = int(codes(parameters, [field_mt], SAMPLES, seed)[0])
    return code, code / SAMPLES * parameters.vref_v * 1e3 / gain_mv_mt(parameters)
