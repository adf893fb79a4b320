"""Datasheets of signed-off blocks and the long offset run beside them."""
