"""cutline: sizes least-area op-amps on IHP SG13G2 (1.2 V) for sign-off with `signoff`."""

__version__ = "0.1.0"
