# =============================================================================
# test_chain.py  chain deck helpers
# =============================================================================
import pytest

import chain


def test_bits_of_a_code_lsb_first():
    assert chain.bits(128) == [0, 0, 0, 0, 0, 0, 0, 1]
    assert chain.bits(112) == [0, 0, 0, 0, 1, 1, 1, 0]
    with pytest.raises(chain.ChainError):
        chain.bits(256)


def test_decision_instants_mid_clock_after_reset():
    instants = chain.decision_instants(chain.RESET_FALL_S, 3)
    assert instants == pytest.approx([20.5e-6, 21.5e-6, 22.5e-6])


@pytest.mark.parametrize("log", [
    "Error: unknown subckt x1\n",
    "Note: Transient op started\nNote: Transient op finished successfully\n",
    "doAnalyses: TRAN:  Timestep too small\n",
])
def test_check_refuses_a_failed_run(log):
    with pytest.raises(chain.ChainError):
        chain.check(log, 0, "run.log")


def test_check_refuses_a_bad_exit_code():
    with pytest.raises(chain.ChainError):
        chain.check("all fine\n", 1, "run.log")


def test_check_accepts_gmin_stepping():
    chain.check("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n", 0, "run.log")


def test_dc_bench_holds_the_clock_high():
    clocked = [line for line in chain.bench(128, 0.0, 1.0).split("\n") if line.startswith("vclk")]
    held = [line for line in chain.bench(128, 0.0, 1.0, clock_high=True).split("\n") if line.startswith("vclk")]
    assert len(clocked) == 1 and "pulse(" in clocked[0]
    assert len(held) == 1 and held[0].split()[-1] == "{vdd}"
