"""Characterisation of the flip-flops, and the Liberty and Verilog views written from it."""
