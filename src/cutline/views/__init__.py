"""xschem views of the sized blocks."""
