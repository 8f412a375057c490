# =============================================================================
# test_logic_cosim.py  d_cosim deck, logic timing and code readout
# =============================================================================
import shutil
import subprocess

import pytest

from coomag import chain, logic_cosim


def eprint_log(rows, nodes=None):
    """Log text in the form of ngspice's eprint, for rows of (time, [code_valid, code bits])."""
    nodes = nodes or ["d_code_valid", *logic_cosim.CODE_NODES]
    lines = ["Note: Simulation started", "", "**** Results Data ****", "", "Time or Step", *nodes, "", ""]
    lines += [f"{time:.9e}    " + "    ".join(states) for time, states in rows]
    lines += ["", "", "", "**** Messages ****", ""]
    return "\n".join(lines)


def states(valid, count):
    word = count & ((1 << logic_cosim.CODE_BITS) - 1)
    bits = [(word >> k) & 1 for k in range(logic_cosim.CODE_BITS - 1, -1, -1)]
    return [f"{valid}s", *(f"{bit}s" for bit in bits)]


# --- Trim and reset timing ---------------------------------------------------------

def test_shift_moves_toward_mid_scale():
    assert logic_cosim.trim_out(128, 1) == 112
    assert logic_cosim.trim_out(127, 1) == 143
    assert logic_cosim.trim_out(255, 1) == 239
    assert logic_cosim.trim_out(0, 1) == 16
    assert logic_cosim.trim_out(97, 0) == 97
    with pytest.raises(logic_cosim.CosimError):
        logic_cosim.trim_out(256, 0)


def test_int_rst_falls_after_the_reset_count():
    # rst_n rises at 3.75 us, so the count starts on the edge at 4 us
    assert logic_cosim.int_rst_fall_edge(3.75e-6, 128, 0, osr=0) == 67
    assert logic_cosim.int_rst_fall_edge(10.5e-6, 128, 0, osr=0) == 74


def test_a_new_trim_or_length_restarts_the_reset_after_the_synchronisers():
    assert logic_cosim.int_rst_fall_edge(3.75e-6, 128, 1, osr=0) == 70
    assert logic_cosim.int_rst_fall_edge(3.75e-6, 97, 0, osr=0) == 70
    assert logic_cosim.int_rst_fall_edge(3.75e-6, 112, 0, osr=0) == 70
    for osr in (1, 2, 3):
        assert logic_cosim.int_rst_fall_edge(3.75e-6, 128, 0, osr=osr) == 70
    assert logic_cosim.int_rst_fall_edge(3.75e-6, 128, 0) == 70
    with pytest.raises(logic_cosim.CosimError, match="osr"):
        logic_cosim.int_rst_fall_edge(3.75e-6, 128, 0, osr=4)


@pytest.mark.parametrize("release", [4e-6, 3.98e-6, 4.05e-6])
def test_release_near_a_clock_edge_fails(release):
    with pytest.raises(logic_cosim.CosimError, match="edge"):
        logic_cosim.int_rst_fall_edge(release, 128, 0)


# --- Deck text ---------------------------------------------------------------------

def test_pins_deck_has_one_vector_each_way():
    text = logic_cosim.Pins(97, tm_shift=1).text()
    logic_line = text[text.index("alogic"):text.index("mdc_logic\n")]
    vectors = [part.split("]")[0].split() for part in logic_line.replace("\n+", " ").split("[")[1:]]
    assert len(vectors) == 2
    assert vectors[0][:3] == ["d_clk", "d_rstn", "d_bit"] and len(vectors[0]) == 17
    assert vectors[0][-4:] == ["d_osr1", "d_osr0", "d_pd", "d_spin"]
    assert vectors[1][0] == "d_code17" and vectors[1][18:21] == ["d_code_valid", "d_code_ready", "d_int_rst"]
    assert vectors[1][-3:] == ["d_test_out", "d_s", "d_hold"] and len(vectors[1]) == 32
    assert 'simulation="ivlng" sim_args=["mdc_logic.vvp"]' in text


