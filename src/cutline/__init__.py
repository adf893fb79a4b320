"""cutline: least-area op-amp sizing on IHP SG13G2."""

__version__ = "0.1.0"
