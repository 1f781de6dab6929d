"""Logic power from the routed netlist and the logic bench's activity"""

import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import power

ROOT = Path(__file__).resolve().parents[1]
HERE = ROOT / "bench" / "logic"
TOP = "pll_logic"
DUMPER = "activity_dump"
TEST_MODULE = "activity_cases"
SEED = 7
WINDOWS = ("locked", "standby")
PERIOD_PS = 2500.0
LIBERTY_VARIABLE = "TC_NLDM_LIB_FILES"


def log(text):
    sys.stderr.write(f"{text}\n")
    sys.stderr.flush()


def vcd_runner():
    """cocotb's Icarus runner with the dump format set to VCD.

    The stock runner ends vvp's arguments with -none unless it is told to dump waves, and then
    with -fst, and the last of them wins. OpenSTA reads VCD only.
    """
    from cocotb_tools.runner import Icarus

    class VcdIcarus(Icarus):
        def _test_command(self):
            commands = super()._test_command()
            if not any("-none" in command for command in commands):
                raise power.PowerError("the Icarus runner no longer turns dumping off with -none")
            return [["-vcd" if word == "-none" else word for word in command] for command in commands]

    return VcdIcarus()


def cell_models(liberty, path):
    """Verilog models of the Liberty's cells, from their functions, written by yosys."""
    if shutil.which("yosys") is None:
        raise power.PowerError("yosys is not installed")
    path = Path(path)
    path.unlink(missing_ok=True)
    command = ["yosys", "-q", "-p", f"read_liberty -ignore_miss_func {' '.join(map(str, liberty))}; "
                                    f"write_verilog -noattr {path}"]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0 or not path.is_file():
        raise power.PowerError(f"yosys wrote no cell models: {(done.stdout + done.stderr).strip()[-500:]}")
    return path


def activity_runs(folder, cycles, sources, liberty=None, windows=WINDOWS):
    """One Icarus run of pll_logic around the logic bench's plant for each window, each dumping
    its own VCD of cycles reference cycles.

    sources is the routed netlist, with the Liberty whose cells it places, or the RTL. Returns
    {window: VCD path}. A run that fails, or leaves no dump, fails.
    """
    from cocotb_tools.runner import get_results, get_runner

    # The runner checks results itself and exits when it sees pytest's variable, and it hands
    # this process's own sys.path to the simulator's Python in place of PYTHONPATH.
    os.environ.pop("PYTEST_CURRENT_TEST", None)
    for path in (str(ROOT), str(HERE)):
        if path not in sys.path:
            sys.path.insert(0, path)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sources = [Path(source) for source in sources]
    empty = [source for source in sources if not source.is_file() or source.stat().st_size == 0]
    if not sources or empty:
        raise power.PowerError(f"missing or empty: {empty or 'no source given'}")
    if liberty is not None:
        sources.append(cell_models(liberty, folder / "cells.v"))

    # Build pll_logic and the dumper as two top levels
    log(f"building {', '.join(source.name for source in sources)} with {DUMPER} for Icarus")
    runner = get_runner("icarus")
    runner.build(sources=[*sources, HERE / f"{DUMPER}.sv"], hdl_toplevel=TOP, build_args=["-s", DUMPER],
                 build_dir=folder / "sim_build", timescale=("1ps", "1fs"), always=True,
                 log_file=folder / "build.log")

    # Run each window beside the other, each with a runner of its own, because a runner keeps
    # its run's settings
    def run(window):
        test_folder = folder / window
        test_folder.mkdir(exist_ok=True)
        vcd = test_folder / f"{window}.vcd"
        vcd.unlink(missing_ok=True)
        environment = {
            "ACTIVITY_WINDOW": window,
            "ACTIVITY_CYCLES": str(cycles),
            "COCOTB_LOG_LEVEL": "INFO",
        }
        started = time.monotonic()
        try:
            results = vcd_runner().test(test_module=TEST_MODULE, hdl_toplevel=TOP, hdl_toplevel_lang="verilog",
                                        seed=SEED, build_dir=folder / "sim_build", test_dir=test_folder,
                                        extra_env=environment, plusargs=[f"+activity_vcd={vcd}"],
                                        timescale=("1ps", "1fs"), log_file=test_folder / "sim.log")
            tests, failed = get_results(results)
        except SystemExit as stop:
            raise power.PowerError(f"{window} activity run: the simulator exited with {stop.code} "
                                   f"(log {test_folder / 'sim.log'})") from None
        if tests != 1 or failed:
            raise power.PowerError(f"{window} activity run failed (log {test_folder / 'sim.log'})")
        if not vcd.is_file() or vcd.stat().st_size == 0:
            raise power.PowerError(f"{window} activity run left no dump at {vcd}")
        log(f"  {window} activity window of {cycles} reference cycles in {time.monotonic() - started:.0f} s")
        return window, vcd

    with ThreadPoolExecutor(max_workers=len(windows)) as pool:
        return dict(pool.map(run, windows))


