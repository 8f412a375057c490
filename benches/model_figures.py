#!/usr/bin/env python3
# =============================================================================
# model_figures.py  resolution and linearity from the behavioural model
# =============================================================================
"""The behavioural model at one corner, sized by block runs made in this run.

Every figure printed here comes from the model. Its noise is an estimate from .noise of the MOP,
because ngspice has no periodic noise analysis and its devices are silent in transient.
"""

import csv
import sys
import time
from pathlib import Path

import numpy as np

import model
from coomag import chain, corner, sensor, wrdata
from model import measure, noise

CONVERSIONS = 128
SEED = 2026
# Short modes by their samples, each read from back-to-back codes after the first one, at fields
# drawn across +-100 mT, so that the counter's quantization falls anywhere within its step
SHORT_MODES = {"4096": 4096, "1024": 1024, "256": 256}
MODE_CODES = 4
MODE_SPAN_MT = 100.0
INL_FIELDS_MT = np.linspace(-100.0, 100.0, 81)
# Static offset left for spinning to cancel: half the trim step, at the modulator input
STATIC_OFFSET_MT = 2.2
# Full scale is the code at +129 mT, 65536 codes, the stricter of the two readings (the other
# being the 131072-code span from -129 to +129 mT).
FULL_SCALE_CODES = model.SAMPLES


