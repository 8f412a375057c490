# =============================================================================
# chain.py  decks of the whole converter on its bench
# =============================================================================
"""Deck text for the mdc top cell with the bench's sources, for signoff runs and for the main job."""

import os
import subprocess
import tomllib
from pathlib import Path

from . import board, corner

ROOT = Path(__file__).resolve().parents[1]
LEAVES = ("bias", "mop_core", "mop_fb", "trim_dac", "ota", "sc_int", "comparator", "clkgen")
PARENTS = ("mop", "modulator", "mdc")
PAIR_PATH = "xdut.xmop.xcore"
VINT = ("xdut.xmod.ota_outp", "xdut.xmod.ota_outn")
MOP_OUT = ("xdut.outp", "xdut.outn")
CLOCK_S = 1e-6
# The MOP's loop crosses over near 31 kHz, so its output takes about 20 us to settle once the
# sampling switches start to load it. A bench without the logic holds the integrator in reset
# for that long. With the logic in the deck, int_rst follows the logic's own reset count.
RESET_CLOCKS = 20
RESET_FALL_S = RESET_CLOCKS * CLOCK_S + 5e-9
# bit is read in the middle of clk's low half, while the reference selectors apply it. At clk's
# fall an undecided comparator can still flip the latch (once in 256 clocks at tt), and the
# integrator then takes the later value, so the fall itself is no place to read it.
DECISION_PHASE = 0.75
RESIDUAL_AFTER_S = 0.5 * CLOCK_S
MID_CODE = 128
SHIFTED_CODE = 112


class ChainError(Exception):
    pass


# Written by `make extract` from the drawn leaves
EXTRACTED = ROOT / "build" / "extracted"
EXTRACTED_CORE = EXTRACTED / "mop_core.spice"
CONFIG = ROOT / "layout" / "drawn.toml"


