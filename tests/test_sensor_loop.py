# =============================================================================
# test_sensor_loop.py  sensor source against a gate source in the MOP
# =============================================================================
import subprocess

import pytest

from coomag import board, chain, sensor
from coomag.corner import TYPICAL

FIELD_MT = 80.0
GATE_VOLTS = 0.992e-3


def deck(sensor_amps, gate_volts, control, core):
    kit_lines = chain.header_and_netlist(core)
    return "\n".join(["Sensor scale against a gate source", *kit_lines, f"""
vvdd   vdd     0   {TYPICAL.vdd:g}
{board.references()}
xbias  vdd 0 ib_mop ib_ota 0 bias
xload  ib_ota ib_ota 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdac   vdd 0 refp refn 0 0 0 0 0 0 0 vdd dac mid trim_dac
xcore  vdd 0 gate inn magp magn dac mid outp outn vcm ib_mop outp outn 0 mop_core
xfb    outp outn inp inn vcm 0 mop_fb
vgate  gate inp {gate_volts:.9g}
isens  magp magn {sensor_amps:.9g}
.control
{control}
.endc
.end
"""])


def run(tmp_path, name, text):
    (tmp_path / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    chain.check(done.stdout, done.returncode, tmp_path / f"{name}.sp")
    return done.stdout


def output(text):
    return sensor.read_values(text, ["vout"])[0]


# The extracted core comes from `make extract`; without it the case fails.
@pytest.mark.parametrize("core", [None, chain.EXTRACTED], ids=["schematic", "extracted"])
def test_sensor_at_80_mt_matches_gate_source(tmp_path, core):
    vectors = sensor.gm_vectors(sensor.main_pair(chain.netlist_text(core)), "xcore")
    probe = "op\nlet vout = v(outp) - v(outn)\nprint vout\n" + "\n".join(f"print {v}" for v in vectors)
    base = run(tmp_path, "base", deck(0.0, 0.0, probe, core))
    amps = sensor.current(sum(sensor.read_values(base, vectors)), FIELD_MT)

    from_sensor = output(run(tmp_path, "sensor", deck(amps, 0.0, probe, core))) - output(base)
    from_gate = output(run(tmp_path, "gate", deck(0.0, GATE_VOLTS, probe, core))) - output(base)

    assert from_gate == pytest.approx(0.0992, rel=0.02)
    assert from_sensor == pytest.approx(from_gate, rel=0.01)


def test_main_pair_found_in_extracted_core():
    text = chain.EXTRACTED_CORE.read_text()
    devices = sensor.main_pair(text)
    gates = {}
    for line in text.split("\n"):
        words = line.split()
        if words and words[0].lower() in devices:
            assert words[0][0] in "Xx" and words[1] in sensor.DRAINS + ("tail",) and words[3] in sensor.DRAINS + ("tail",)
            assert "nfet_01v8" in words[5] and "w=10" in words and "l=20" in words
            gates[words[2]] = gates.get(words[2], 0) + 1
    assert gates == {"inp": 4, "inn": 4}
