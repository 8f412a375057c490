# =============================================================================
# conversion.py  cocotb cases of the converter logic
# =============================================================================
"""Every case drives bit_in from the behavioural model's bitstreams and records its checks
instead of stopping at the first miss, so that the bench can count failed checks. The counts
go to the JSON file named by LOGIC_CHECKS, one entry a case."""

import functools
import json
import os
import random
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge, Timer

import model

SAMPLES = 65536
# Decisions of a conversion in each osr mode, and the shift that scales its count to SAMPLES
WEIGHTS = {0: 0, 1: 4, 2: 6, 3: 8}
RESET_CLOCKS = 64
MID_CODE = 128
SHIFT = 16
PERIOD_NS = 1000
DECISION_NS = 5
PIN_LATENCY = 3
RELEASE_LIMIT = RESET_CLOCKS + 8
PHASE_CLOCKS = 512
HOLD_CLOCKS = 32
TRIM_CODES = (0, 1, 15, 16, 17, 100, 111, 112, 127, 128, 129, 143, 144, 145, 200, 239, 240, 254, 255)


# -----------------------------------------------------------------------------
# Checks and their record
# -----------------------------------------------------------------------------
class Record:
    def __init__(self, case, log):
        self.case = case
        self.log = log
        self.checks = 0
        self.misses = []

    def check(self, passed, what):
        self.checks += 1
        if not passed:
            self.misses.append(what)
            if len(self.misses) <= 20:
                self.log.error("miss: %s", what)
        return passed

    def equal(self, got, expected, what):
        return self.check(got == expected, f"{what}: {got} against {expected}")

    def write(self):
        path = os.environ.get("LOGIC_CHECKS")
        if not path:
            raise RuntimeError("LOGIC_CHECKS names no results file")
        path = Path(path)
        results = json.loads(path.read_text()) if path.exists() else {}
        results[self.case] = {"checks": self.checks, "failures": len(self.misses), "misses": self.misses[:50]}
        path.write_text(json.dumps(results, indent=1))
        self.log.info("%s: %d checks, %d failed", self.case, self.checks, len(self.misses))
        assert not self.misses, f"{len(self.misses)} of {self.checks} checks failed"


def level(signal, signed=False):
    """The signal's value, or None where a bit is X or Z."""
    value = signal.value
    if not value.is_resolvable:
        return None
    if signed:
        return value.to_signed()
    return int(value) if len(signal) == 1 else value.to_unsigned()


def shifted(code):
    return code - SHIFT if code >= MID_CODE else code + SHIFT


def stream(field_mt, samples, seed=None):
    return [int(b) for b in model.bitstream(model.ideal_parameters(), field_mt, samples, seed=seed)]


