"""Measurement code for the lortherm-pwm benches."""
