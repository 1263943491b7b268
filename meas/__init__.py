"""WEIPA measurement code: decoding the converter's codes from a simulation, the staircase error after an
endpoint fit, SNDR and power. Product code: benches and the model's flow call it."""