# -----------------------------------------------------------------------------
# Spin mode reference
# -----------------------------------------------------------------------------
def phase_clocks(osr):
    return min(PHASE_CLOCKS, (SAMPLES >> WEIGHTS[osr]) // 2)


def code_clocks(osr):
    samples = SAMPLES >> WEIGHTS[osr]
    return samples + HOLD_CLOCKS * (samples // phase_clocks(osr) - 1)


def spin_schedule(osr, codes):
    """One entry an edge from the one after int_rst falls: the sign that the edge's decision is
    counted with (0 on a held edge), then s, hold and whether a code is loaded, as they stand
    after the edge. A phase change comes after a phase's last decision, except at a code's end,
    and holds the next HOLD_CLOCKS edges."""
    samples = SAMPLES >> WEIGHTS[osr]
    phase = phase_clocks(osr)
    s = 1
    edges = []
    for _ in range(codes):
        for decision in range(samples):
            end = decision == samples - 1
            change = decision % phase == phase - 1 and not end
            sign = 1 if s else -1
            if change:
                s ^= 1
            edges.append((sign, s, int(change), int(end)))
            if change:
                edges += [(0, s, int(held < HOLD_CLOCKS - 1), 0) for held in range(HOLD_CLOCKS)]
    return edges


def spin_stream(field_mt, offset_mt, schedule, rng, seed=None, held=None):
    """Decisions for a schedule. The modulator sees s B + X in each phase, so phase A's decisions
    run on from one model stream at field + offset and phase B's from another at -field +
    offset. Held edges get random decisions, or `held`, which a count of held edges would pick
    up."""
    signs = [sign for sign, _, _, _ in schedule]
    streams = {1: iter(stream(field_mt + offset_mt, signs.count(1), seed=seed)),
               -1: iter(stream(offset_mt - field_mt, signs.count(-1), seed=None if seed is None else seed + 1))}
    return [next(streams[sign]) if sign else (rng.getrandbits(1) if held is None else held) for sign in signs]


def phase_misses(history, osr):
    """Misses of the phase timing in a record of (s, hold, code_ready) after each edge from the
    one after int_rst falls, judged without the reference: every hold lasts HOLD_CLOCKS edges,
    s changes exactly where hold rises, a phase counts phase_clocks decisions, codes come every
    code_clocks edges with no change at their boundary, and each code starts in the phase that
    ended the last, phase A for the first after a restart."""
    misses = []
    phase = phase_clocks(osr)
    s_before, hold_before = 1, 0
    counted = run = 0
    code = 0
    first_sign = None
    strobes = []
    for edge, (s, hold, ready) in enumerate(history, start=1):
        if not hold_before:
            counted += 1
            if first_sign is None:
                first_sign = s_before
                if first_sign != (code + 1) % 2:
                    misses.append(f"code {code} starts with s {first_sign}")
        if s != s_before and not (hold and not hold_before):
            misses.append(f"s changes without hold rising at edge {edge}")
        if hold and not hold_before:
            if s == s_before:
                misses.append(f"hold rises without an s change at edge {edge}")
            if counted != phase:
                misses.append(f"phase of {counted} decisions ends at edge {edge}")
            counted = 0
        if hold:
            run += 1
        elif hold_before:
            if run != HOLD_CLOCKS:
                misses.append(f"hold high {run} clocks up to edge {edge}")
            run = 0
        if ready:
            strobes.append(edge)
            if hold or s != s_before:
                misses.append(f"phase change at the code end of edge {edge}")
            if counted != phase:
                misses.append(f"last phase of {counted} decisions at the code end of edge {edge}")
            counted, code, first_sign = 0, code + 1, None
        s_before, hold_before = s, hold
    gaps = {after - before for before, after in zip(strobes, strobes[1:])}
    if gaps - {code_clocks(osr)}:
        misses.append(f"codes {sorted(gaps)} clocks apart, not {code_clocks(osr)}")
    return misses


# -----------------------------------------------------------------------------
# Harness
# -----------------------------------------------------------------------------
class Logic:
    """Drives the pins just after each rising edge, as the comparator and the tester do, and
    reads the outputs there."""

    def __init__(self, dut, record, seed):
        self.dut = dut
        self.record = record
        self.rng = random.Random(seed)
        self.edge = 0
        self.int_rst = None
        self.code_valid = None
        self.code_ready = None
        self.s = None
        self.hold = None
        self.strobes = 0
        self.conversions = 0

    async def start(self, trim=MID_CODE, shift=0, bitstream=0, osr=0, spin=0):
        dut = self.dut
        dut.rst_n.value = 0
        dut.bit_in.value = 0
        dut.trim_in.value = trim
        dut.tm_shift.value = shift
        dut.tm_bitstream.value = bitstream
        dut.osr.value = osr
        dut.pd.value = 0
        dut.spin.value = spin
        cocotb.start_soon(Clock(dut.clk, PERIOD_NS, unit="ns").start())
        await self.tick()
        await self.tick()
        dut.rst_n.value = 1

    async def tick(self):
        await RisingEdge(self.dut.clk)
        await Timer(DECISION_NS, unit="ns")
        self.edge += 1
        self.int_rst = level(self.dut.int_rst)
        self.code_valid = level(self.dut.code_valid)
        self.code_ready = level(self.dut.code_ready)
        self.s = level(self.dut.s)
        self.hold = level(self.dut.hold)
        self.strobes += self.code_ready == 1

    def code(self):
        return level(self.dut.code, signed=True)

    def trim_out(self):
        return level(self.dut.trim_out)

    def drive(self, bit=None, **pins):
        self.dut.bit_in.value = self.rng.getrandbits(1) if bit is None else bit
        for name, value in pins.items():
            getattr(self.dut, name).value = value

    async def released(self, what, high=0):
        """Runs with random decisions until int_rst falls. `high` counts the clocks of int_rst
        already seen. Returns the clocks that int_rst was high, or None if it never fell."""
        record = self.record
        valid_seen = ready_seen = False
        for _ in range(RELEASE_LIMIT):
            if self.int_rst == 0:
                break
            record.check(self.int_rst == 1, f"{what}: int_rst unknown at edge {self.edge}")
            valid_seen |= self.code_valid != 0
            ready_seen |= self.code_ready != 0
            high += 1
            self.drive()
            await self.tick()
        else:
            record.check(False, f"{what}: int_rst still high {RELEASE_LIMIT} clocks on")
            return None
        record.check(not valid_seen, f"{what}: code_valid high under int_rst")
        record.check(not ready_seen, f"{what}: code_ready high or unknown under int_rst")
        record.check(high >= RESET_CLOCKS, f"{what}: int_rst high {high} clocks, fewer than {RESET_CLOCKS}")
        return high

    async def convert(self, bits, what, valid=0, stop=None, pins_at=None, watch=None, osr=0):
        """Drives bits from the edge where int_rst fell and checks each whole conversion's code
        against the model's count, scaled to the full length's weight in a short mode. code_ready
        must be high after exactly the edges that end a conversion. With `stop` it returns after
        that many decisions. `pins_at` maps a decision index to pin changes made with that
        decision, and `watch` is called after each edge."""
        record = self.record
        samples = SAMPLES >> WEIGHTS[osr]
        previous = self.code() if valid else None
        total = len(bits) if stop is None else stop
        pins_at = pins_at or {}
        strobes, ends = self.strobes, 0
        for index in range(total):
            self.drive(bits[index], **pins_at.get(index, {}))
            await self.tick()
            if watch:
                watch()
            done = index + 1
            if self.int_rst != 0:
                record.check(False, f"{what}: int_rst {self.int_rst} at decision {done}")
                return False
            if done % samples:
                if self.code_valid != valid:
                    record.check(False, f"{what}: code_valid {self.code_valid} at decision {done}")
                    return False
                if self.code_ready != 0:
                    record.check(False, f"{what}: code_ready {self.code_ready} at decision {done}, inside a conversion")
                    return False
                if done % samples == samples - 1 and valid:
                    record.equal(self.code(), previous, f"{what}: code one clock before conversion end")
                continue
            first = done - samples
            expected = model.count(bits[first:done]) << WEIGHTS[osr]
            record.equal(self.code_valid, 1, f"{what}: code_valid after decision {done}")
            record.equal(self.code_ready, 1, f"{what}: code_ready after decision {done}")
            record.equal(self.code(), expected, f"{what}: code of decisions {first} to {done - 1}")
            valid, previous = 1, expected
            ends += 1
        self.conversions += ends
        record.equal(self.strobes - strobes, ends, f"{what}: code_ready strobes against conversions ended")
        return True

    async def spin_convert(self, field_mt, offset_mt, codes, what, osr, seed=None, stop=None, valid=0, held=None):
        """Spin mode from the edge where int_rst fell: decisions from spin_stream, and s, hold,
        code_ready, code_valid and each code checked edge by edge against spin_schedule, then
        the record judged by phase_misses. The code is the demodulated count over the counted
        decisions at the mode's weight. Returns the record, or None after a miss."""
        record = self.record
        schedule = spin_schedule(osr, codes)
        bits = spin_stream(field_mt, offset_mt, schedule, self.rng, seed, held)
        total = len(schedule) if stop is None else stop
        strobes, ends, demodulated = self.strobes, 0, 0
        history = []
        for index in range(total):
            sign, s, hold, end = schedule[index]
            self.drive(bits[index])
            await self.tick()
            history.append((self.s, self.hold, self.code_ready))
            demodulated += sign * (2 * bits[index] - 1)
            got = (self.int_rst, self.s, self.hold, self.code_ready, self.code_valid)
            expected = (0, s, hold, end, valid or end)
            if got != expected:
                record.check(False, f"{what}: int_rst, s, hold, code_ready, code_valid {got} against {expected} at edge {index + 1}")
                return None
            if end:
                record.equal(self.code(), demodulated << WEIGHTS[osr], f"{what}: code {ends} at edge {index + 1}")
                demodulated, valid = 0, 1
                ends += 1
        self.conversions += ends
        record.equal(self.strobes - strobes, ends, f"{what}: code_ready strobes against codes ended")
        misses = phase_misses(history, osr)
        record.check(not misses, f"{what}: phase timing, {'; '.join(misses[:5])}")
        return history


async def reset_and_release(logic, what):
    """Two clocks of rst_n low, which count toward the integrator reset, then the release."""
    logic.dut.rst_n.value = 0
    await logic.tick()
    await logic.tick()
    logic.record.equal(logic.int_rst, 1, f"{what}: int_rst in reset")
    logic.record.equal(logic.code_ready, 0, f"{what}: code_ready in reset")
    logic.dut.rst_n.value = 1
    await logic.tick()
    return await logic.released(what, high=2)


# -----------------------------------------------------------------------------
# Cases
# -----------------------------------------------------------------------------
def case(seed):
    """A cocotb test with its own record and harness. A case that stops on an exception
    counts it as a failed check before the test fails. Every code_ready strobe that the case
    saw must belong to a conversion that convert() checked."""

    def wrap(body):
        @functools.wraps(body)
        async def run(dut):
            record = Record(body.__name__, dut._log)
            logic = Logic(dut, record, seed)
            try:
                await body(dut, logic)
                dut._log.info("%s: %d code_ready strobes, %d conversions checked", body.__name__, logic.strobes, logic.conversions)
                record.equal(logic.strobes, logic.conversions, "code_ready strobes in the case against conversions checked")
            except Exception as error:
                record.check(False, f"case stopped: {error!r}")
                raise
            finally:
                record.write()

        return cocotb.test()(run)

    return wrap


@case(seed=1)
async def fields(dut, logic):
    """One conversion from reset at fields across the range, past full scale, and at the two
    constant streams."""
    await logic.start()
    cases = [(f"{field} mT", stream(field, SAMPLES)) for field in (-140.0, -129.0, -100.0, -64.5, -20.0, 0.4, 20.0, 64.5, 100.0, 129.0, 140.0)]
    cases.append(("0 mT with noise", stream(0.0, SAMPLES, seed=3)))
    cases.append(("all ones", [1] * SAMPLES))
    cases.append(("all zeros", [0] * SAMPLES))
    for what, bits in cases:
        if await reset_and_release(logic, what) is None:
            continue
        await logic.convert(bits, what)


@case(seed=2)
async def back_to_back(dut, logic):
    """Conversions follow one another from one integrator reset, and code_valid stays high."""
    await logic.start(trim=77)
    for field, count, seed in ((37.0, 3, None), (-101.0, 2, 11)):
        what = f"{count} conversions at {field} mT"
        if await reset_and_release(logic, what) is None:
            continue
        await logic.convert(stream(field, count * SAMPLES, seed=seed), what)


async def restart_check(logic, what, trim, valid=1):
    """The three clocks after a pin change: the synchronisers, then trim_out, int_rst and
    code_valid move together."""
    record = logic.record
    before = logic.trim_out()
    for clock in range(1, PIN_LATENCY + 1):
        logic.drive()
        await logic.tick()
        if clock < PIN_LATENCY:
            record.equal(logic.trim_out(), before, f"{what}: trim_out {clock} clocks after the pin change")
            record.equal(logic.int_rst, 0, f"{what}: int_rst {clock} clocks after the pin change")
            record.equal(logic.code_valid, valid, f"{what}: code_valid {clock} clocks after the pin change")
        record.equal(logic.code_ready, 0, f"{what}: code_ready {clock} clocks after the pin change")
    record.equal(logic.trim_out(), trim, f"{what}: trim_out after the synchronisers")
    record.equal(logic.int_rst, 1, f"{what}: int_rst after the synchronisers")
    record.equal(logic.code_valid, 0, f"{what}: code_valid after the synchronisers")
    return await logic.released(what)


@case(seed=3)
async def trim_restart(dut, logic):
    """A new trim code halfway through the second conversion restarts it, and the next code
    counts decisions of the new trim only."""
    await logic.start(trim=MID_CODE)
    await reset_and_release(logic, "trim 128")
    first = stream(60.0, 2 * SAMPLES)
    if await logic.convert(first, "trim 128, 60 mT", stop=SAMPLES + SAMPLES // 2):
        logic.dut.trim_in.value = 141
        if await restart_check(logic, "trim 128 to 141", 141) is not None:
            await logic.convert(stream(-55.0, 2 * SAMPLES), "trim 141, -55 mT")


@case(seed=4)
async def tm_shift_restart(dut, logic):
    """tm_shift set and cleared halfway through conversions restarts each of them."""
    await logic.start(trim=100)
    await reset_and_release(logic, "trim 100")
    steps = ((1, 116, 45.0), (0, 100, -12.0))
    if await logic.convert(stream(80.0, 2 * SAMPLES), "trim 100, 80 mT", stop=SAMPLES + 1000):
        for shift, trim, field in steps:
            what = f"tm_shift {shift}, trim_out {trim}"
            logic.dut.tm_shift.value = shift
            if await restart_check(logic, what, trim) is None:
                break
            if not await logic.convert(stream(field, 2 * SAMPLES), f"{what}, {field} mT", stop=SAMPLES + 20000):
                break


@case(seed=5)
async def reset_mid_conversion(dut, logic):
    """rst_n pulled low halfway through a conversion clears the outputs at once."""
    record = logic.record
    await logic.start(trim=200)
    await reset_and_release(logic, "trim 200")
    if await logic.convert(stream(-30.0, 2 * SAMPLES), "trim 200, -30 mT", stop=SAMPLES + 30000):
        await Timer(300, unit="ns")
        dut.rst_n.value = 0
        await Timer(1, unit="ns")
        outputs = (level(dut.code, signed=True), level(dut.code_valid), level(dut.code_ready), level(dut.int_rst), level(dut.trim_out),
                   level(dut.test_out))
        record.equal(outputs, (0, 0, 0, 1, MID_CODE, 0), "code, code_valid, code_ready, int_rst, trim_out, test_out in reset")
        for _ in range(3):
            logic.drive()
            await logic.tick()
            record.equal((logic.int_rst, logic.code_ready), (1, 0), "int_rst, code_ready while rst_n is low")
        dut.rst_n.value = 1
        for clock in range(PIN_LATENCY):
            logic.drive()
            await logic.tick()
        record.equal(logic.trim_out(), 200, "trim_out taken from the pins after reset")
        if await logic.released("after reset", high=PIN_LATENCY - 1) is not None:
            await logic.convert(stream(90.0, SAMPLES), "after reset, 90 mT")


@case(seed=6)
async def trim_codes(dut, logic):
    """trim_out for codes on both sides of mid-scale, with and without tm_shift. A change of the
    pins that leaves trim_out as it is must not restart."""
    record = logic.record
    await logic.start(trim=MID_CODE)
    await reset_and_release(logic, "trim codes")
    trim = MID_CODE
    steps = [(code, 0) for code in TRIM_CODES] + [(code, 1) for code in TRIM_CODES] + [(144, 1), (128, 0), (112, 0), (96, 1)]
    for code, shift in steps:
        expected = shifted(code) if shift else code
        what = f"trim_in {code}, tm_shift {shift}"
        logic.drive(trim_in=code, tm_shift=shift)
        if expected == trim:
            for _ in range(PIN_LATENCY + 2):
                await logic.tick()
                logic.drive()
            record.equal(logic.trim_out(), trim, f"{what}: trim_out")
            record.equal(logic.int_rst, 0, f"{what}: int_rst with trim_out unchanged")
            continue
        await restart_check(logic, what, expected, valid=0)
        trim = expected


@case(seed=7)
async def test_output(dut, logic):
    """test_out carries each decision, registered, while tm_bitstream is set, and the mode
    leaves the conversion running."""
    record = logic.record
    await logic.start(trim=MID_CODE)
    await reset_and_release(logic, "test output")
    bits = stream(23.0, SAMPLES, seed=5)
    pins = [0] * SAMPLES
    for index in range(SAMPLES // 4, 3 * SAMPLES // 4):
        pins[index] = 1
    changes = {index: {"tm_bitstream": pins[index]} for index in (SAMPLES // 4, 3 * SAMPLES // 4)}
    seen = []
    await logic.convert(bits, "23 mT under tm_bitstream", pins_at=changes, watch=lambda: seen.append(level(dut.test_out)))

    # test_out after decision n holds bit n gated by the pin as driven two decisions earlier
    misses = 0
    for index, got in enumerate(seen):
        pin = pins[index - 2] if index >= 2 else 0
        misses += got != (bits[index] & pin)
    record.check(len(seen) == SAMPLES, f"test_out read {len(seen)} times")
    record.check(misses == 0, f"test_out wrong after {misses} decisions")
    record.check(sum(value or 0 for value in seen) > SAMPLES // 8, "test_out seldom high under tm_bitstream")


@case(seed=8)
async def short_modes(dut, logic):
    """Back-to-back conversions in each short mode from one integrator reset. Each code is the
    count shifted to the full length's weight, so its low bits are zero."""
    await logic.start(trim=MID_CODE, osr=1)
    for osr, field, seed in ((1, 41.0, 21), (2, -77.0, 22), (3, 119.0, 23)):
        dut.osr.value = osr
        what = f"osr {osr}, four conversions at {field} mT"
        if await reset_and_release(logic, what) is None:
            continue
        await logic.convert(stream(field, 4 * (SAMPLES >> WEIGHTS[osr]), seed=seed), what, osr=osr)


@case(seed=9)
async def length_restart(dut, logic):
    """A new osr halfway through a conversion restarts it with the trim kept, and the next codes
    have the new length."""
    await logic.start(trim=150)
    await reset_and_release(logic, "osr 0")
    if not await logic.convert(stream(30.0, SAMPLES), "osr 0, 30 mT", stop=SAMPLES // 2):
        return
    valid = 0
    for osr, field, codes in ((3, -44.0, 2), (2, 95.0, 2), (1, 12.0, 2), (0, -3.0, 1)):
        samples = SAMPLES >> WEIGHTS[osr]
        dut.osr.value = osr
        what = f"osr to {osr}"
        if await restart_check(logic, what, 150, valid=valid) is None:
            return
        stop = codes * samples + samples // 2 if osr else None
        if not await logic.convert(stream(field, (codes + 1) * samples), f"{what}, {field} mT", stop=stop, osr=osr):
            return
        valid = 1


@case(seed=10)
async def power_down(dut, logic):
    """pd raised mid-conversion holds int_rst high and clears code_valid after the synchronisers,
    and when it falls int_rst stays high for the reset length before the next conversion."""
    record = logic.record
    await logic.start(trim=77, osr=3)
    for osr, trim, field, codes in ((3, 77, 55.0, 1), (0, 201, -18.0, 0)):
        samples = SAMPLES >> WEIGHTS[osr]
        dut.osr.value = osr
        dut.trim_in.value = trim
        what = f"osr {osr}, power-down"
        if await reset_and_release(logic, what) is None:
            continue
        if not await logic.convert(stream(field, 2 * samples), f"{what}, {field} mT", stop=codes * samples + samples // 3, osr=osr):
            continue

        # pd rises
        dut.pd.value = 1
        for clock in range(1, PIN_LATENCY + 1):
            logic.drive()
            await logic.tick()
            if clock < PIN_LATENCY:
                record.equal((logic.int_rst, logic.code_valid), (0, codes), f"{what}: int_rst, code_valid {clock} clocks after pd rose")
            record.equal(logic.code_ready, 0, f"{what}: code_ready {clock} clocks after pd rose")
        record.equal((logic.int_rst, logic.code_valid), (1, 0), f"{what}: int_rst and code_valid after pd rose")
        for clock in range(200):
            logic.drive()
            await logic.tick()
            if (logic.int_rst, logic.code_valid, logic.code_ready) != (1, 0, 0):
                record.check(False, f"{what}: int_rst {logic.int_rst}, code_valid {logic.code_valid}, code_ready {logic.code_ready}"
                                    f" {clock} clocks into pd")
                break
        record.equal(logic.trim_out(), trim, f"{what}: trim_out kept in pd")

        # pd falls, and the reset length runs from the synchronisers
        dut.pd.value = 0
        for _ in range(PIN_LATENCY - 1):
            logic.drive()
            await logic.tick()
        if await logic.released(f"{what}: wake-up") is not None:
            await logic.convert(stream(-field, samples, seed=31), f"{what}, after wake-up", osr=osr)


@case(seed=11)
async def equal_codes(dut, logic):
    """Back-to-back conversions that give the same code. code and code_valid stay as they are,
    so code_ready alone marks each new code."""
    await logic.start(trim=MID_CODE, osr=3)
    for osr, name, pattern, codes in ((3, "all ones", [1], 4), (3, "alternating", [1, 0], 4), (2, "all zeros", [0], 3)):
        samples = SAMPLES >> WEIGHTS[osr]
        dut.osr.value = osr
        what = f"osr {osr}, {codes} conversions of {name}"
        if await reset_and_release(logic, what) is None:
            continue
        await logic.convert(pattern * (codes * samples // len(pattern)), what, osr=osr)


# -----------------------------------------------------------------------------
# Spin mode cases
# -----------------------------------------------------------------------------
def spin_rest(logic, what):
    """s and hold at their reset values, phase A and no hold."""
    return logic.record.equal((logic.s, logic.hold), (1, 0), f"{what}: s, hold")


async def spin_reset_and_release(logic, what):
    logic.dut.rst_n.value = 0
    await logic.tick()
    spin_rest(logic, f"{what}, in reset")
    return await reset_and_release(logic, what)


@case(seed=12)
async def spin_modes(dut, logic):
    """Back-to-back codes in spin mode in each osr mode from one integrator reset, each the
    demodulated count of its counted decisions at the mode's weight, with an offset that the
    demodulation cancels."""
    await logic.start(trim=MID_CODE, osr=3, spin=1)
    for osr, field, offset, codes, seed in ((3, 47.0, 30.0, 4, 41), (2, -88.0, -20.0, 3, 42), (1, 23.0, 45.0, 2, 43), (0, -9.0, 12.0, 1, 44)):
        dut.osr.value = osr
        what = f"spin, osr {osr}, {codes} codes at {field} mT"
        if await spin_reset_and_release(logic, what) is None:
            continue
        spin_rest(logic, f"{what}, at release")
        await logic.spin_convert(field, offset, codes, what, osr, seed=seed)


@case(seed=13)
async def spin_back_to_back(dut, logic):
    """Mode-11 codes in spin mode come every 288 clocks with one phase change each, and each code
    starts in the phase that ended the last."""
    record = logic.record
    await logic.start(trim=90, osr=3, spin=1)
    if await spin_reset_and_release(logic, "spin back to back") is None:
        return
    history = await logic.spin_convert(61.0, -25.0, 8, "spin, osr 3, eight codes at 61 mT", 3, seed=51)
    if history is None:
        return
    ends = [edge for edge, (_, _, ready) in enumerate(history, start=1) if ready]
    record.equal(ends, [288 * (code + 1) for code in range(8)], "edges of the eight code_ready strobes")
    record.equal([history[edge - 1][0] for edge in ends], [0, 1] * 4, "s at each code end")
    changes = sum(1 for before, after in zip(history, history[1:]) if before[0] != after[0])
    record.equal(changes, 8, "phase changes over eight codes")


async def spin_restart_check(logic, what, trim, valid=1):
    if await restart_check(logic, what, trim, valid) is None:
        return None
    return spin_rest(logic, f"{what}, at release")


@case(seed=14)
async def spin_restart(dut, logic):
    """spin changed in the middle of a conversion restarts it, from spin off, from the middle of a
    hold and from phase B, and the next codes are those of the new mode."""
    await logic.start(trim=150, osr=3)
    await reset_and_release(logic, "spin off")
    if not await logic.convert(stream(33.0, 2 * 256), "spin off, 33 mT", stop=256 + 100, osr=3):
        return
    dut.spin.value = 1
    if not await spin_restart_check(logic, "spin 0 to 1", 150):
        return

    # Into a hold of the second code, then back to spin off
    if await logic.spin_convert(-71.0, 15.0, 2, "spin, -71 mT", 3, seed=61, stop=288 + 128 + 10) is None:
        return
    logic.record.equal(logic.hold, 1, "hold before spin falls")
    dut.spin.value = 0
    if not await spin_restart_check(logic, "spin 1 to 0 in a hold", 150):
        return
    off = []
    if not await logic.convert(stream(-5.0, 3 * 256), "spin off again, -5 mT", stop=2 * 256 + 60, osr=3,
                               watch=lambda: off.append((logic.s, logic.hold))):
        return
    logic.record.check(set(off) == {(1, 0)}, f"s, hold in spin off: {sorted(set(off))}")

    # Into phase B of the first code
    dut.spin.value = 1
    if not await spin_restart_check(logic, "spin 0 to 1 again", 150):
        return
    if await logic.spin_convert(19.0, -40.0, 2, "spin, 19 mT", 3, seed=62, stop=128 + 32 + 50) is None:
        return
    logic.record.equal(logic.s, 0, "s before spin falls in phase B")
    dut.spin.value = 0
    if await spin_restart_check(logic, "spin 1 to 0 in phase B", 150, valid=0):
        await logic.convert(stream(88.0, 256), "spin off after phase B, 88 mT", osr=3)


@case(seed=15)
async def spin_power_down(dut, logic):
    """pd in spin mode holds the restart state with s and hold at their reset values, and the
    first code after the wake-up starts in phase A."""
    record = logic.record
    await logic.start(trim=60, osr=2, spin=1)
    if await spin_reset_and_release(logic, "spin power-down") is None:
        return
    # Into the hold of the second code
    if await logic.spin_convert(44.0, 8.0, 2, "spin, osr 2, 44 mT", 2, seed=71, stop=1056 + 512 + 5) is None:
        return
    record.equal((logic.s, logic.hold), (1, 1), "s, hold before pd rises")
    dut.pd.value = 1
    for clock in range(1, PIN_LATENCY + 1):
        logic.drive()
        await logic.tick()
    record.equal((logic.int_rst, logic.code_valid, logic.code_ready), (1, 0, 0), "int_rst, code_valid, code_ready after pd rose")
    spin_rest(logic, "after pd rose")
    for clock in range(300):
        logic.drive()
        await logic.tick()
        if (logic.int_rst, logic.s, logic.hold) != (1, 1, 0):
            record.check(False, f"int_rst {logic.int_rst}, s {logic.s}, hold {logic.hold} {clock} clocks into pd")
            break
    dut.pd.value = 0
    for _ in range(PIN_LATENCY - 1):
        logic.drive()
        await logic.tick()
    if await logic.released("spin wake-up") is not None:
        spin_rest(logic, "at wake-up")
        await logic.spin_convert(-44.0, 8.0, 2, "spin after wake-up, -44 mT", 2, seed=72)


@case(seed=16)
async def spin_shift(dut, logic):
    """tm_shift forces spin off: with spin high the conversion is that of spin off, with s and hold
    at rest, and setting or clearing tm_shift restarts in the other mode."""
    record = logic.record
    await logic.start(trim=100, shift=1, osr=3, spin=1)
    if await spin_reset_and_release(logic, "spin under tm_shift") is None:
        return
    record.equal(logic.trim_out(), 116, "trim_out under tm_shift")
    off = []
    if not await logic.convert(stream(-36.0, 3 * 256, seed=81), "spin under tm_shift, -36 mT", stop=2 * 256 + 77, osr=3,
                               watch=lambda: off.append((logic.s, logic.hold))):
        return
    record.check(set(off) == {(1, 0)}, f"s, hold under tm_shift: {sorted(set(off))}")
    dut.tm_shift.value = 0
    if not await spin_restart_check(logic, "tm_shift cleared", 100):
        return
    if await logic.spin_convert(52.0, -12.0, 2, "spin, 52 mT", 3, seed=82, stop=288 + 200) is None:
        return
    dut.tm_shift.value = 1
    if not await spin_restart_check(logic, "tm_shift set", 116):
        return
    off.clear()
    await logic.convert(stream(14.0, 256), "tm_shift set again, 14 mT", osr=3, watch=lambda: off.append((logic.s, logic.hold)))
    record.check(set(off) == {(1, 0)}, f"s, hold under tm_shift again: {sorted(set(off))}")


@case(seed=17)
async def spin_timing(dut, logic):
    """The phase timing judged from s, hold and code_ready alone in the 1024-clock mode, with
    every held decision high so that a counted hold would move the code."""
    await logic.start(trim=MID_CODE, osr=2, spin=1)
    if await spin_reset_and_release(logic, "spin timing") is None:
        return
    await logic.spin_convert(-120.0, 0.0, 3, "spin, osr 2, -120 mT", 2, held=1)
