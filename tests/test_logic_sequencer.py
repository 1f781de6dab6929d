"""Band search, normalisation in the flow, standby and wake in Icarus"""

import re

import pytest

from logic_bench import build, run

REF_HALF = 1250
STATE_SHIFT = 4


@pytest.fixture(scope="module")
def flow(tmp_path_factory):
    folder = tmp_path_factory.mktemp("flow")
    program = build(folder, "pll_flow_tb.sv", "pll_flow_tb")

    def simulate(name, **arguments):
        text = run(program, folder, name, [f"+{key}={value}" for key, value in arguments.items()])
        if re.search(r"^timeout( waiting|$)", text, re.MULTILINE) or "\ndone" not in text:
            raise AssertionError(f"flow run {name} did not finish:\n{text}")
        return text

    return simulate


def values(text):
    """Every 'name number' line, last one kept."""
    found = {}
    for name, value in re.findall(r"^(\w+) (\d+)$", text, re.MULTILINE):
        found[name] = int(value)
    for match in re.finditer(r"^fine_standby (\d+) band_standby (\d+) locked_standby (\d+) fine_at_stop (\d+)$",
                             text, re.MULTILINE):
        found.update(zip(("fine_standby", "band_standby", "locked_standby", "fine_at_stop"),
                         map(int, match.groups())))
    return found


def edges(text, signal):
    """(level, time, last rising ref edge, last falling ref edge) for each change after reset."""
    pattern = rf"^{signal} (\d) at (\d+) rise (\d+) fall (\d+)$"
    return [tuple(map(int, match)) for match in re.findall(pattern, text, re.MULTILINE)]


# Targets whose bits, taken together, see counts above and below 128 at every position
@pytest.mark.parametrize("target", [42, 21, 0, 63, 1, 62])
def test_band_search_finds_the_target(flow, target):
    text = flow(f"search{target}", target=target, search=1)
    assert values(text)["band"] == target


def sequence(text):
    """Sequencer states in the order they were entered."""
    return [int(state) for state in re.findall(r"^sequence (\d+) at", text, re.MULTILINE)]


