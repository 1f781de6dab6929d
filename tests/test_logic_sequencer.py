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
        if "timeout" in text or "\ndone" not in text:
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


def test_gains_from_the_fit(flow):
    beta = 32640
    found = values(flow("fit", target=30, drift=1, beta=beta))
    pairs, total = found["slope_pairs"], found["slope_sum"]
    assert pairs == 64 and total > 0
    kp = 3703 * pairs // (64 * total)
    ki = beta * pairs // (64 * total)
    assert found["gains_now"] == ki << 8 | kp
    # Locked, calibrated, no error, in LOCK
    assert found["status"] == 4 << STATE_SHIFT | 0b101
    assert kp != 27 and ki != 33


def test_saturated_sample_keeps_defaults(flow):
    found = values(flow("saturated", target=30, saturate=20))
    assert found["status"] == 4 << STATE_SHIFT | 0b111
    assert found["gains_now"] == 33 << 8 | 27


def test_standby_and_wake_order(flow):
    text = flow("standby", target=42, standby=10, drift=1, beta=32640)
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
