"""TDC bench"""

import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nenuphar import kit, measure_tdc, spice  # noqa: E402

DECKS = ROOT / "bench" / "decks"
TAPS = measure_tdc.TAPS
PS = 1e-12
HALF = 1.25e-9
CODE_REF = 450 * PS
TAP_REF = 500 * PS
READ_DELAY = 150 * PS
SWEEP = [step * 10 * PS for step in range(-10, 11)]
BISECTIONS = 5
STEP_SECONDS = 1e-12
TRANSISTOR_SECONDS = 12e-6


def progress(text):
    print(text, file=sys.stderr, flush=True)


def transistors(netlist):
    """Transistors in the block's netlist, counted through its subcircuits."""
    lines = Path(netlist).read_text().splitlines()
    bodies, current = {}, None
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            bodies[current] = []
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            bodies[current].append(words)

    def count(name):
        total = 0
        for words in bodies[name]:
            first = words[0][0].lower()
            if first == "n":
                total += 1
            elif first == "x":
                child = next(word.lower() for word in words[1:] if word.lower() in bodies)
                total += count(child)
        return total

    if "tdc" not in bodies:
        raise SystemExit(f"no tdc subcircuit in {netlist}")
    return count("tdc")


def fill(template, values):
    text = (DECKS / template).read_text()
    for name, value in values.items():
        text = text.replace(f"@{name}@", str(value))
    if "@" in text.replace("$&", ""):
        raise SystemExit(f"{template}: a placeholder was left unfilled")
    return text


def chunks(log):
    """Values printed after each 'point = N' marker of a control loop."""
    parts, current = [], None
    for line in Path(log).read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "point" and words[1] == "=":
            current = []
            parts.append(current)
        elif current is not None:
            current.append(line)
    return [spice.values_of("\n".join(part)) for part in parts]


class Bench:
    def __init__(self, corner):
        self.corner = corner
        self.folder = spice.prepare(corner["dir"])
        self.kit = kit.cells(["INVx1_ASAP7_75t_R"], self.folder / "kit.sp")
        self.vdd = corner["vdd"]
        self.devices = transistors(corner["netlist"]) + 2 * 5 + TAPS * 2
        self.points = 0
        self.common = {
            "header": corner["header"],
            "netlist": corner["netlist"],
            "kit": self.kit,
            "half_vdd": f"{self.vdd / 2:.6g}",
        }

    def cost(self, stop, runs=1):
        points = runs * stop / STEP_SECONDS
        self.points += points
        return self.devices * points * TRANSISTOR_SECONDS

    # tap delays and output timing
    def taps(self):
        stop = TAP_REF + 3 * HALF + 250 * PS
        level = f"{self.vdd / 2:.6g}"
        lines = [
            f"meas tran fb_fall_late when v(fb)={level} fall=1 td={TAP_REF + HALF:.6g}",
            f"meas tran fb_fall_early when v(fb)={level} fall=1 td={TAP_REF + 2 * HALF:.6g}",
        ]
        for index in range(TAPS):
            lines += [
                f"meas tran tap_{index} when v(xdut.t{index})={level} rise=1 td={TAP_REF - 50 * PS:.6g}",
                f"meas tran qrise_{index} when v(q{index})={self.vdd / 2:.6g} rise=1 td={TAP_REF + HALF:.6g}",
                f"meas tran qfall_{index} when v(q{index})={self.vdd / 2:.6g} fall=1 td={TAP_REF + 2 * HALF:.6g}",
                f"meas tran qhigh_{index} find v(q{index}) at={TAP_REF + 2 * HALF:.6g}",
                f"meas tran qlow_{index} find v(q{index}) at={stop - 10 * PS:.6g}",
            ]
        values = dict(self.common, stop=f"{stop:.6g}", tref=f"{TAP_REF:.6g}", measures="\n".join(lines))
        deck = spice.write_deck(self.folder / "tdc_taps.sp", "tdc tap delays", [fill("tdc_taps.sp", values)])
        progress(f"tap run: {stop * 1e9:.2f} ns, about {self.cost(stop):.0f} CPU-s")
        expect = [f"{kind}_{index}" for index in range(TAPS) for kind in ("tap", "qrise", "qfall", "qhigh", "qlow")]
        result = spice.run(deck, self.folder, expect=expect + ["ref_rise", "fb_fall_late", "fb_fall_early"],
                           end_time=stop)
        times = [result[f"tap_{index}"] for index in range(TAPS)]
        late = measure_tdc.ones([result[f"qhigh_{index}"] for index in range(TAPS)], self.vdd)
        early = measure_tdc.ones([result[f"qlow_{index}"] for index in range(TAPS)], self.vdd)
        if late != TAPS or early != 0:
            raise SystemExit(f"tap run: fb 150 ps late gave {late} ones and 150 ps early {early}, not {TAPS} and 0")
        rise = max(result[f"qrise_{index}"] for index in range(TAPS)) - result["fb_fall_late"]
        fall = max(result[f"qfall_{index}"] for index in range(TAPS)) - result["fb_fall_early"]
        return times, rise, fall

    # codes over skew
    def codes(self, name, skews):
        stop = round((CODE_REF + max(skews) + HALF + READ_DELAY + 50 * PS) / PS) * PS
        reads = "\n".join(f"  meas tran q{index} find v(q{index}) at=$&read" for index in range(TAPS))
        values = dict(self.common, stop=f"{stop:.6g}", tref=f"{CODE_REF:.6g}", reads=reads,
                      skews=" ".join(f"{skew:.6g}" for skew in skews))
        deck = spice.write_deck(self.folder / f"{name}.sp", "tdc codes over input skew", [fill("tdc_code.sp", values)])
        progress(f"{name}: {len(skews)} points to {stop * 1e9:.2f} ns, about {self.cost(stop, len(skews)):.0f} CPU-s")
        spice.run(deck, self.folder, expect=["ref_rise", "fb_rise", "fb_fall", "end_time"], quiet=True)
        found = chunks(self.folder / f"{name}.log")
        if len(found) != len(skews):
            raise SystemExit(f"{name}: {len(found)} points reported of {len(skews)}")
        points = []
        for skew, values in zip(skews, found):
            missing = [key for key in ["ref_rise", "fb_rise", "fb_fall", "end_time"] + [f"q{i}" for i in range(TAPS)]
                       if key not in values]
            if missing:
                raise SystemExit(f"{name}: no {missing[0]} at skew {skew / PS:.1f} ps")
            if values["end_time"] < stop * (1 - 1e-6):
                raise SystemExit(f"{name}: the run at skew {skew / PS:.1f} ps stopped at {values['end_time']} s")
            count = measure_tdc.ones([values[f"q{i}"] for i in range(TAPS)], self.vdd)
            pins = values["fb_rise"] - values["ref_rise"]
            progress(f"  skew {skew / PS:7.2f} ps, at the pins {pins / PS:7.2f} ps: {count} ones")
            points.append((skew, pins, count))
        return points