def test_gains_from_the_fit(flow):
    beta, kick = 32640, 1000
    found = values(flow("fit", target=30, drift=1, beta=beta, kick=kick))
    pairs, total = found["slope_pairs"], found["slope_sum"]
    # The walk stops at the first reversal after 64 pairs, and the phase model's slope is exact
    assert 64 <= pairs < 80 and total == 2 * pairs
    kp = (3703 * pairs + 32 * total) // (64 * total)
    ki = (beta * pairs + 32 * total) // (64 * total)
    assert found["gains_now"] == ki << 8 | kp
    assert found["weight_now"] == min(64, kick // kp) < 64
    # Locked, calibrated, no error, in LOCK
    assert found["status"] == 4 << STATE_SHIFT | 0b101
    assert kp != 27 and ki != 33


def test_saturated_sample_keeps_defaults(flow):
    found = values(flow("saturated", target=30, saturate=20, kick=1000))
    assert found["status"] == 4 << STATE_SHIFT | 0b111
    assert found["gains_now"] == 33 << 8 | 27
    # The weight of the default kp, loaded with it when acquisition began
    assert found["weight_now"] == 1000 // 27


@pytest.mark.parametrize("lose", [1, 2])
def test_loss_of_lock_reacquires(flow, lose):
    # A slip there and back, or 16 saturated codes, drop lock in LOCK
    text = flow(f"lose{lose}", target=30, drift=1, beta=32640, kick=1000, lose=lose)
    found = values(text)
    states = sequence(text)
    assert states[-2:] == [2, 4]
    assert states.count(3) == 1 and states.count(2) == 2
    assert "lost at" in text and "relocked at" in text
    locks = [int(level) for level in re.findall(r"^lock (\d) at", text, re.MULTILINE)]
    assert locks[-3:] == [1, 0, 1]
    # The cold acquisition runs at 4x on the defaults, the relock at 2x on the fitted gains
    assert found["acquire_4x"] > 64 and found["acquire_2x"] == 0
    assert found["reacquire_4x"] == 0 and found["reacquire_2x"] > 0
    # The fitted gains stay in use and normalisation is not run again
    fitted = re.findall(r"^gains_now (\d+)$", text, re.MULTILINE)
    assert len(fitted) == 2 and fitted[0] == fitted[1] != str(33 << 8 | 27)
    assert found["status"] == 4 << STATE_SHIFT | 0b101


def test_recalibrate_restarts_from_search(flow):
    text = flow("recalibrate", target=42, drift=1, beta=32640, kick=1000, recalibrate=1)
    states = sequence(text)
    assert states[-5:] == [4, 1, 2, 3, 4]
    found = values(text)
    # The request clears when taken, the search finds the band again and the fit runs again
    assert found["ctrl"] == 0
    assert [int(band) for band in re.findall(r"^band (\d+)$", text, re.MULTILINE)] == [42, 42]
    assert "recalibrated at" in text
    statuses = [int(status) for status in re.findall(r"^status (\d+)$", text, re.MULTILINE)]
    assert statuses[1] & 0b111 == 0 and statuses[1] >> STATE_SHIFT & 7 == 1
    assert found["status"] == 4 << STATE_SHIFT | 0b101
    fitted = re.findall(r"^gains_now (\d+)$", text, re.MULTILINE)
    assert len(fitted) == 2 and fitted[0] == fitted[1]


def test_standby_and_wake_order(flow):
    text = flow("standby", target=42, standby=10, drift=1, beta=16320)
    enables = edges(text, "en")
    resets = edges(text, "div_rst")
    # Drop the X start before reset, then start-up, standby and wake
    enables = [edge for edge in enables if edge[1] > 2 * REF_HALF][-4:]
    resets = [edge for edge in resets if edge[1] > 2 * REF_HALF][-4:]
    start_release, standby_reset, wake_release = resets[1], resets[2], resets[3]
    start_enable, standby_disable, wake_enable = enables[1], enables[2], enables[3]

    # Start-up and wake: div_rst falls on a falling edge, en rises on the next rising edge
    for release, enable in ((start_release, start_enable), (wake_release, wake_enable)):
        level, time, _, fall = release
        assert level == 0 and time == fall
        level, time, rise, _ = enable
        assert level == 1 and time == rise == release[1] + REF_HALF

    # Standby: en falls on a rising edge, div_rst rises on the next falling edge
    level, time, rise, _ = standby_disable
    assert level == 0 and time == rise
    level, time, _, fall = standby_reset
    assert level == 1 and time == fall == standby_disable[1] + REF_HALF

    found = values(text)
    assert found["fine_at_stop"] != 512
    assert found["fine_standby"] == found["fine_at_stop"] == found["fine_first"]
    assert found["band_standby"] == 42
    assert found["locked_standby"] == 0
    assert abs(found["integrator_standby"] - found["integrator_register"]) < 64
    assert "locked_after_wake" in text
    assert found["status"] == 4 << STATE_SHIFT | 0b101


# A KICK write from 8 cycles before band search's done pulse to 2 after it
@pytest.mark.parametrize("lead", range(-2, 9))
def test_kick_write_around_search_done(flow, lead):
    text = flow(f"kick{lead}", target=42, search=1, kick=1000, kick_lead=lead)
    assert "kick written at" in text
    assert values(text)["band"] == 42
    assert sequence(text)[-1] == 2 and "timed out" not in text


def test_acquisition_timeout_restarts(flow):
    # 128 units of 16 cycles cover the 816-cycle search, but never a lock on codes of +-5
    text = flow("noisy", target=30, timeout=128, noisy=1)
    states = sequence(text)
    found = values(text)
    assert re.search(r"^timed out in 2 at", text, re.MULTILINE)
    assert found["status_timed_out"] >> 3 & 1 == 1
    assert found["status_timed_out"] >> STATE_SHIFT & 7 in (0, 1)
    # The restart goes through RESET with the divider stopped, then searches again
    first = states.index(2)
    assert states[first:first + 4] == [2, 0, 1, 2]
    timed = int(re.search(r"^timed out in 2 at (\d+)", text, re.MULTILINE).group(1))
    assert [level for level, time, *_ in edges(text, "en") if time >= timed][:2] == [0, 1]
    assert [level for level, time, *_ in edges(text, "div_rst") if time >= timed][:2] == [1, 0]
    # One timeout in ACQUIRE, and the flag clears when the loop locks
    assert found["timeouts"] == 2 << 8 | 1
    assert found["status"] == 4 << STATE_SHIFT | 0b101


def test_timeout_spans_the_wait(flow):
    # The acquisition wait times out after exactly TIMEOUT units of 16 cycles
    text = flow("noisy_short", target=30, timeout=100, noisy=1)
    entered = int(re.search(r"^sequence 2 at (\d+)", text, re.MULTILINE).group(1))
    timed = int(re.search(r"^timed out in 2 at (\d+)", text, re.MULTILINE).group(1))
    cycles = (timed - entered) / (2 * REF_HALF)
    assert 100 * 16 <= cycles <= 100 * 16 + 2


def test_wake_gears_once_per_wake(flow):
    # A standby longer than the timeout, then the wake command sent again in LOCK
    text = flow("wake_write", target=42, standby=3000, drift=1, beta=16320, timeout=64, wake_write=1)
    found = values(text)
    assert "timed out" not in text and found["timeouts"] == 0
    # 128 updates at 4x and 96 at 2x during the wake, none after the write
    assert found["geared"] == 128 + 96
    assert found["geared_after_write"] == 0
    assert found["status_after_write"] == 4 << STATE_SHIFT | 0b101
