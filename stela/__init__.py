"""Stela: sequential cell characterisation of sky130_fd_sc_hd with ngspice."""
