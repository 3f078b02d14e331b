"""ondeltaramp benches, measurements and model."""
