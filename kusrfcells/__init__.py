"""RF layout primitives for IHP SG13G2 and the blocks built from them."""

__version__ = "0.1.0"
