# =============================================================================
# logic_cosim.py  mdc_logic in the chain deck through d_cosim
# =============================================================================
"""The logic is compiled with Icarus into each run folder and loaded by d_cosim (simulation="ivlng").
A reading runs it in its shortest mode (osr 11, 256 samples), and SAMPLES is set to 256 times the
reading's clocks, so that one code is the count of one reading whatever its length."""

import math
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import chain

ROOT = Path(__file__).resolve().parents[1]
SOURCES = (Path(__file__).resolve().with_name("mdc_logic_cosim.sv"), ROOT / "rtl" / "mdc_logic.sv")
TOP = "mdc_logic_cosim"
VVP = "mdc_logic.vvp"

# --- Logic timing, from rtl/mdc_logic.sv ---------------------------------------
RESET_CLOCKS = 64
SYNC_STAGES = 2
MID_CODE = 128
SHIFT_CODES = 16
CODE_BITS = 18
# Samples of each osr mode, and the shift that scales its sum to the 65536-sample weight
MODE_WEIGHTS = {0: 0, 1: 4, 2: 6, 3: 8}
READING_MODE = 3

# --- Bench timing ----------------------------------------------------------------
# The comparator's SR latch starts undecided in the operating point and resolves in the first
# clocks, so rst_n is held low over four clocks. It rises in the middle of the clock's low half.
RELEASE_CLOCKS = 3.75
RELEASE_S = RELEASE_CLOCKS * chain.CLOCK_S
# Logic edge to int_rst pin: clk crossing, bridge delays of 1 ns each way, the 2 ns output ramp
# and the kit buffer
PIN_DELAY_S = 5e-9

CODE_NODES = [f"d_code{k}" for k in range(CODE_BITS - 1, -1, -1)]
TRIM_IN_NODES = [f"d_trim_in{k}" for k in range(7, -1, -1)]
TRIM_OUT_NODES = [f"d_trim_out{k}" for k in range(7, -1, -1)]


class CosimError(Exception):
    pass


# -----------------------------------------------------------------------------
# Logic behaviour seen at the pins
# -----------------------------------------------------------------------------

def trim_out(trim_in, tm_shift):
    """The trim code that the logic drives: trim_in, or 16 codes toward mid-scale under tm_shift."""
    if not 0 <= trim_in <= 255:
        raise CosimError(f"trim code {trim_in} is outside 0 to 255")
    if not tm_shift:
        return trim_in
    return trim_in - SHIFT_CODES if trim_in >= MID_CODE else trim_in + SHIFT_CODES


def int_rst_fall_edge(release_s, trim_in, tm_shift, osr=READING_MODE, clock_s=None):
    """Index of the clock edge on which int_rst falls. The count runs from the first edge after
    rst_n rises. A trim other than mid-scale, or a length other than the reset value's, reaches
    the logic through the synchronisers on the third edge, and restarts the reset count there."""
    clock_s = clock_s or chain.clock_s()
    phase = release_s / clock_s - math.floor(release_s / clock_s)
    if not 0.1 <= phase <= 0.9:
        raise CosimError(f"rst_n rises at {release_s:.4g} s, within a tenth of a clock of an edge")
    if osr not in MODE_WEIGHTS:
        raise CosimError(f"osr {osr!r} is not one of 0 to 3")
    first = math.ceil(release_s / clock_s)
    if trim_out(trim_in, tm_shift) == MID_CODE and osr == 0:
        return first + RESET_CLOCKS - 1
    return first + SYNC_STAGES + RESET_CLOCKS


# -----------------------------------------------------------------------------
# Build
# -----------------------------------------------------------------------------