def test_pins_deck_drives_the_tester_pins():
    text = logic_cosim.Pins(97, tm_shift=1).text()
    levels = {line.split()[0]: line.split()[-1] for line in text.split("\n") if line.startswith("vtrimin")}
    assert [levels[f"vtrimin{k}"] for k in range(8)] == ["{vdd*1}", "{vdd*0}", "{vdd*0}", "{vdd*0}",
                                                          "{vdd*0}", "{vdd*1}", "{vdd*1}", "{vdd*0}"]
    assert "vtmshift tm_shift_pin 0    {vdd*1}" in text
    assert "vosr1    osr1_pin 0        {vdd*1}" in text and "vosr0    osr0_pin 0        {vdd*1}" in text
    assert "vpd      pd_in    0        0" in text
    assert "vspin    spin_pin 0        0" in text
    mode_01 = logic_cosim.Pins(97, osr=1).text()
    assert "vosr1    osr1_pin 0        {vdd*0}" in mode_01 and "vosr0    osr0_pin 0        {vdd*1}" in mode_01
    assert "pwl(0 0 3.75e-06 0 3.752e-06 {vdd})" in text


def test_chain_bench_takes_the_pins_from_the_logic():
    text = chain.bench(128, 0.0, 1.0, logic=logic_cosim.Pins(128))
    assert "d_cosim" in text and "xbufrst  rst_in" in text and "xbuftrim7 trim7_in" in text
    assert not any(line.startswith(("vtrim ", "vtrim0", "vrst ")) for line in text.split("\n"))
    with pytest.raises(chain.ChainError):
        chain.bench(97, 0.0, 1.0, logic=logic_cosim.Pins(128))
    with pytest.raises(chain.ChainError):
        chain.bench(128, 0.0, 1.0, clock_high=True, logic=logic_cosim.Pins(128))


# --- Code from the log ---------------------------------------------------------------

@pytest.mark.parametrize("count", [24, -24, 0, 256, -256, 131071, -131072])
def test_code_at_code_valid(count):
    log = eprint_log([(0.0, states(0, 0)), (1.07e-4, states(1, count)), (1.5e-4, states(1, 5))])
    assert logic_cosim.logic_count(log, osr=0) == (pytest.approx(1.07e-4), count)


@pytest.mark.parametrize("osr, count", [(3, 24), (3, -256), (2, -5), (1, 100)])
def test_short_mode_code_is_the_count_scaled(osr, count):
    code = count << logic_cosim.MODE_WEIGHTS[osr]
    log = eprint_log([(0.0, states(0, 0)), (1.07e-4, states(1, code))])
    assert logic_cosim.logic_count(log, osr=osr) == (pytest.approx(1.07e-4), count)


def test_short_mode_code_with_low_bits_fails():
    log = eprint_log([(0.0, states(0, 0)), (1.07e-4, states(1, (24 << 8) + 1))])
    with pytest.raises(logic_cosim.CosimError, match="whole count"):
        logic_cosim.logic_count(log, osr=3)


def test_code_valid_never_rising_fails():
    with pytest.raises(logic_cosim.CosimError, match="never"):
        logic_cosim.logic_count(eprint_log([(0.0, states(0, 0)), (1e-6, states(0, 24 << 8))]))


def test_log_without_the_event_table_fails():
    with pytest.raises(logic_cosim.CosimError, match="no event table"):
        logic_cosim.logic_count("Note: Simulation executed from .control section\n")
    other = eprint_log([(0.0, states(1, 3))], nodes=["d_int_rst", *logic_cosim.CODE_NODES])
    with pytest.raises(logic_cosim.CosimError, match="no event table"):
        logic_cosim.logic_count(other)


def test_unknown_code_bit_fails():
    row = states(1, 24)
    row[5] = "Us"
    with pytest.raises(logic_cosim.CosimError, match="neither"):
        logic_cosim.logic_count(eprint_log([(0.0, states(0, 0)), (1e-6, row)]))


