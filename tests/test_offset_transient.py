# =============================================================================
# test_offset_transient.py  deck probe, seed and sweep record helpers
# =============================================================================
import pytest

from coomag import chain, converter
from benches import offset_transient
from tools import records, trim_record


def test_seed_is_read_once():
    assert offset_transient.seed("* tt sample 7\n.option seed=7 \n.temp 27\n") == 7
    with pytest.raises(chain.ChainError):
        offset_transient.seed("* no seed\n.temp 27\n")
    with pytest.raises(chain.ChainError):
        offset_transient.seed(".option seed=1\n.option seed=2\n")


def test_probe_saves_and_prints_the_mop_output():
    text, _ = converter.reading_deck("reading", 0.0, 128, 1e-9)
    probed = offset_transient.with_probe(text)
    assert f"save v({chain.MOP_OUT[0]}) v({chain.MOP_OUT[1]}) v(bit)" in probed
    assert f"print {offset_transient.MOP_PROBE}\n.endc" in probed
    with pytest.raises(chain.ChainError):
        offset_transient.with_probe(text.replace("\nsave ", "\n* "))


def test_printed_value_must_appear_once():
    assert offset_transient.printed("mop_start = -1.25e-03\n", "mop_start") == pytest.approx(-1.25e-3)
    with pytest.raises(chain.ChainError):
        offset_transient.printed("nothing here\n", "mop_start")


def test_sweep_table_must_hold_every_code(tmp_path):
    path = tmp_path / "trim_sweep.csv"
    lines = ["code,offset_uv,step_ratio,shifted_code,shift_mt"] + [f"{k},{(k - 128) * 5500.0},1,0,0" for k in range(256)]
    path.write_text("\n".join(lines) + "\n")
    offsets = trim_record.sweep_table(path)
    assert offsets[129] - offsets[128] == pytest.approx(5.5e-3)
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(records.RecordError):
        trim_record.sweep_table(path)
    path.write_text("\n".join(lines[:50] + ["49,abc,1,0,0"] + lines[51:]) + "\n")
    with pytest.raises(records.RecordError):
        trim_record.sweep_table(path)


def test_required_codes_inside_the_range():
    assert trim_record.holds((100, 150))
    assert not trim_record.holds((108, 150))
    assert not trim_record.holds((100, 140))
    assert not trim_record.holds(None)
