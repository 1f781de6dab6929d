"""nenuphar-clock benches, measurements and model."""

# nice value of the two long chains of CI, the stock flow (bench/flow.py) and the loop bench's
# settling runs (bench/loop.py): at -5 such a run got about half a core beside three benches
# at 0 on each core
CHAIN_PRIORITY = -15
