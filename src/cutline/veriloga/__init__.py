"""Verilog-A macromodels of the signed-off blocks."""
