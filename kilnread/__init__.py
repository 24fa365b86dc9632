"""kilnread: trim procedure and command benches of the readout channel."""
