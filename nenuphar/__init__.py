"""nenuphar-clock benches, measurements and model."""
