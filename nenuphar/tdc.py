"""TDC netlist copies with threshold offsets, and the TDC bench's runs"""

import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from . import kit, measure_tdc, spice

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "bench" / "decks"
TAPS = measure_tdc.TAPS
PS = 1e-12
HALF = 1.25e-9
CODE_REF = 450 * PS
TAP_REF = 500 * PS
READ_DELAY = 150 * PS
SWEEP = [step * 20 * PS for step in range(-5, 6)]
BISECTIONS = 6
STEP_SECONDS = 1e-12
TRANSISTOR_SECONDS = 12e-6
SEEDS = list(range(10))
SIGMA_VT = 12e-3
MISMATCH_START = 300 * PS
APERTURE_WINDOW = 8 * PS
APERTURE_TRIES = 6
LATCH_READ = 40 * PS
DRIVER_DEVICES = 6
SLOTS = threading.Semaphore(2)


def progress(text):
    print(text, file=sys.stderr, flush=True)


def simulate(deck, folder, **options):
    """One ngspice run, never more than two at a time over the whole bench."""
    with SLOTS:
        return spice.run(deck, folder, **options)


class Netlist:
    """The tdc subcircuit hierarchy as signoff gives it, for copies with threshold offsets."""

    def __init__(self, path):
        self.headers, self.bodies = spice.subcircuits(path)
        if "tdc" not in self.bodies:
            raise SystemExit(f"no tdc subcircuit in {path}")
        self.devices = self._count("tdc")

    _child = staticmethod(spice.cell_position)

    def _count(self, name):
        total = 0
        for words in self.bodies[name]:
            kind = words[0][0].lower()
            if kind == "n":
                total += 1
            elif kind == "x":
                child = words[self._child(words)].lower()
                if child not in self.bodies:
                    raise SystemExit(f"{name}: {words[0]} instances {child}, which the netlist lacks")
                total += self._count(child)
        return total

    def write(self, path, offsets, top="tdc", open_latches=False):
        """Write the hierarchy with a delvtrand on every transistor, each subcircuit instance its own copy.

        With open_latches the top is renamed and each latch input t<k> becomes its own pin d<k>.
        """
        if len(offsets) != self.devices:
            raise ValueError(f"{len(offsets)} offsets for {self.devices} transistors")
        draws = iter(offsets)
        out = []

        def emit(name, unique, prefix, top_level):
            lines, opened = [], {}
            for words in self.bodies[name]:
                words = list(words)
                kind = words[0][0].lower()
                if kind == "n":
                    if any(word.lower().startswith("delvtrand=") for word in words):
                        raise SystemExit(f"{name}: {words[0]} already has a delvtrand")
                    words.append(f"delvtrand={next(draws):.6g}")
                elif kind == "x":
                    position = self._child(words)
                    child = words[position].lower()
                    instance = prefix + words[0].lower()
                    if top_level and open_latches and child == "tdc_latch":
                        pin = 1 + [port.lower() for port in self.headers[child]].index("d")
                        match = re.fullmatch(r"t(\d+)", words[pin].lower())
                        if not match:
                            raise SystemExit(f"latch {words[0]} samples {words[pin]}, not a tap")
                        opened[int(match.group(1))] = words[0]
                        words[pin] = f"d{match.group(1)}"
                    words[position] = f"{child}__{instance}"
                    emit(child, words[position], instance + "_", False)
                lines.append(" ".join(words))
            header = list(self.headers[name])
            if top_level and open_latches:
                if sorted(opened) != list(range(TAPS)):
                    raise SystemExit(f"found latches on taps {sorted(opened)}, not 0 to {TAPS - 1}")
                ports = [word for word in header if "=" not in word]
                header = ports + [f"d{index}" for index in range(TAPS)] + [w for w in header if "=" in w]
            out.append("\n".join([f".subckt {unique} {' '.join(header)}"] + lines + [f".ends {unique}", ""]))

        emit("tdc", top, "", True)
        if next(draws, None) is not None:
            raise SystemExit("not every offset was placed")
        Path(path).write_text("* tdc with threshold offsets, written by the bench\n" + "\n".join(out))
        return Path(path)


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
        self.netlist = Netlist(corner["netlist"])
        self.devices = self.netlist.devices + 2 * 5 + TAPS * 2
        self.points = 0
        self.counted = threading.Lock()
        self.mismatch_points = 0
        self.common = {
            "header": corner["header"],
            "netlist": corner["netlist"],
            "kit": self.kit,
            "half_vdd": f"{self.vdd / 2:.6g}",
        }

    def cost(self, stop, runs=1):
        points = runs * stop / STEP_SECONDS
        with self.counted:
            self.points += points
        return self.devices * points * TRANSISTOR_SECONDS

    def mismatch_cost(self, stop, devices):
        points = stop / STEP_SECONDS
        with self.counted:
            self.mismatch_points += points * devices
        return devices * points * TRANSISTOR_SECONDS

    # delvtrand reaches the model
    def offset_check(self):
        folder = self.stream("check")
        deck = spice.write_deck(folder / "tdc_delvtrand.sp", "delvtrand check",
                                [fill("tdc_delvtrand.sp", {"header": self.corner["header"]})])
        result = simulate(deck, folder, expect=["vgn_base", "vgn_offset", "vgp_base", "vgp_offset"])
        for kind in ("vgn", "vgp"):
            shift = result[f"{kind}_base"] - result[f"{kind}_offset"]
            progress(f"a delvtrand of 0.05 moves the {kind[2]}-type gate voltage at 3 uA by {shift * 1e3:.2f} mV")
            if abs(abs(shift) - 0.05) > 2e-3:
                raise SystemExit(f"a delvtrand of 0.05 moved the {kind[2]}-type threshold by "
                                 f"{shift * 1e3:.2f} mV, not 50")

    # run folder for one stream of runs
    def stream(self, name):
        """A folder of its own for runs that may overlap others.

        Every run rewrites its folder's .spiceinit, and an ngspice that starts while another
        run rewrites it can miss the model, so runs that overlap never share a folder.
        """
        folder = self.folder / "mismatch" / name
        folder.mkdir(parents=True, exist_ok=True)
        return folder

    # seeded copies of the tdc
    def offsets(self, seed):
        if seed is None:
            return numpy.zeros(self.netlist.devices)
        return numpy.random.default_rng(seed).normal(0.0, SIGMA_VT, self.netlist.devices)

    def copies(self, seed):
        tag = "nominal" if seed is None else f"seed{seed}"
        folder = self.stream(tag)
        offsets = self.offsets(seed)
        closed = self.netlist.write(folder / f"tdc_{tag}.sp", offsets)
        opened = self.netlist.write(folder / f"tdc_apertures_{tag}.sp", offsets, top="tdc_apertures",
                                    open_latches=True)
        return tag, closed, opened

    # tap crossings under mismatch
    def mismatch_taps(self, tag, copy):
        stop = MISMATCH_START + 60 * PS + 20 * TAPS * PS
        half = f"{self.vdd / 2:.6g}"
        lines = []
        for index in range(TAPS):
            lines += [
                f"meas tran before_{index} find v(xdut.t{index}) at={MISMATCH_START - 5 * PS:.6g}",
                f"meas tran tap_{index} when v(xdut.t{index})={half} rise=1 td={MISMATCH_START - 5 * PS:.6g}",
            ]
        values = {"header": self.corner["header"], "copy": copy, "kit": self.kit,
                  "tref": f"{MISMATCH_START:.6g}", "stop": f"{stop:.6g}", "measures": "\n".join(lines)}
        folder = self.stream(f"{tag}/taps")
        deck = spice.write_deck(folder / f"tdc_taps_{tag}.sp", "tdc tap delays with threshold offsets",
                                [fill("tdc_mismatch_taps.sp", values)])
        self.mismatch_cost(stop, self.netlist.devices + 10)
        expect = [f"{kind}_{index}" for index in range(TAPS) for kind in ("before", "tap")]
        result = simulate(deck, folder, expect=expect, end_time=stop, quiet=True)
        unsettled = [index for index in range(TAPS) if result[f"before_{index}"] > 0.2 * self.vdd]
        if unsettled:
            raise SystemExit(f"{tag}: tap {unsettled[0]} was not low before ref's edge")
        return [result[f"tap_{index}"] for index in range(TAPS)]

    # one try of every latch at its own data edge
    def aperture_try(self, folder, name, copy, edges, stop):
        drivers, lines = [], []
        for index, edge in enumerate(edges):
            drivers += [
                f"vd{index} sd{index} 0 pwl(0 0 {edge - 10 * PS:.6g} 0 {edge + 10 * PS:.6g} {{vdd}})",
                f"xd{index} sd{index} vdd 0 di{index} INVx1_ASAP7_75t_R",
                f"xs{index} vdd 0 di{index} d{index} do{index} tdc_stage",
                f"cdo{index} do{index} 0 {{cwire}}",
            ]
            lines += [
                f"meas tran before_{index} find v(xdut.a{index}) at={min(edges) - 30 * PS:.6g}",
                f"meas tran data_{index} when v(d{index})={self.vdd / 2:.6g} rise=1 td=100p",
                f"meas tran held_{index} find v(xdut.a{index}) at=$&read",
            ]
        values = {"header": self.corner["header"], "netlist": self.corner["netlist"], "copy": copy, "kit": self.kit,
                  "tfb": f"{MISMATCH_START:.6g}", "ck_check": f"{MISMATCH_START - 5 * PS:.6g}",
                  "stop": f"{stop:.6g}", "half_vdd": f"{self.vdd / 2:.6g}", "read_delay": f"{LATCH_READ:.6g}",
                  "drivers": "\n".join(drivers), "measures": "\n".join(lines)}
        deck = spice.write_deck(folder / f"{name}.sp", "tdc latch apertures with threshold offsets",
                                [fill("tdc_apertures.sp", values)])
        self.mismatch_cost(stop, self.netlist.devices + 10 + DRIVER_DEVICES * TAPS)
        expect = ["ck_high", "ck_fall"] + [f"{kind}_{index}" for index in range(TAPS)
                                           for kind in ("before", "data", "held")]
        result = simulate(deck, folder, expect=expect, end_time=stop, quiet=True)
        if result["ck_high"] < 0.9 * self.vdd:
            raise SystemExit(f"{name}: the latch clock was not high before fb's edge")
        if result["ck_fall"] + LATCH_READ > stop:
            raise SystemExit(f"{name}: the latch clock fell too late to read the latches")
        low = [index for index in range(TAPS) if result[f"before_{index}"] < self.vdd / 2]
        if low:
            raise SystemExit(f"{name}: latch {low[0]} was not clear before its data edge")
        points = []
        for index in range(TAPS):
            lead = result["ck_fall"] - result[f"data_{index}"]
            points.append((lead, 1 if result[f"held_{index}"] < self.vdd / 2 else 0))
        return points, result["ck_fall"]

    # nominal aperture from a coarse and a fine spread
    def nominal_aperture(self):
        tag, _, opened = self.copies(None)
        stop = MISMATCH_START + 300 * PS
        devices = self.netlist.devices + 10 + DRIVER_DEVICES * TAPS
        progress(f"nominal latch aperture: 2 runs, about "
                 f"{2 * devices * stop / STEP_SECONDS * TRANSISTOR_SECONDS:.0f} CPU-s")
        edges = [MISMATCH_START - 40 * PS + 16 * PS * index for index in range(TAPS)]
        folder = self.stream("nominal/apertures")
        coarse, _ = self.aperture_try(folder, "tdc_apertures_nominal_0", opened, edges, stop)
        boundary = self.boundary(edges, coarse, "coarse")
        edges = [boundary + 1.2 * PS * (index - (TAPS - 1) / 2) for index in range(TAPS)]
        fine, ck_fall = self.aperture_try(folder, "tdc_apertures_nominal_1", opened, edges, stop)
        center = self.boundary(edges, fine, "fine")
        aperture = measure_tdc.aperture(coarse + fine)
        progress(f"nominal latch aperture {aperture / PS:.2f} ps, latch clock falls at {ck_fall / PS:.1f} ps")
        return center, ck_fall

    @staticmethod
    def boundary(edges, points, what):
        caught = [edge for edge, (_, sampled) in zip(edges, points) if sampled]
        missed = [edge for edge, (_, sampled) in zip(edges, points) if not sampled]
        if not caught or not missed or max(caught) >= min(missed):
            raise SystemExit(f"{what} aperture spread: no clean change from 1 to 0 over the data edges "
                             f"({''.join(str(sampled) for _, sampled in points)})")
        return (max(caught) + min(missed)) / 2

    # thresholds of one seed
    def seed_thresholds(self, seed, center, ck_fall):
        tag, closed, opened = self.copies(seed)
        stop = round((ck_fall + LATCH_READ + 30 * PS) / PS) * PS
        early = [center - APERTURE_WINDOW] * TAPS
        late = [center + APERTURE_WINDOW] * TAPS
        points = [[] for _ in range(TAPS)]
        folder = self.stream(f"{tag}/apertures")
        with ThreadPoolExecutor(max_workers=1) as side:
            taps = side.submit(self.mismatch_taps, tag, closed)
            for attempt in range(APERTURE_TRIES):
                edges = [(first + last) / 2 for first, last in zip(early, late)]
                found, _ = self.aperture_try(folder, f"tdc_apertures_{tag}_{attempt}", opened, edges, stop)
                for index, (lead, sampled) in enumerate(found):
                    points[index].append((lead, sampled))
                    if sampled:
                        early[index] = edges[index]
                    else:
                        late[index] = edges[index]
            times = taps.result()
        apertures = []
        for index in range(TAPS):
            try:
                apertures.append(measure_tdc.aperture(points[index]))
            except ValueError as error:
                raise SystemExit(f"{tag}: latch {index}: {error}")
        thresholds = measure_tdc.code_thresholds(times, apertures)
        dnl = measure_tdc.code_dnl(thresholds)
        worst = max(range(len(dnl)), key=lambda index: abs(dnl[index]))
        progress(f"  {tag}: apertures {min(apertures) / PS:.2f} to {max(apertures) / PS:.2f} ps, "
                 f"mean bin {(thresholds[-1] - thresholds[0]) / (TAPS - 1) / PS:.3f} ps, "
                 f"worst DNL {dnl[worst]:+.3f} LSB in bin {worst}")
        return thresholds

    # mismatch run over every seed
    def mismatch(self):
        self.offset_check()
        devices = self.netlist.devices
        center, ck_fall = self.nominal_aperture()
        stop = ck_fall + LATCH_READ + 30 * PS
        tap_stop = MISMATCH_START + 60 * PS + 20 * TAPS * PS
        each = ((devices + 10) * tap_stop + APERTURE_TRIES * (devices + 10 + DRIVER_DEVICES * TAPS) * stop) \
            / STEP_SECONDS * TRANSISTOR_SECONDS
        progress(f"mismatch run: {len(SEEDS)} seeds at {SIGMA_VT * 1e3:.0f} mV on {devices} transistors, "
                 f"a tap run and {APERTURE_TRIES} aperture runs a seed, about {each:.0f} CPU-s a seed, "
                 f"{each * len(SEEDS) / 60:.1f} CPU-min in all")
        with ThreadPoolExecutor(max_workers=2) as pool:
            seeds = list(pool.map(lambda seed: self.seed_thresholds(seed, center, ck_fall), SEEDS))
        return measure_tdc.worst_dnl(seeds)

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
        result = simulate(deck, self.folder, expect=expect + ["ref_rise", "fb_fall_late", "fb_fall_early"],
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
        simulate(deck, self.folder, expect=["ref_rise", "fb_rise", "fb_fall", "end_time"], quiet=True)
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
