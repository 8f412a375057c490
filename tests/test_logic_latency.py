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


def latencies(tmp_path, osr):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed")
    target = tmp_path / f"latency_{osr}.vvp"
    subprocess.run(["iverilog", "-g2012", f"-Platency_tb.SAMPLES={SAMPLES}", f"-Platency_tb.OSR={osr}", "-s", "latency_tb",
                    "-o", str(target), str(chain.ROOT / "tests" / "logic" / "latency_tb.sv"),
                    str(chain.ROOT / "rtl" / "mdc_logic.sv")], check=True, capture_output=True, timeout=60)
    done = subprocess.run(["vvp", "-n", str(target)], capture_output=True, text=True, timeout=120)
    found = {(name, kind): int(value) for name, kind, value in re.findall(r"latency: (\w+) (\w+) (\d+)", done.stdout)}
    assert len(found) == 9, done.stdout + done.stderr
    return found


@pytest.mark.parametrize("osr", sorted(MODES))
def test_clocks_to_each_code(tmp_path, osr):
    n = MODES[osr]
    found = latencies(tmp_path, osr)
    after_reset = 64 if osr == 0b00 else 67
    assert found[("reset", "int_rst")] == after_reset
    assert found[("reset", "code_ready")] == after_reset + n
    assert found[("trim", "int_rst")] == 67
    assert found[("trim", "code_ready")] == 67 + n
    assert found[("pd", "int_rst")] == 66
    assert found[("pd", "code_ready")] == 66 + n
    for event in ("reset", "trim", "pd"):
        assert found[(event, "next")] - found[(event, "code_ready")] == n