def drawn_leaves():
    """The leaves that the converter's configurations simulate from their layout, each with the
    netlist that they name (extracted) or None for Magic's own extraction."""
    try:
        setup = tomllib.loads(CONFIG.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ChainError(f"cannot read {CONFIG}: {error}") from None
    return {cell["name"]: cell.get("extracted") for cell in setup.get("cell", []) if "layout" in cell}


def leaf_files(extracted=None):
    """The leaves' netlists outside signoff: the schematics, with every drawn leaf taken from the
    folder `extracted` if given, or from the netlist that the configuration names for it."""
    drawn = drawn_leaves() if extracted is not None else {}
    files = []
    for leaf in LEAVES:
        if leaf not in drawn:
            files.append(ROOT / "cells" / f"{leaf}.spice")
        elif drawn[leaf]:
            files.append(ROOT / drawn[leaf])
        else:
            files.append(Path(extracted) / f"{leaf}.spice")
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise ChainError(f"{', '.join(missing)} missing; make extract builds the extracted leaves")
    return files


def kit_folder():
    """The sky130A kit under PDK_ROOT, which must be set."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ChainError("PDK_ROOT is not set: set it to the folder that holds sky130A")
    kit = Path(root) / "sky130A"
    if not (kit / "libs.tech" / "combined" / "sky130.lib.spice").is_file():
        raise ChainError(f"no sky130A kit at {kit}: set PDK_ROOT to the folder that holds sky130A")
    return kit


def header_and_netlist(core=None):
    """signoff's header and leaf netlist where it runs us, or the chosen corner's (typical unless the
    main job chose another) from the kit."""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if header and netlist:
        return [f'.include "{header}"', f'.include "{netlist}"']
    kit = kit_folder()
    here = corner.current()
    return [*corner.model_lines(here, kit), f".temp {here.temp:g}", f".param vdd={here.vdd:g}",
            f'.include "{kit}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"',
            *(f'.include "{path}"' for path in leaf_files(core))]


def netlist_text(core=None):
    path = os.environ.get("SIGNOFF_NETLIST")
    if path:
        return Path(path).read_text()
    return "\n".join(path.read_text() for path in leaf_files(core))


# The bench's clock period, CLOCK_S unless the main job chose another
_period_s = CLOCK_S


def set_clock(period_s):
    global _period_s
    if not 0.5 * CLOCK_S <= period_s <= 2 * CLOCK_S:
        raise ChainError(f"a clock period of {period_s * 1e6:.4g} us is outside 0.5 to 2 us")
    _period_s = period_s


def clock_s():
    return _period_s


def residual_after_s():
    """From the last decision to the residual's sample, in clk's next high half."""
    return RESIDUAL_AFTER_S * _period_s / CLOCK_S


def decision_instants(reset_fall_s, clocks):
    """Where bit holds the decision applied in each integration after the reset falls: mid-way
    through the low half of each clock from the first full one."""
    first = (int(reset_fall_s / _period_s) + DECISION_PHASE) * _period_s
    return [first + k * _period_s for k in range(clocks)]


def bits(code):
    if not 0 <= code <= 255:
        raise ChainError(f"trim code {code} is outside 0 to 255")
    return [(code >> k) & 1 for k in range(8)]


def bench(code, sensor_amps, reset_until_s, clock_high=False, logic=None):
    """The bench around mdc: supplies, clock, references, trim pins, reset and the sensor. With
    clock_high, the clock rests high for a DC bench: phase 1 holds, and the reference selectors,
    which only conduct in phase 2, stay open. With logic (logic_cosim.Pins), mdc_logic drives the
    trim and reset buffers from its tester pins, and reset_until_s is not used."""
    buffer = "xbuftrim{0} trim{0}_in 0 0 vbench vbench trim{0} sky130_fd_sc_hd__buf_2"
    reset_buffer = "xbufrst  rst_in   0 0 vbench vbench int_rst sky130_fd_sc_hd__buf_2"
    pd_buffer = "xbufpd   pd_in    0 0 vbench vbench pd sky130_fd_sc_hd__buf_2"
    if logic is None:
        fall = reset_until_s
        pins = "\n".join(f"vtrim{k}  trim{k}_in 0 {{vdd*{bit}}}\n" + buffer.format(k) for k, bit in enumerate(bits(code)))
        pins += f"\nvrst     rst_in   0        pwl(0 {{vdd}} {fall:.12g} {{vdd}} {fall + 2e-9:.12g} 0)\n" + reset_buffer
        pins += "\nvpd      pd_in    0        0\n" + pd_buffer
    elif clock_high or logic.trim_in != code:
        raise ChainError("the logic runs on a clocked bench, with its trim_in as the bench's code")
    else:
        pins = logic.text().strip() + "\n\n" + "\n".join(buffer.format(k) for k in range(8)) + "\n" + reset_buffer + "\n" + pd_buffer
    clock = ("vclk     clk_in   0        {vdd}" if clock_high
             else f"vclk     clk_in   0        pulse(0 {{vdd}} 0 2n 2n {_period_s / 2 - 2e-9:.6g} {_period_s:.6g})")
    return f"""
* --- Supplies -----------------------------------------------------------------
vvdd     vdd      0        {{vdd}}
vbench   vbench   0        {{vdd}}

* --- Clock from a 50 ohm source -------------------------------------------------
{clock}
rclk     clk_in   clk      50

* --- References through 100 ohm with board decoupling ----------------------------
{board.references()}

* --- Trim, reset and power-down pins through kit buffers ------------------------------
{pins}

* --- Sensor and bit load --------------------------------------------------------------
isens    magp     magn     {sensor_amps:.9g}
xbitload bit      0 0 vbench vbench bit_out sky130_fd_sc_hd__buf_2

xdut vdd 0 clk int_rst refp refn vcm {" ".join(f"trim{k}" for k in range(8))} bit magp magn pd mdc
"""


def deck(title, code, sensor_amps, reset_until_s, control, core=None, clock_high=False, logic=None):
    lines = [title, *header_and_netlist(core), *(f'.include "{ROOT}/cells/{parent}.spice"' for parent in PARENTS)]
    return ("\n".join(lines) + bench(code, sensor_amps, reset_until_s, clock_high, logic)
            + "\n.control\n" + control.strip() + "\n.endc\n.end\n")


def _environment(folder):
    """signoff's start-up file where it runs us, else one of our own, so every ngspice has one thread."""
    if "SPICE_USERINIT_DIR" in os.environ:
        return os.environ | {"OMP_NUM_THREADS": "1"}
    (Path(folder) / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    return os.environ | {"OMP_NUM_THREADS": "1", "SPICE_USERINIT_DIR": str(folder)}


def run(deck_text, folder, name):
    """Run one deck in batch; returns the log text. Any ngspice error fails the run."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(deck_text)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=_environment(folder))
    text = (folder / f"{name}.log").read_text(errors="replace")
    check(text, done.returncode, folder / f"{name}.log")
    return text


def start(deck_text, folder, name):
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(deck_text)
    log = open(folder / f"{name}.log", "w")
    return subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=_environment(folder)), log


def check(text, code, where):
    # A transient operating point can leave a latch or the 1 MOhm trim taps unsettled, so it fails too.
    bad = [line for line in text.split("\n") if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line.lower()
           or "timestep too small" in line.lower() or "transient op started" in line.lower()]
    if code != 0 or bad:
        raise ChainError(f"ngspice failed (exit {code}): {bad[0] if bad else 'no message'}; see {where}")