def typical_liberty(flow_home, config):
    """The typical Liberty files of the flow's platform, as its own make gives them."""
    if not (Path(flow_home) / "Makefile").is_file():
        raise power.PowerError(f"{flow_home} does not hold the stock flow's Makefile")
    command = ["make", "-s", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={config}",
               f"print-{LIBERTY_VARIABLE}"]
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    done = subprocess.run(command, cwd=flow_home, capture_output=True, text=True, env=environment)
    found = [line for line in done.stdout.splitlines() if line.startswith(f"{LIBERTY_VARIABLE}:")]
    if done.returncode != 0 or len(found) != 1:
        raise power.PowerError(f"the flow gave no {LIBERTY_VARIABLE}: {done.stderr.strip()[-500:]}")
    files = found[0].split(":", 1)[1].split()
    missing = [name for name in files if not Path(name).is_file()]
    if not files or missing:
        raise power.PowerError(f"typical Liberty missing: {missing or 'none named'}")
    return files


def sta_script(liberty, netlist, sdc, spef, vcd, window, report):
    """OpenSTA script: the routed netlist at the typical Liberty, the window's VCD, the power report.

    The flow's SDC times both clocks at 2200 ps. Power takes each clock at the 400 MHz that the
    activity run gives it, and in standby fb is no clock at all, because OpenSTA takes a clock
    net's activity from its clock and the VCD shows fb stopped.
    """
    lines = [f"read_liberty {name}" for name in liberty]
    lines += [
        f"read_verilog {netlist}",
        f"link_design {TOP}",
        f"read_sdc {sdc}",
        f"create_clock -name ref -period {PERIOD_PS:g} [get_ports ref_clock]",
    ]
    if window == "standby":
        lines.append("delete_clock [get_clocks fb]")
    else:
        lines.append(f"create_clock -name fb -period {PERIOD_PS:g} [get_ports fb]")
    lines.append("set_propagated_clock [all_clocks]")
    if spef is not None:
        lines.append(f"read_spef {spef}")
    lines += [
        f"read_vcd -scope {TOP} {vcd}",
        "report_activity_annotation",
        # Count the nets that the VCD reaches: those with a pin or port whose activity came from
        # it. A clock net's activity comes from its clock, so the clock trees are not counted.
        "set annotated 0",
        "set nets 0",
        "foreach net [get_nets *] {",
        "  incr nets",
        "  foreach terminal [concat [get_pins -quiet -of_objects $net] [get_ports -quiet -of_objects $net]] {",
        "    if {[lindex [get_property $terminal activity] 2] == \"vcd\"} { incr annotated; break }",
        "  }",
        "}",
        'puts "nets_annotated = $annotated"',
        'puts "nets = $nets"',
        f"sta::redirect_file_begin {report}",
        "report_power -format json -digits 6",
        "sta::redirect_file_end",
        "report_power -digits 6",
    ]
    return "\n".join(lines) + "\n"


def logic_power(liberty, results, vcd, window, folder):
    """The logic's power groups (W) in one window, the share of nets that its VCD annotates and
    whether the flow's parasitics were read."""
    if window not in WINDOWS:
        raise power.PowerError(f"unknown window {window!r}")
    if shutil.which("sta") is None:
        raise power.PowerError("OpenSTA (sta) is not installed")
    results = Path(results)
    netlist, sdc, spef = results / "6_final.v", results / "6_final.sdc", results / "6_final.spef"
    for path in (netlist, sdc, Path(vcd)):
        if not path.is_file() or path.stat().st_size == 0:
            raise power.PowerError(f"{path}: missing or empty")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    report = folder / f"{window}_power.json"
    report.unlink(missing_ok=True)
    script = folder / f"{window}_power.tcl"
    script.write_text(sta_script(liberty, netlist, sdc, spef if spef.is_file() else None, vcd, window, report))
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], cwd=folder,
                          capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / f"{window}_power.log").write_text(text)
    if done.returncode != 0:
        raise power.PowerError(f"OpenSTA failed on the {window} window (log {folder / f'{window}_power.log'})")
    annotated, nets = power.read_net_annotation(text)
    if not report.is_file():
        raise power.PowerError(f"OpenSTA wrote no power report for the {window} window")
    return power.read_power_json(report.read_text()), annotated / nets, spef.is_file()
