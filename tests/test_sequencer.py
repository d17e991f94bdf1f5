import pytest

from weave import model, model_bench, sequencer
from weave.sequencer import LOCKED, PRESET, TRACK, Sequencer

from test_model import synthetic

IGNORED = sequencer.IGNORED_CAPTURES + 1
LATENCY = 2  # a capture is acted on one edge after it is taken, of flags from the cycle before


def flags(ph0_edges=1, **high):
    return model.Flags(**{name: name in high for name in ("early", "late", "long_delay", "inper", "sat_lo",
                                                            "sat_hi")}, ph0_edges=ph0_edges)


def states(logic, pattern, cycles):
    """State of every cycle from the one the sequencer starts in, the flags of each given by pattern(cycle)."""
    found = []
    for cycle in range(cycles):
        found.append(logic.state)
        logic.edge(pattern(cycle))
    return found


def first(found, state, after=0):
    return next(index for index in range(after, len(found)) if found[index] == state)


@pytest.mark.parametrize("high, expected", [
    (("sat_hi", "early"), True), (("sat_lo", "late"), True),
    (("sat_lo", "early"), False), (("sat_hi", "late"), False),
    (("sat_hi", "early", "long_delay"), False), (("sat_lo", "late", "long_delay"), False),
    (("early",), False), (("sat_hi",), False), ((), False),
])
def test_mispaired_known_answers(high, expected):
    assert sequencer.mispaired(flags(**dict.fromkeys(high, True))) is expected


@pytest.mark.parametrize("high, expected", [
    (("inper",), True), (("inper", "early"), False), (("inper", "late"), False),
    (("inper", "long_delay"), False), ((), False), (("inper", "sat_lo"), True),
])
def test_settled_known_answers(high, expected):
    assert sequencer.settled(flags(**dict.fromkeys(high, True))) is expected


@pytest.mark.parametrize("high", [("sat_hi", "early"), ("sat_lo", "late")])
def test_preset_then_repair_in_the_rtl_counts(high):
    logic = Sequencer(state=PRESET)
    found = states(logic, lambda cycle: flags(inper=True, **dict.fromkeys(high, True)), 40)
    track = first(found, TRACK)
    assert track == sequencer.PRESET_CYCLES
    assert first(found, PRESET, track) - track == IGNORED + sequencer.STEP_CAPTURES
    assert logic.repairs == 1


@pytest.mark.parametrize("high", [("sat_lo", "early"), ("sat_hi", "late"), ("sat_hi", "early", "long_delay")])
def test_no_repair_for_a_band_step_or_a_harmonic(high):
    logic = Sequencer()
    found = states(logic, lambda cycle: flags(inper=True, **dict.fromkeys(high, True)), 60)
    assert found == [TRACK] * 60 and logic.repairs == 0


def test_a_break_restarts_the_pairing_count():
    logic = Sequencer()
    pattern = (lambda cycle: flags(inper=True) if cycle % 4 == 3 else flags(inper=True, sat_hi=True, early=True))
    assert PRESET not in states(logic, pattern, 60)
    logic = Sequencer()
    assert PRESET in states(logic, lambda cycle: flags(inper=True, sat_hi=True, early=True), 60)


def test_captures_without_a_ph0_edge_do_not_count():
    logic = Sequencer()
    assert PRESET not in states(logic, lambda cycle: flags(ph0_edges=0, sat_hi=True, early=True), 40)


def test_lock_and_loss_of_lock_in_the_rtl_counts():
    logic = Sequencer(ignore=IGNORED)
    found = states(logic, lambda cycle: flags(inper=True) if cycle < 30 else flags(inper=True, early=True), 80)
    locked = first(found, LOCKED)
    assert locked == IGNORED + sequencer.LOCK_CAPTURES
    assert first(found, TRACK, locked) == 30 + LATENCY + sequencer.MISS_CAPTURES - 1


def test_locked_waits_for_its_own_rules_before_a_repair():
    logic = Sequencer()
    mispaired_from = 40
    found = states(logic, lambda cycle: flags(inper=True) if cycle < mispaired_from
                   else flags(inper=True, sat_hi=True, early=True), 100)
    assert found[mispaired_from - 1] == LOCKED
    left = first(found, TRACK, mispaired_from)
    assert left == mispaired_from + LATENCY + sequencer.MISS_CAPTURES - 1
    assert first(found, PRESET, left) - left == sequencer.STEP_CAPTURES


def test_two_captures_of_long_leave_locked():
    logic = Sequencer(state=LOCKED)
    found = states(logic, lambda cycle: flags(inper=True, long_delay=True), 10)
    assert first(found, TRACK) == LATENCY + sequencer.LONG_CAPTURES - 1


@pytest.mark.parametrize("arguments", [{"state": 3}, {"state": "TRACK"}, {"ignore": 4}, {"ignore": -1}])
def test_garbled_start_fails(arguments):
    with pytest.raises(ValueError):
        Sequencer(**arguments)


def test_garbled_flags_fail():
    logic = Sequencer()
    logic.edge({"early": True})
    with pytest.raises(AttributeError):
        logic.edge(flags())


# the model's loop with the sequencer
def test_ref_first_start_below_t_recovers_through_the_logic():
    params = synthetic()
    loop = model.Loop(params, 50e6, band=2, vctrl=params.vctrl_for(2, 0.8 * 20e-9))
    loop.release("ref")
    logic = Sequencer()
    assert model_bench.settles(loop, limit=150, logic=logic)
    assert logic.repairs == 1


def test_fb_first_start_between_t_and_the_detector_recovers_through_the_logic():
    # a band of 1.3:1 from vclamp to the lock point, so long never rises and the wrong pairing sticks
    params = synthetic()
    period = params.line_delay(2, params.vclamp) / 1.3
    start = 1.25 * period
    loop = model.Loop(params, 1 / period, band=2, vctrl=params.vctrl_for(2, start))
    loop.release("fb")
    assert not model_bench.settles(loop, limit=150)
    loop = model.Loop(params, 1 / period, band=2, vctrl=params.vctrl_for(2, start))
    loop.release("fb")
    logic = Sequencer()
    assert model_bench.settles(loop, limit=150, logic=logic)
    assert logic.repairs == 1


def test_a_start_near_t_needs_no_repair():
    params = synthetic()
    loop = model.Loop(params, 50e6, band=2, vctrl=params.vctrl_for(2, 1.02 * 20e-9))
    loop.release("fb")
    logic = Sequencer()
    assert model_bench.settles(loop, logic=logic)
    assert logic.repairs == 0
