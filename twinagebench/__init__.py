"""NBTI ageing of IHP SG13G2 sequential cells, characterised in ngspice."""


class TwinageError(Exception):
    """A refused input or a failed point. The message names the input."""
