# =============================================================================
# test_chain.py  chain deck helpers
# =============================================================================
import pytest

from coomag import chain


def test_bits_of_a_code_lsb_first():
    assert chain.bits(128) == [0, 0, 0, 0, 0, 0, 0, 1]
    assert chain.bits(112) == [0, 0, 0, 0, 1, 1, 1, 0]
    with pytest.raises(chain.ChainError):
        chain.bits(256)


def test_decision_instants_mid_low_half_after_reset():
    instants = chain.decision_instants(chain.RESET_FALL_S, 3)
    assert instants == pytest.approx([20.75e-6, 21.75e-6, 22.75e-6])
    assert chain.decision_instants(67.0045e-6, 2) == pytest.approx([67.75e-6, 68.75e-6])


def test_decisions_and_residual_fall_inside_the_bench_clock():
    # The bench clock rises at each whole period, is high for half a period and falls in 2 ns
    pulse = next(line for line in chain.bench(128, 0.0, 1.0).split("\n") if line.startswith("vclk")).split("(")[1].rstrip(")").split()
    rise, width = float(pulse[3].rstrip("n")) * 1e-9, float(pulse[5])
    fall_end = rise + width + float(pulse[4].rstrip("n")) * 1e-9
    for instant in chain.decision_instants(chain.RESET_FALL_S, 4):
        phase = instant / chain.CLOCK_S % 1 * chain.CLOCK_S
        assert fall_end + 0.1 * chain.CLOCK_S < phase < chain.CLOCK_S - 0.1 * chain.CLOCK_S
    residual = (chain.decision_instants(chain.RESET_FALL_S, 4)[-1] + chain.RESIDUAL_AFTER_S) / chain.CLOCK_S % 1 * chain.CLOCK_S
    assert rise < residual < rise + width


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
