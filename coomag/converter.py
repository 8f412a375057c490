# =============================================================================
# converter.py  readings of the whole converter with its logic
# =============================================================================
"""A reading runs the transistor-level chain with mdc_logic through d_cosim for a number of clocks
from a reset integrator, and decodes bit, the final residual and the logic's count."""

import dataclasses
import os
import re
import resource
import subprocess
import time
from pathlib import Path


from . import chain, logic_cosim, reading, sensor, wrdata

CLOCKS = 256
FIELD_MT = 80.0

# Field equivalent of the 16-code trim shift, fixed once from the typical corner's readings
# (run C2 in the README: signoff sim of the convert bench at tt_27C_1v80, schematic).
TESTMODE_FACTOR_MT = -70.435

# Typical conversion gain of run C2, for turning a reading into a field in the main job.
TYPICAL_GAIN_MV_MT = 1.2518

# Bench sources of the references, each behind its board resistor (coomag.board)
REFERENCE_SOURCES = ("vrefp", "vrefn", "vvcm")

# A reading in progress is reported at least this often
PROGRESS_S = 60.0

# The int_rst pin must fall within this share of a clock of the instant that the logic's timing gives
FALL_TOLERANCE = 0.05


class ConvertError(Exception):
    pass


def sensor_scale(folder, core=None):
    """Amperes of sensor current per mT at this corner, from the main pair's gm at the operating point."""
    devices = sensor.main_pair(chain.netlist_text(core))
    vectors = sensor.gm_vectors(devices, chain.PAIR_PATH)
    control = "op\n" + "\n".join(f"print {vector}" for vector in vectors)
    text = chain.run(chain.deck("Converter operating point for the sensor scale", chain.MID_CODE, 0.0, 1e-6, control, core), folder, "sensor_op")
    gm_sum = sum(sensor.read_values(text, vectors))
    return sensor.current(gm_sum, 1.0), gm_sum


def stop_s(reset, clocks):
    return chain.decision_instants(reset, clocks)[-1] + chain.residual_after_s() + 0.05 * chain.clock_s()


def reading_deck(name, field_mt, code, amps_per_mt, clocks=CLOCKS, core=None, logic=None):
    """Deck of one reading and the instant at which int_rst is due to fall. Without logic, bench
    sources hold the trim code and release the reset after chain.RESET_CLOCKS."""
    if logic is None:
        reset, trim, digital = chain.RESET_FALL_S, code, ""
    else:
        reset = logic.fall_edge() * chain.clock_s() + logic_cosim.PIN_DELAY_S
        trim = logic_cosim.trim_out(logic.trim_in, logic.tm_shift)
        # XSPICE cuts the truncation tolerance to 1 once an A device is present. It is set back
        # to ngspice's default of 7, so the analog steps match the chain's runs without logic.
        digital = "set xtrtol=7"
    stop = stop_s(reset, clocks)
    vint_p, vint_n = chain.VINT
    # KLU cuts the CPU time a clock by a third. Device bypass would halve it again, but it lets the
    # initial operating point converge falsely (aux gates at vdd), so it stays off.
    control = f"""
option klu
{digital}
save v(bit) v({vint_p}) v({vint_n}) v(int_rst) i(vvdd) {" ".join(f"i({source})" for source in REFERENCE_SOURCES)}
tran 10n {stop:.6g} 0 20n
meas tran idd_avg avg i(vvdd) from={reset:.6g} to={stop - 0.05 * chain.clock_s():.6g}
{reference_measures(reset, stop - 0.05 * chain.clock_s())}
let vint = v({vint_p}) - v({vint_n})
let vbit = v(bit)
let vrst = v(int_rst)
wrdata {name}.data vbit vint vrst
{logic_cosim.eprint_line() if logic is not None else ""}
"""
    title = f"Converter reading {name} at {field_mt:g} mT, trim {trim}"
    return chain.deck(title, code, amps_per_mt * field_mt, reset, control, core, logic=logic), reset


def decode_table(table, reset, vdd, clocks=CLOCKS):
    """D, decisions, residual and the int_rst fall from the reading's table (time, bit, vint, int_rst).
    The decisions are read from the measured fall, which must lie near the expected one."""
    times, bit, vint, vrst = table[:, 0], table[:, 1], table[:, 3], table[:, 5]
    fall = reading.falling_edge(times, vrst, vdd / 2)
    if abs(fall - reset) > FALL_TOLERANCE * chain.clock_s():
        raise ConvertError(f"int_rst falls at {fall * 1e6:.4f} us, not at {reset * 1e6:.4f} us")
    instants = chain.decision_instants(fall, clocks)
    signs = reading.decisions(reading.sample(times, bit, instants), vdd)
    residual = float(reading.sample(times, vint, [instants[-1] + chain.residual_after_s()])[0])
    return reading.value(signs, residual), signs, residual, fall


