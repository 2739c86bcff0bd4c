"""Verifying the written tables with second simulations of our own."""