def test_garbled_event_row_fails():
    with pytest.raises(logic_cosim.CosimError, match="states"):
        logic_cosim.logic_count(eprint_log([(0.0, states(0, 0)), (1e-6, states(1, 24)[:-1])]))
    with pytest.raises(logic_cosim.CosimError, match="not a digital state"):
        logic_cosim.logic_count(eprint_log([(0.0, states(0, 0)), (1e-6, ["1s", *["2s"] * 18])]))


# --- The logic itself, through d_cosim ----------------------------------------------------

def logic_deck(pins, bit_low_after_s, stop_s, bit_low_v=0.0):
    """The logic's pin deck with an ideal clock and a bit that falls once, for a short run."""
    return f"""Logic through d_cosim on ideal sources
.param vdd=1.8
vclk     clk      0        pulse(0 {{vdd}} 0 2n 2n 498n 1u)
vbit     bit_out  0        pwl(0 {{vdd}} {bit_low_after_s:.9g} {{vdd}} {bit_low_after_s + 2e-9:.9g} {bit_low_v})
{pins.text()}
.control
tran 10n {stop_s:.9g}
{logic_cosim.eprint_line()}
eprint d_int_rst
eprint d_code_ready
.endc
.end
"""


@pytest.mark.parametrize("trim_in, tm_shift", [(128, 0), (128, 1)])
def test_logic_counts_from_the_edge_after_int_rst_falls(tmp_path, trim_in, tm_shift):
    for tool in ("iverilog", "ngspice"):
        assert shutil.which(tool), f"{tool} is not installed"
    vvp = logic_cosim.build(tmp_path, 8)
    pins = logic_cosim.Pins(trim_in, tm_shift, vvp=vvp)
    edge = pins.fall_edge()

    # Eight samples on the edges after the fall: six high, then two low, so the count is +4
    deck = logic_deck(pins, (edge + 6.5) * 1e-6, (edge + 9.5) * 1e-6)
    (tmp_path / "logic.cir").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "logic.cir"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    valid_s, count = logic_cosim.logic_count(done.stdout)
    assert count == 4
    assert (edge + 8) * 1e-6 < valid_s < (edge + 8.1) * 1e-6

    rows = logic_cosim.event_table(done.stdout, ["d_int_rst"])
    falls = [time for (time, now), (_, before) in zip(rows[1:], rows) if now[0][0] == "0" and before[0][0] == "1"]
    assert len(falls) == 1 and edge * 1e-6 < falls[0] < (edge + 0.1) * 1e-6

    # code_ready is high from the edge that loads the code to the next edge
    rows = logic_cosim.event_table(done.stdout, ["d_code_ready"])
    high = [time for time, now in rows if now[0][0] == "1"]
    low = [time for time, now in rows if now[0][0] == "0" and time > 0]
    assert len(high) == 1 and high[0] == pytest.approx(valid_s, abs=1e-12)
    assert len(low) == 1 and (edge + 9) * 1e-6 < low[0] < (edge + 9.1) * 1e-6


def test_mid_level_bit_spoils_the_code(tmp_path):
    vvp = logic_cosim.build(tmp_path, 8)
    pins = logic_cosim.Pins(128, vvp=vvp)
    edge = pins.fall_edge()
    (tmp_path / "logic.cir").write_text(logic_deck(pins, (edge + 6.5) * 1e-6, (edge + 9.5) * 1e-6, bit_low_v=0.9))
    done = subprocess.run(["ngspice", "-b", "logic.cir"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    with pytest.raises(logic_cosim.CosimError, match="neither"):
        logic_cosim.logic_count(done.stdout)


def test_build_of_broken_source_fails(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module mdc_logic_cosim (input logic a);\n  assign b = ;\nendmodule\n")
    monkeypatch.setattr(logic_cosim, "SOURCES", (broken,))
    with pytest.raises(logic_cosim.CosimError, match="iverilog failed"):
        logic_cosim.build(tmp_path, 8)
    monkeypatch.setattr(logic_cosim, "SOURCES", (tmp_path / "missing.sv",))
    with pytest.raises(logic_cosim.CosimError, match="missing"):
        logic_cosim.build(tmp_path, 8)