def write_curves(folder, parameters, support, fields_mt, codes):
    """The datasheet's model curves: transfer with its deviation, and the input noise spectrum."""
    slope, intercept = measure.best_line(fields_mt, codes)
    with open(Path(folder) / "model_transfer.csv", "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["field_mt", "code", "deviation_pct_fs"])
        for field, code in zip(fields_mt, codes):
            table.writerow([f"{field:.3f}", int(code), f"{100 * (code - slope * field - intercept) / FULL_SCALE_CODES:.6f}"])
    with open(Path(folder) / "model_noise.csv", "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["f_hz", "input_nv_rthz", "fitted_nv_rthz"])
        for f, density in zip(support["noise_f_hz"], support["noise_v_rthz"]):
            fitted = np.sqrt(parameters.white_v_rthz ** 2 + parameters.flicker_v2 / f)
            table.writerow([f"{f:.6g}", f"{density * 1e9:.6g}", f"{fitted * 1e9:.6g}"])


def mode_resolution(parameters, samples, codes_per_mt, seed, spin=False):
    """rms noise of the codes of a short mode about the best line through them, in mT: the
    counter's quantization with the seeded noise."""
    fields = np.random.default_rng(seed).uniform(-MODE_SPAN_MT, MODE_SPAN_MT, CONVERSIONS)
    codes = model.running_codes(parameters, fields, samples, MODE_CODES, seed=seed + 1, spin=spin)[:, 1:]
    return measure.line_residual(np.repeat(fields, MODE_CODES - 1), codes.ravel()) / codes_per_mt


def figures(parameters, support, folder=None):
    p = parameters
    lines = []

    def show(name, value, digits=4):
        lines.append(f"{name} = {value:.{digits}f}")

    # Loop results
    gain = model.gain_mv_mt(p)
    codes_per_mt = gain * 1e-3 * model.SAMPLES / p.vref_v
    started = time.process_time()
    quiet = model.codes(p, np.zeros(CONVERSIONS), seed=SEED)
    resolution = measure.spread(quiet) / codes_per_mt
    modes = {name: mode_resolution(p, samples, codes_per_mt, SEED + samples) for name, samples in SHORT_MODES.items()}
    inl_codes = model.codes(p, INL_FIELDS_MT)
    inl = measure.inl_pct_fs(INL_FIELDS_MT, inl_codes, FULL_SCALE_CODES)
    deviation, where = measure.worst_deviation(INL_FIELDS_MT, inl_codes)
    loop_s = time.process_time() - started

    # Spin mode, same seeds and fields
    started = time.process_time()
    spun = model.codes(p, np.zeros(CONVERSIONS), seed=SEED, spin=True)
    resolution_spin = measure.spread(spun) / codes_per_mt
    modes_spin = {name: mode_resolution(p, samples, codes_per_mt, SEED + samples, spin=True)
                  for name, samples in SHORT_MODES.items()}
    offset = p.with_changes(static_offset_v=STATIC_OFFSET_MT * gain * 1e-3)
    offset_spin = model.codes(offset, [0.0], spin=True)[0] / codes_per_mt
    spin_s = time.process_time() - started

    if folder is not None:
        write_curves(folder, p, support, INL_FIELDS_MT, inl_codes)

    # Noise, model and the .noise spectrum taken directly
    f_hz, density = support["noise_f_hz"], support["noise_v_rthz"]
    fitted = noise.average_variance(p.white_v_rthz, p.flicker_v2, p.flicker_from_hz, model.SAMPLES, p.clock_s)
    direct = noise.spectrum_variance(f_hz, density, model.SAMPLES, p.clock_s)

    # MOP alone over +-100 mT
    inside = np.abs(p.mop_input_v / p.sensor_v_mt) <= 100.0 + 1e-6
    mop_fields = p.mop_input_v[inside] / p.sensor_v_mt
    mop_slope, _ = measure.best_line(mop_fields, p.mop_output_v[inside])

    show("resolution_mt", resolution)
    for name, value in modes.items():
        show(f"resolution_{name}_mt", value)
    show("resolution_spin_mt", resolution_spin)
    for name, value in modes_spin.items():
        show(f"resolution_spin_{name}_mt", value)
    show("offset_spin_static_mt", offset_spin)
    show("zero_spin_code", float(np.mean(spun)), 1)
    show("inl_pct_fs", inl)
    show("inl_worst_codes", deviation, 1)
    show("inl_worst_at_mt", where, 1)
    show("gain_mv_mt", gain, 5)
    show("zero_code", float(np.mean(quiet)), 1)
    show("noise_integral_mt", np.sqrt(direct) / p.sensor_v_mt)
    show("fitted_noise_mt", np.sqrt(fitted) / p.sensor_v_mt)
    show("white_nv_rthz", p.white_v_rthz * 1e9, 2)
    show("flicker_at_1hz_nv_rthz", np.sqrt(p.flicker_v2) * 1e9, 1)
    show("noise_fit_error_pct", 100 * measure.fit_error(f_hz, density, p.white_v_rthz, p.flicker_v2), 1)
    show("mop_gain_mv_mt", mop_slope * 1e3, 5)
    show("mop_inl_pct", measure.inl_pct_fs(mop_fields, p.mop_output_v[inside], p.vref_v), 4)
    show("mop_offset_mt", support["mop_offset_v"] * 1e3 / (mop_slope * 1e3))
    show("gm_sum_us", support["gm_sum_us"], 3)
    show("ota_gain_db", 20 * np.log10(p.ota_gain), 2)
    show("ota_offset_uv", p.ota_offset_v * 1e6, 3)
    show("sampling_ns", p.sampling_s * 1e9, 2)
    show("filter_tau_ns", p.filter_tau_s * 1e9, 2)
    show("kick_residue_ppm", p.kick_residue * 1e6, 3)
    show("rf_kohm", p.rf_ohm * 1e-3, 3)
    show("cb_pf", p.cb_f * 1e12, 4)
    show("cin_pf", p.cin_f * 1e12, 4)
    show("cref_pf", p.cref_f * 1e12, 4)
    show("ci_pf", p.ci_f * 1e12, 4)
    show("poly_noise_ratio", support["resistor_noise_ratio"], 4)
    show("conversions", CONVERSIONS, 0)
    show("block_cpu_s", support["cpu_s"], 1)
    show("loop_cpu_s", loop_s, 1)
    show("spin_loop_cpu_s", spin_s, 1)
    return lines


def main():
    try:
        folder = corner.run_folder("model")
        parameters, support = model.parameters_at(folder)
        print("Figures of the behavioural model, sized by this run's block runs. Its noise is estimated from")
        print(".noise of the MOP, because ngspice has no periodic noise analysis and its devices make no noise in transient.")
        for line in figures(parameters, support, folder):
            print(line, flush=True)
    except (corner.CornerError, model.ModelError, chain.ChainError, sensor.SensorError, wrdata.TableError,
            OSError, ValueError) as error:
        print(f"model: {error}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
