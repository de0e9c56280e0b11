"""Record errors and numbers."""

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class PostError(RuntimeError):
    """A bench output that is missing, empty or cannot be read."""
