# ------------------------------------------------------------------
# test_testmode12.py   Segment reading of the 12-bit test-mode bench
# ------------------------------------------------------------------

import pytest

from coeda import dc, testmode12
from coeda.testmode import BenchError

CARRY = testmode12.SEGMENTS[8]
END = testmode12.SEGMENTS[-1]
REFERENCE = {code: 0.2 + code * dc.lsb(12) for code in range(4096)}


def samples(segment, hold=2, done_after=None, offset=0.0):
    """Samples 10 ns before each edge from the first counting edge, as the bench reads them."""
    found, time = [], testmode12.FIRST_EDGE
    for code in range(segment.start, segment.last + 1):
        for _ in range(hold):
            time += testmode12.PERIOD
            found.append((time - 10e-9, code, REFERENCE[code] + offset, False))
    if segment.last == 4095:
        for _ in range(testmode12.HOLD_PERIODS):
            time += testmode12.PERIOD
            found.append((time - 10e-9, 4095, REFERENCE[4095] + offset, True))
    if done_after is not None:
        found = [(t, code, level, index >= done_after) for index, (t, code, level, _) in enumerate(found)]
    return [(6e-6, 0, 0.2, False), (7e-6, 0, 0.2, False)] + found


def test_segments_cover_every_carry_of_h():
    carries = [segment.first + 1 for segment in testmode12.SEGMENTS[1:-1]]
    assert carries == [256 * m for m in range(1, 16)]
    assert CARRY.start == CARRY.first - 1


def test_levels_read_at_the_end_of_each_code():
    levels, holds, errors = testmode12.segment_figures(CARRY, samples(CARRY, offset=1e-5), REFERENCE)
    assert sorted(levels) == list(range(CARRY.first, CARRY.last + 1))
    assert all(levels[code] - REFERENCE[code] == pytest.approx(1e-5) for code in levels)
    assert holds == [] and errors == 0


def test_end_holds_and_done():
    levels, holds, errors = testmode12.segment_figures(END, samples(END), REFERENCE)
    assert 4095 in levels and len(holds) == 2 and errors == 0


def test_done_one_period_early_is_counted():
    early = samples(END)
    index = next(place for place, sample in enumerate(early) if sample[1] == 4095)
    early[index + 1] = early[index + 1][:3] + (True,)
    assert testmode12.segment_figures(END, early, REFERENCE)[2] == 1


def test_code_held_one_period_fails():
    with pytest.raises(BenchError, match="periods"):
        testmode12.segment_figures(CARRY, samples(CARRY, hold=1), REFERENCE)


def test_start_code_that_did_not_take_fails():
    wrong = [(time, 0 if code == CARRY.start else code, level, done)
             for time, code, level, done in samples(CARRY)]
    with pytest.raises(BenchError, match="expected"):
        testmode12.segment_figures(CARRY, wrong, REFERENCE)


def test_stop_time_reaches_the_last_code():
    for segment in testmode12.SEGMENTS:
        codes = segment.last - (segment.start if segment.start is not None else 0) + 1
        assert testmode12.stop_time(segment) > testmode12.FIRST_EDGE + codes * 2e-6 - 2e-6


def test_chunks_cover_every_code_once():
    covered = []
    for chunk in testmode12.CHUNKS.values():
        covered += list(range(chunk[0].first, chunk[0].last + 1))
    assert covered == list(range(4096))
