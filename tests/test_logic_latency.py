# =============================================================================
# test_logic_latency.py  clocks to the first code, as the datasheet gives them
# =============================================================================
import re
import shutil
import subprocess

import pytest

from coomag import chain

SAMPLES = 4096
MODES = {0b00: SAMPLES, 0b11: SAMPLES >> 8}
PHASE_CLOCKS = 512
HOLD_CLOCKS = 32


def code_clocks(n, spin):
    """Clocks of one code: N, and in spin mode a hold at each change between phases of 512
    decisions (N/2 where that is shorter)."""
    return n + spin * HOLD_CLOCKS * (n // min(PHASE_CLOCKS, n // 2) - 1)


def test_code_clocks_of_the_spin_modes():
    assert [code_clocks(n, 1) for n in (65536, 4096, 1024, 256)] == [69600, 4320, 1056, 288]
    assert code_clocks(256, 0) == 256


def latencies(tmp_path, osr, spin=0):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed")
    target = tmp_path / f"latency_{osr}_{spin}.vvp"
    subprocess.run(["iverilog", "-g2012", f"-Platency_tb.SAMPLES={SAMPLES}", f"-Platency_tb.OSR={osr}",
                    f"-Platency_tb.SPIN={spin}", "-s", "latency_tb",
                    "-o", str(target), str(chain.ROOT / "tests" / "logic" / "latency_tb.sv"),
                    str(chain.ROOT / "rtl" / "mdc_logic.sv")], check=True, capture_output=True, timeout=60)
    done = subprocess.run(["vvp", "-n", str(target)], capture_output=True, text=True, timeout=120)
    found = {(name, kind): int(value) for name, kind, value in re.findall(r"latency: (\w+) (\w+) (\d+)", done.stdout)}
    assert len(found) == 9, done.stdout + done.stderr
    return found


@pytest.mark.parametrize("spin", [0, 1])
@pytest.mark.parametrize("osr", sorted(MODES))
def test_clocks_to_each_code(tmp_path, osr, spin):
    n = code_clocks(MODES[osr], spin)
    found = latencies(tmp_path, osr, spin)
    after_reset = 64 if osr == 0b00 and not spin else 67
    assert found[("reset", "int_rst")] == after_reset
    assert found[("reset", "code_ready")] == after_reset + n
    assert found[("trim", "int_rst")] == 67
    assert found[("trim", "code_ready")] == 67 + n
    assert found[("pd", "int_rst")] == 66
    assert found[("pd", "code_ready")] == 66 + n
    for event in ("reset", "trim", "pd"):
        assert found[(event, "next")] - found[(event, "code_ready")] == n
