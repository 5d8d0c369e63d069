class SizerError(Exception):
    """An input, kit or tool fault that stops the run with a one-line message."""
