class TwinageError(Exception):
    """A refused input or a failed point. The message names the input."""
