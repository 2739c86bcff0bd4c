"""Writing Liberty."""
