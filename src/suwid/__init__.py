"""suwid: slicers of an OOK impulse receiver on IHP SG13G2."""

__version__ = "0.1.0"
