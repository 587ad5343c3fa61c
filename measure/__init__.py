"""Measurements that the stage's benches print: sampling, reconstruction, fits, power, noise and thresholds."""