def build(folder, clocks, reset_clocks=RESET_CLOCKS):
    """Compile the logic with Icarus into the run folder, its reading mode counting `clocks`
    decisions; returns the file name that the deck loads."""
    samples = clocks << MODE_WEIGHTS[READING_MODE]
    if shutil.which("iverilog") is None:
        raise CosimError("iverilog is not installed")
    for source in SOURCES:
        if not source.is_file():
            raise CosimError(f"{source} is missing")
    target = Path(folder) / VVP
    target.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", f"-P{TOP}.SAMPLES={samples}", f"-P{TOP}.RESET_CLOCKS={reset_clocks}",
               "-s", TOP, "-o", str(target), *map(str, SOURCES)]
    done = subprocess.run(command, capture_output=True, text=True)
    (Path(folder) / "iverilog.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not target.is_file():
        raise CosimError(f"iverilog failed (exit {done.returncode}); see {Path(folder) / 'iverilog.log'}")
    return VVP


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Pins:
    """Tester pins of the logic in one reading."""
    trim_in: int
    tm_shift: int = 0
    tm_bitstream: int = 0
    osr: int = READING_MODE
    release_s: float = None
    vvp: str = VVP

    def __post_init__(self):
        if self.release_s is None:
            object.__setattr__(self, "release_s", RELEASE_CLOCKS * chain.clock_s())

    def fall_edge(self):
        return int_rst_fall_edge(self.release_s, self.trim_in, self.tm_shift, self.osr)

    def text(self):
        """Deck lines from the tester pins to the buffer inputs rst_in and trim0_in ... trim7_in. The
        tester's pd pin, pd_in, goes to the logic and to mdc's buffer. spin is held low, and the
        logic's s and hold outputs end at d_s and d_hold, since the analog part does not take
        them yet."""
        trim_out(self.trim_in, self.tm_shift)
        if self.osr not in MODE_WEIGHTS:
            raise CosimError(f"osr {self.osr!r} is not one of 0 to 3")
        rise = self.release_s + 2e-9
        trim = "\n".join(f"vtrimin{k} trim_in{k} 0        {{vdd*{(self.trim_in >> k) & 1}}}" for k in range(8))
        pins_in = " ".join(["clk", "rstn_pin", *(f"trim_in{k}" for k in range(7, -1, -1)), "tm_bitstream_pin", "tm_shift_pin",
                            "osr1_pin", "osr0_pin", "pd_in", "spin_pin"])
        logic_in = " ".join(["d_clk", "d_rstn", *TRIM_IN_NODES, "d_tm_bitstream", "d_tm_shift", "d_osr1", "d_osr0", "d_pd", "d_spin"])
        vector_in = " ".join(["d_clk", "d_rstn", "d_bit", *TRIM_IN_NODES, "d_tm_bitstream", "d_tm_shift", "d_osr1", "d_osr0", "d_pd",
                              "d_spin"])
        vector_out = " ".join([*CODE_NODES, "d_code_valid", "d_code_ready", "d_int_rst", *TRIM_OUT_NODES, "d_test_out", "d_s", "d_hold"])
        driven = " ".join(["d_int_rst", *(f"d_trim_out{k}" for k in range(8))])
        buffered = " ".join(["rst_in", *(f"trim{k}_in" for k in range(8))])
        return f"""
* --- Tester pins of the logic ---------------------------------------------------
vrstn    rstn_pin 0        pwl(0 0 {self.release_s:.12g} 0 {rise:.12g} {{vdd}})
{trim}
vtmshift tm_shift_pin 0    {{vdd*{int(bool(self.tm_shift))}}}
vtmbits  tm_bitstream_pin 0 {{vdd*{int(bool(self.tm_bitstream))}}}
vosr1    osr1_pin 0        {{vdd*{self.osr >> 1}}}
vosr0    osr0_pin 0        {{vdd*{self.osr & 1}}}
vpd      pd_in    0        0
vspin    spin_pin 0        0

* --- mdc_logic through d_cosim -------------------------------------------------------
* One threshold on clk and the tester pins, since an unknown level between two thresholds
* would read as a second rising edge. bit keeps a 20% to 80% band, so a mid-level decision
* reaches the logic as X and spoils its code rather than counting.
abrpins  [{pins_in}]
+        [{logic_in}] logic_pin
abrbit   [bit_out] [d_bit] logic_bit
alogic   [{vector_in}]
+        [{vector_out}] mdc_logic
abrout   [{driven}]
+        [{buffered}] logic_drive
.model logic_pin   adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1n fall_delay=1n
.model logic_bit   adc_bridge in_low={{0.2*vdd}} in_high={{0.8*vdd}} rise_delay=1n fall_delay=1n
.model logic_drive dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=2n t_fall=2n
.model mdc_logic   d_cosim simulation="ivlng" sim_args=["{self.vvp}"]
"""


def eprint_line():
    return "eprint d_code_valid " + " ".join(CODE_NODES)


# -----------------------------------------------------------------------------
# Logic code from the log
# -----------------------------------------------------------------------------

def event_table(log_text, nodes):
    """Rows (time, states) of the eprint table whose columns are exactly `nodes`."""
    lines = log_text.split("\n")
    for start, line in enumerate(lines):
        if line.strip() != "Time or Step":
            continue
        names, k = [], start + 1
        while k < len(lines) and lines[k].strip():
            names.append(lines[k].strip())
            k += 1
        if names != list(nodes):
            continue
        while k < len(lines) and not lines[k].strip():
            k += 1
        rows = []
        while k < len(lines) and lines[k].strip():
            fields = lines[k].split()
            if len(fields) != len(nodes) + 1:
                raise CosimError(f"event row '{lines[k].strip()}' has {len(fields) - 1} states for {len(nodes)} nodes")
            try:
                rows.append((float(fields[0]), fields[1:]))
            except ValueError:
                raise CosimError(f"event row '{lines[k].strip()}' has no time") from None
            k += 1
        if not rows:
            raise CosimError("the event table of the logic is empty")
        return rows
    raise CosimError(f"the log has no event table of {nodes[0]} and its code")


def level(state):
    """0 or 1 from an XSPICE digital state such as 1s or 0r; unknown and high-impedance fail."""
    found = re.fullmatch(r"([01U])([srzu])", state)
    if not found:
        raise CosimError(f"'{state}' is not a digital state")
    if found.group(1) == "U" or found.group(2) in "zu":
        raise CosimError(f"the logic drives '{state}', neither 0 nor 1")
    return int(found.group(1))


def logic_count(log_text, osr=READING_MODE):
    """The time of the first rise of code_valid and the count of its code, the signed code less the
    mode's weight, whose low bits must be zero."""
    rows = event_table(log_text, ["d_code_valid", *CODE_NODES])
    for time, states in rows:
        if states[0][0] == "1":
            value = 0
            for state in states[1:]:
                value = 2 * value + level(state)
            if value >= 1 << (CODE_BITS - 1):
                value -= 1 << CODE_BITS
            count, rest = divmod(value, 1 << MODE_WEIGHTS[osr])
            if rest:
                raise CosimError(f"the logic's code {value} is not a whole count of osr mode {osr}")
            return time, count
    raise CosimError("code_valid never rises in the log")
