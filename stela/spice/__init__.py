"""Running ngspice: deck rendering, the pool of runs and the netlists."""
