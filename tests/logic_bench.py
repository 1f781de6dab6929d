"""Shared helpers for the logic tests"""

import shutil
import sys
from pathlib import Path

import pytest

from nenuphar.logic_sim import compile_bench, simulate

CASES = Path(__file__).resolve().parent / "cases"


def need_icarus():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")


def build(folder, bench, top):
    need_icarus()
    print(f"\n  compiling {top} in {folder}", file=sys.stderr, flush=True)
    return compile_bench(folder, CASES / bench, top)


def run(program, folder, name, arguments=()):
    print(f"  icarus {name}", file=sys.stderr, flush=True)
    return simulate(program, folder, arguments, name=name)


def thermometer(ones):
    return (1 << ones) - 1
