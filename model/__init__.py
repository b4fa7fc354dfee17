"""Python model of trimclock: carrier against code and resonator error, bank linearity,
start-up and the large-signal shift, built from block simulations at one corner."""