def decode(folder, name, reset, vdd, clocks=CLOCKS):
    d, signs, residual, _ = decode_table(wrdata.read(Path(folder) / f"{name}.data", 6), reset, vdd, clocks)
    return d, signs, residual


def reference_measures(start, stop):
    """Mean and peak current that each bench source of refp, refn and vcm supplies while converting."""
    lines = []
    for source in REFERENCE_SOURCES:
        lines += [f"meas tran {source}_avg avg i({source}) from={start:.6g} to={stop:.6g}",
                  f"meas tran {source}_max max i({source}) from={start:.6g} to={stop:.6g}",
                  f"meas tran {source}_min min i({source}) from={start:.6g} to={stop:.6g}"]
    return "\n".join(lines)


def measured(log_text, name):
    for line in log_text.split("\n"):
        if line.strip().lower().startswith(name + " "):
            try:
                return float(line.split("=")[1].split()[0])
            except (IndexError, ValueError):
                break
    raise ConvertError(f"the log has no {name}")


def reference_currents(log_text):
    """Mean and peak current out of each reference source, in A, by pin. ngspice's source current
    flows into its positive node, so the current supplied is its negative."""
    found = {}
    for source in REFERENCE_SOURCES:
        high, low = -measured(log_text, f"{source}_min"), -measured(log_text, f"{source}_max")
        found[source[1:]] = {"mean": -measured(log_text, f"{source}_avg"), "peak": max(high, low, key=abs)}
    return found


def supply_current(log_text):
    for line in log_text.split("\n"):
        if line.strip().lower().startswith("idd_avg"):
            return -float(line.split("=")[1].split()[0])
    raise ConvertError("the log has no idd_avg")


def process_cpu_s(pid):
    """CPU seconds of a running process from /proc, or None where it cannot be read."""
    try:
        fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")
    except (OSError, IndexError, ValueError):
        return None


def simulated_s(log_path):
    """The last transient time that ngspice's batch log reports ("Reference value"), or None."""
    try:
        with open(log_path, "rb") as log:
            log.seek(0, os.SEEK_END)
            log.seek(max(0, log.tell() - 4096))
            found = re.findall(r"Reference value\s*:\s*([-+0-9.eE]+)", log.read().decode(errors="replace"))
        return float(found[-1]) if found else None
    except (OSError, ValueError):
        return None


def wait(process, report=None, every_s=PROGRESS_S, log_path=None, stop_s=None):
    """Wait for a reading, calling report(wall s, CPU s or None, share simulated or None) every every_s."""
    start = time.time()
    while True:
        try:
            return process.wait(timeout=every_s if report else None)
        except subprocess.TimeoutExpired:
            simulated = simulated_s(log_path) if log_path and stop_s else None
            report(time.time() - start, process_cpu_s(process.pid), simulated / stop_s if simulated is not None else None)


def run_readings(folder, plan, amps_per_mt, vdd, clocks=CLOCKS, core=None, report=None):
    """Build the logic, start every reading at once (one ngspice thread each) and decode them. The
    plan lists (name, field in mT, logic_cosim.Pins); report, if given, is called while they run."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.time()
    vvp = logic_cosim.build(folder, clocks)
    started = []
    for name, field_mt, pins in plan:
        pins = dataclasses.replace(pins, vvp=vvp)
        text, reset = reading_deck(name, field_mt, pins.trim_in, amps_per_mt, clocks, core, logic=pins)
        process, log = chain.start(text, folder, name)
        started.append((name, process, log, reset, pins.fall_edge(), stop_s(reset, clocks)))
    results = {}
    for name, process, log, reset, edge, stop in started:
        status = wait(process, report, log_path=Path(folder) / f"{name}.log", stop_s=stop)
        log.close()
        text = (Path(folder) / f"{name}.log").read_text(errors="replace")
        chain.check(text, status, Path(folder) / f"{name}.log")
        table = wrdata.read(Path(folder) / f"{name}.data", 6)
        d, signs, residual, fall = decode_table(table, reset, vdd, clocks)
        _, count = logic_cosim.logic_count(text, pins.osr)
        results[name] = {"d": d, "ones": int((signs > 0).sum()), "residual": residual, "idd": supply_current(text),
                         "references": reference_currents(text),
                         "bench_count": int(signs.sum()), "logic_count": count, "fall": fall, "clocks": edge + clocks + 1}
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return results, cpu / sum(result["clocks"] for result in results.values()), time.time() - wall


def count_mismatch(results):
    """Sum over the readings of |logic count - bench count|."""
    return sum(abs(result["logic_count"] - result["bench_count"]) for result in results.values())
