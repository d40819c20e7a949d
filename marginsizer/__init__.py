"""marginsizer: sizing and proof of a 94 GHz subharmonic mixer on IHP SG13G2."""

__version__ = "0.1.0"
