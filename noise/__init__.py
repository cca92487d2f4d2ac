"""Phase-noise and jitter budget of the PLL."""