def main():
    corner = spice.corner()
    started = time.time()
    bench = Bench(corner)
    progress(f"tdc bench at {corner['corner']}: {bench.devices} transistors with the bench's cells")

    # tap run and coarse sweep, two runs at a time
    half = len(SWEEP) // 2
    with ThreadPoolExecutor(max_workers=2) as pool:
        taps = pool.submit(bench.taps)
        early = pool.submit(bench.codes, "tdc_sweep_early", SWEEP[:half])
        late = pool.submit(bench.codes, "tdc_sweep_late", SWEEP[half:])
        times, q_rise, q_fall = taps.result()
        sweep = early.result() + late.result()

    step, span = measure_tdc.step_and_span(times)
    monotonic = measure_tdc.monotonic([(skew, count) for skew, _, count in sweep])
    at_zero = [count for skew, _, count in sweep if skew == 0][0]

    # bisection on the source skew
    points = list(sweep)
    for index in range(BISECTIONS):
        early_skew, late_skew = measure_tdc.bracket([(skew, count) for skew, _, count in points])
        middle = (early_skew + late_skew) / 2
        points += bench.codes(f"tdc_bisect_{index}", [middle])
    offset = measure_tdc.zero_crossing([(pins, count) for _, pins, count in points])
    early_skew, late_skew = measure_tdc.bracket([(skew, count) for skew, _, count in points])

    progress(f"bracket at the source {early_skew / PS:.2f} to {late_skew / PS:.2f} ps")
    progress(f"fb falling edge to the last output: {q_rise / PS:.1f} ps rising, {q_fall / PS:.1f} ps falling")
    progress(f"estimate {bench.devices} transistors x {bench.points:.0f} points x 12 us = "
             f"{bench.devices * bench.points * TRANSISTOR_SECONDS / 60:.1f} CPU-min; "
             f"took {(time.time() - started) / 60:.1f} min wall")
    progress("mismatch run not done: dnl_max_lsb, mismatch_seeds and sigma_vt_mv are not printed")

    print(f"step_ps = {step / PS:.4f}")
    print(f"span_ps = {span / PS:.3f}")
    print(f"offset_ps = {offset / PS:.3f}")
    print(f"code_at_zero = {at_zero}")
    print(f"codes_monotonic = {1 if monotonic else 0}")
    print(f"fb_to_q_ps = {max(q_rise, q_fall) / PS:.2f}")


if __name__ == "__main__":
    main()
